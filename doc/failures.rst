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

At tt the far node droops by a fraction of a millivolt. With KLU and xtrtol=7 the droop bench gave
0.42 mV and a droop ratio of 0.39, against 0.26 mV and 0.24 with the project's default settings
(reltol=1e-4, gear). Both figures lie within the integration error, so the ratio is not meaningful
at tt.

Fix: the droop bench keeps the default settings. The ratio is judged at the hot corners, where the
droop is tens of millivolts.

Standby current at ff_hot
-------------------------

The standby bench gave 2.30 uA at ff_hot against the 1 uA limit. An operating point of each block
at ff_hot with standby biases (clock low, ports disabled, inputs low) gives 2.11 uA in all:

.. list-table::
   :header-rows: 1

   * - Blocks
     - Leakage (uA)
   * - three decoders, mainly the 48 wordline driver PMOS
     - 0.55
   * - 32 read_out, mainly the 2 um sense PMOS and the output driver
     - 0.44
   * - 16 far segments, 12 bitcells and a keeper bank each
     - 0.35
   * - 31 input latches
     - 0.22
   * - two read_ctrl
     - 0.19
   * - clock_gen
     - 0.15
   * - 16 write drivers
     - 0.11
   * - 16 near segments
     - 0.07
   * - replica and code_buffer
     - 0.04

Not fixed yet. Far access is 0.91 ns at tt against a 4.0 ns limit, so the periphery can trade speed
for leakage with narrower drivers and longer PMOS channels. The row stays in signoff/pending.
