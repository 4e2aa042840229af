Design failures
===============

Each entry is a failure met while building MBAK, with its cause and the fix that went in.


Macro run far over its CPU budget
---------------------------------

The first macro run at tt was stopped after 17 CPU minutes, still short of the end. The operating
point of the whole macro spent minutes in dynamic gmin stepping with the default sparse solver, and
ngspice lowers trtol to 1 for every circuit that holds XSPICE devices, which here are only the
logic's bridges. Every accepted timepoint costs about 0.1 s for some 4,500 PSP devices.

Fix: the macro and standby decks use KLU, start from their initial conditions with uic (the bitcells
from their power-up states, every other node from 0 V with the supply up, and reset low), set
reltol=1e-3 with trtol and xtrtol at 20, and calibrate with 12 slow clocks after reset release in
place of 16. The worst case of the search is 11 clocks. One run then took 8.3 CPU minutes at tt
with four runs sharing the machine (``signoff sim signoff/mbak.toml macro --corner tt --at
pattern=1,2,3,4 -j 4``), against 12.8 minutes with KLU, xtrtol=7 and uic alone.

Droop below a millivolt moves with the solver settings
------------------------------------------------------

At tt the far node droops by a fraction of a millivolt. With KLU and xtrtol=7 the droop bench at tt
(schematic) gave
0.42 mV and a droop ratio of 0.39, against 0.26 mV and 0.24 with the project's default settings
(reltol=1e-4, gear). Both figures lie within the integration error, so the ratio is not meaningful
at tt.

Fix: the droop bench keeps the default settings. The ratio is judged at the hot corners, where the
droop is tens of millivolts.

Standby current at ff_hot
-------------------------

The standby bench gave 2.30 uA at ff_hot against the 1 uA limit. The leakage bench
(``signoff sim signoff/mbak.toml leakage --corner ff_hot``, one operating point of each block with
its standby biases, schematic) splits it by block. The first column is the same split of the
first-cut blocks, which summed to 2.11 uA. The second is this tree's, which sums to 1.00 uA
against the standby bench's 1.20 uA. This bench ties every block input to a rail, and the 0.20 uA
between the two is not split yet.

.. list-table::
   :header-rows: 1

   * - Blocks
     - First cut (uA)
     - Now (uA)
   * - three decoders, mainly the 48 wordline driver PMOS
     - 0.55
     - 0.12
   * - 32 read_out, mainly the 2 um sense PMOS and the output driver
     - 0.44
     - 0.14
   * - 16 far segments, 12 bitcells and a keeper bank each
     - 0.35
     - 0.35
   * - 31 input latches
     - 0.22
     - 0.10
   * - two read_ctrl
     - 0.19
     - 0.05
   * - clock_gen
     - 0.15
     - 0.08
   * - 16 write drivers
     - 0.11
     - 0.05
   * - 16 near segments
     - 0.07
     - 0.07
   * - replica and code_buffer
     - 0.04
     - 0.03

Every periphery device that is off in standby was given a longer channel (PMOS leakage at
l = 0.3 um is about an eighth of that at 0.13 um per micron), a stack, or a narrower width, and the
wordline drivers of each decoder take their supply through one header PMOS that is off while the
decoder is disabled. NMOS leakage in this kit rises with channel length, so the long NMOS delay
devices became stacks of short ones. Far access at tt went from 0.91 to 1.25 ns, and setup at
ss_cold from 0.48 to 0.63 ns. The standby bench now gives 1.20 uA, still above the limit, so the row
stays in signoff/pending. The bitcells and far segments are most of what is left.

Precharge released after the wordline
-------------------------------------

Lengthening the read_ctrl precharge pull-ups to 0.3 um for leakage made the precharge release
late. The inputs bench (schematic) showed the read wordline starting to rise up to 50 ps before pren_n and
pref_n were off (release_lead_ns of -0.050 at ff_hot and -0.024 at tt), where it had led by 0.1 ns.

Fix: those two pull-ups are 6 um at 0.2 um length, and the NAND stacks that drive them are wider.
The lead is now +0.057 ns at ff_hot.

Marginal operating point with switched decoder supplies
-------------------------------------------------------

The decoder's header PMOS leaves the drivers' supply node nearly floating while the decoder is
disabled. With a header of 8 um at 0.13 um, the far_access bench found no operating point at
ss_cold, and swapping unrelated blocks changed the result.

Fix: the far_access and droop benches start from initial conditions (uic) under reset, as the macro
and standby benches do, and far_access now gives every cell a stated state.

Input bench lost its search state
---------------------------------

The first inputs bench failed four of its cases at the stated figures and printed no setup or
hold. Its search variables did not survive from one transient to the next, so every case after the
first compared against missing vectors.

Fix: the bench was rewritten to keep its state in vectors of the constant plot, to run the read and
write ports side by side, and to check each case again at the stated figures.

Cells flip at ss_cold
---------------------

The macro bench reads 36 wrong bits at ss_cold with the walking one (pattern 1) and 2 with the
checkerboard (pattern 0). The all-zero pattern and every other corner read clean. In the walking
one, the first wrong reads are registers 3 and 2 in cycle 4, in columns 1, 8, 10 and 13, and
register 4 in cycle 5 in eight columns.

A copy of the ss_cold walking-one run with extra saved nodes (write wordlines, write pulse,
column 1 write bitlines and cells, schematic) shows two faults in column 1:

- Register 3 is written correctly in cycle 3 (q falls 0.8 ns after the edge).
- In cycle 4 the write of register 4, a far cell holding one, does not flip it, although wwl4 is
  high from 0.8 to 3.4 ns with wbl at 0 V and wblb at 1.08 V.
- At 3.8 ns into cycle 4, after the write pulse has ended and with every write wordline low, the
  cells of registers 2 and 3 both flip from zero to one. Those are the two registers that ports B
  and A read in that cycle.

The cause is not found yet. None of the saved write wordlines (1 to 4) rises out of turn. The first
fault points at the cell's write margin at ss_cold, and the second at a disturbance of the cells
that are read. An earlier ss_cold run, with the first-cut write driver and decoder, also read wrong
bits (4 with pattern 1 and 5 with pattern 2), but other blocks were being edited while it ran, so
it is no clean reference. The function row stays in signoff/pending with these figures.
