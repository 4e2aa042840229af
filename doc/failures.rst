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
(``signoff sim signoff/mbak.toml leakage --corner ff_hot``, schematic) splits it by block, each
block on its own supply at its standby biases. It holds the cells of even registers at one and of
odd registers at zero, as half of the random power-up states do, because the bench's operating point
needs gmin stepping, which ignores a nodeset and would leave the symmetric cells at their
metastable point. The first two columns were taken before the bench held the cells, with the cells
wherever the operating point left them. The second cut's blocks read 1.06 uA with the cells held
(far segments 0.40 uA, near segments 0.08 uA). The third cut's column has the far cells on the far
node and sums to 0.70 uA. The fourth cut's column sums to 0.60 uA, from the same bench on this
tree (far segment extracted, the rest schematic).

.. list-table::
   :header-rows: 1

   * - Blocks
     - First cut (uA)
     - Second cut (uA)
     - Third cut (uA)
     - Fourth cut (uA)
   * - three decoders, mainly the 48 wordline driver PMOS
     - 0.55
     - 0.12
     - 0.12
     - 0.11
   * - 32 read_out, mainly the sense PMOS and the output driver
     - 0.44
     - 0.14
     - 0.12
     - 0.10
   * - 16 far segments, 12 bitcells and two keeper banks each
     - 0.35
     - 0.35
     - 0.14
     - 0.14
   * - 31 input latches
     - 0.22
     - 0.10
     - 0.10
     - 0.07
   * - two read_ctrl
     - 0.19
     - 0.05
     - 0.05
     - 0.06
   * - clock_gen
     - 0.15
     - 0.08
     - 0.08
     - 0.05
   * - 16 write drivers
     - 0.11
     - 0.05
     - 0.03
     - 0.03
   * - 16 near segments
     - 0.07
     - 0.07
     - 0.03
     - 0.03
   * - replica and code_buffer
     - 0.04
     - 0.03
     - 0.02
     - 0.01

In the second cut every periphery device that is off in standby was given a longer channel (PMOS
leakage at l = 0.3 um is about an eighth of that at 0.13 um per micron), a stack, or a narrower
width, and the wordline drivers of each decoder take their supply through one header PMOS that is
off while the decoder is disabled. NMOS leakage in this kit rises with channel length, so the long
NMOS delay devices became stacks of short ones. Far access at tt went from 0.91 to 1.25 ns, and
setup at ss_cold from 0.48 to 0.63 ns. The standby bench then gave 1.20 uA.

The third cut went into the cells and the far segment. At ff_hot a minimum NMOS leaks 0.53 nA
whether it is 0.15 or 0.3 um wide, and a stack of two leaks a quarter of that. A bitcell storing
one leaked 1.5 nA and one storing zero 1.0 nA, through its off pull-down, its off pull-up and,
for a one, through both write access devices into the write bitlines. The pull-downs and the
access devices are now stacks of two, and the pull-ups are 0.5 um long, which brings the cell to
0.46 and 0.33 nA. In each far segment the NMOS MOS capacitor on the far node leaked 2.2 nA through
its gate, twenty times what a PMOS of the same area leaks, so it became a PMOS with its gate at vss.
The far segment has since lost that capacitor. The keeper feedback PMOS is 0.3 um long. The 14 keeper legs of a far segment still leak 2.4 nA
through their gates, which sets the far segment's floor. The write drivers and code_buffer have
longer pull-ups and stacked pull-downs where they are off in standby, and so do the latch clock
inverter and feedback of read_out. The sense inverter and the pin driver of read_out keep their
sizes, because a smaller sense PMOS and a longer pin driver cost 0.18 ns of far access at ss_cold.

The standby bench, with the calibration logic in d_cosim (schematic, ``signoff sim
signoff/mbak.toml standby --corner ff_hot``), gave 1.20 uA with the second cut and 0.77 uA with
the third, and 0.04 uA at tt. Those runs still had the PMOS capacitor and the 0.6 um foot and
split. With the routed logic as kit cells, which draw about 0.31 uA at ff_hot, and the far segment
extracted, the third cut gave 1.085 uA.

The fourth cut went into the periphery that stays schematic. The decoder and read_ctrl had just
been made faster for the far read, and with the 165 fF of extracted wire on each read wordline the
inputs bench failed at ss_cold before any leakage was cut. The selected wordline took 0.33 ns from
vdd/2 to 90% of vdd, where the bench allows 0.2 ns, and a read enable that rose 0.8 ns before the
edge raised its wordline 1.12 ns after the edge, where the bench allows 1 ns. The wordline drivers
are now 12 um wide under an 80/0.3 um header, whose gate is pulled down by two 4 um devices in
series, and the act driver of read_ctrl is 4/0.3 um with a 3 um pull-down, so that a late rising
enable still turns the header on and a late falling enable still ends the row select. The wider
header costs about 6 nA over the three decoders.

The leakage was then cut where the timing allows it. The address only sets the setup time, so the
predecoder outputs are 0.3 um long, their NAND pull-ups 0.2 um long and their pull-downs 0.4 um
wide, and the address complements have stacked pull-downs. In clock_gen the second ph_pre pull-up
only holds ph_pre high through the precharge lag and is 2/0.3 um instead of 6/0.15 um, the clk_buf
and ph_pre pull-ups are 0.2 um long instead of 0.15 um, ph_latch has a 0.3 um pull-up, and the
clk_in_n pull-down is a stack of two 5 um devices. The precharge pull-ups of read_ctrl are 0.25 um
long, which still releases the precharge 0.08 ns ahead of the wordline at ff_hot. Each input latch
has a stacked input pull-down and a 0.6/0.3 um output pull-up. The read_out pin driver PMOS is
0.3 um long, and the NMOS that drives its gate is a stack of two. Five replica PMOS that are off in
standby are 0.2 um long. Gate tunnelling is now a large part of what is left. An NMOS of 1/0.13 um
that is on leaks 0.3 nA through its gate at ff_hot, and the three decoders lose about 35 nA that
way.

.. list-table::
   :header-rows: 1

   * - Figure (schematic, far segment extracted where the bench holds it)
     - Third cut
     - Fourth cut
     - Run
   * - standby current, ff_hot
     - 1.085 uA
     - 0.981 uA
     - ``signoff sim signoff/mbak.toml standby --corner ff_hot``
   * - standby current, tt
     - not run
     - 0.046 uA
     - ``signoff sim signoff/mbak.toml standby --corner tt``
   * - far access, ss_cold
     - 3.35 ns
     - 3.35 ns
     - ``signoff sim signoff/mbak.toml far_access --corner ss_cold``
   * - setup and hold, ss_cold
     - 0.85 and -0.05 ns, two capture errors
     - 0.75 and 0.07 ns, no capture error
     - ``signoff sim signoff/mbak.toml inputs --corner ss_cold``
   * - setup and hold, ff_hot
     - not run
     - 0.28 and 0.07 ns, no capture error
     - ``signoff sim signoff/mbak.toml inputs --corner ff_hot``
   * - calibration code_error and edge_errors, ss_cold and ff_hot
     - not run
     - 0 and 0
     - ``signoff sim signoff/mbak.toml calibration --corner ss_cold`` (and ff_hot)

The stacked clk_in_n pull-down closes the latches 0.06 to 0.09 ns later, which moves hold at
ss_cold from -0.05 to 0.07 ns, against the 0.1 ns row. The faster wordline gained 0.13 ns of far
access at ss_cold, and the longer clk_buf and pin driver pull-ups spent it again. The standby
figure meets the 1 uA limit by 19 nA only. Most of what is left is the sense inverters of
read_out (about 2.7 nA each), the far segments, the decoders' header and gate leakage, and the
clock_gen devices that switch at the rising edge.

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

The macro bench read 36 wrong bits at ss_cold with the walking one (pattern 1) and 2 with the
checkerboard (pattern 0). The all-zero pattern and every other corner read clean. A copy of the
run with extra saved nodes showed a far cell in column 1 that did not take its write although wwl4
was high for 2.6 ns with wbl at 0 V, and two near cells that flipped while ports A and B read them,
with every write wordline low.

The cause was the integrator, not the circuit. The macro deck ran with trtol=20 and xtrtol=20 to
save time. The same ss_cold walking-one run with trtol=7 and xtrtol=7 reads 0 wrong bits at
reltol 1e-3 and at reltol 1e-4, with no change to the circuit. The first reading of these runs
blamed the cell's write margin and a read disturbance, which was wrong.

Fix: every deck keeps trtol and xtrtol at 7. The macro and standby decks still set reltol=1e-3,
so each carries a convergence case (``make convergence`` for the macro), recorded below.

Timestep too small at ss_cold
-----------------------------

After the last leakage cut of the periphery, the macro run at ss_cold with the all-zero pattern
(pattern 2) stopped at 7.5026 us, 2.6 ns after the last slow falling clock edge, with "Timestep too
small ... cause unrecorded": Newton failed at every step down to 6e-20 s, and ngspice named no node.
A copy of the run that saved every node from 7.49 us showed the clock_gen write-delay output rising
and the floating leg nodes of the far keeper banks falling as the far nodes precharged, with no
digital event in the logic. Patterns 0 and 1 at ss_cold and all patterns at the other corners ran
through. The same run with itl4=40 stopped at the same time; at reltol 1e-4 it ran through in
22.6 CPU minutes with 0 bit errors; at reltol 1e-3 with cshunt=1e-17 (0.01 fF from every node to
ground) it ran through in 10.4 CPU minutes with 0 bit errors (``signoff sim signoff/mbak.toml macro
--corner ss_cold --at pattern=2``, each in its own clone). The node that fails was not found.

Fix: the macro deck sets cshunt=1e-17 with reltol 1e-3. The convergence case below compares it with
the project's default settings (reltol 1e-4, no cshunt).

Convergence cases
-----------------

The macro and standby decks set reltol=1e-3 against the project's 1e-4, and the macro deck adds
cshunt=1e-17, so each is run once at its hardest corner with the project's default settings
(``make convergence``, ``make standby-convergence``). Each pair is one netlist, run with only the
deck's option line changed. The supply charge of the 20 fast cycles (8.0 to 8.2 us) was read from
each run's macro.dat by integrating i(vdd); that reading is not part of the project's code. CPU
times are the wall times of single-threaded runs with five to six runs sharing the 8-core machine.

.. list-table::
   :header-rows: 1

   * - Deck and corner
     - reltol 1e-3 (macro: with cshunt=1e-17)
     - reltol 1e-4 (no cshunt)
     - CPU time at 1e-3 and 1e-4
   * - standby, ff_hot, logic as kit cells (drawn far segment)
     - 0.981479 uA, calibration ends at 6.00078 us
     - 0.9815 uA, calibration ends at 6.00076 us
     - 230 s and 460 s
   * - macro, ss_cold, patterns 0, 1 and 2 (drawn far segment)
     - 0 bit errors, 0 invariant errors, cal_done at 5.00191 us, supply charge of the 20 fast
       cycles 81.51, 45.51 and 40.31 pC
     - 0 bit errors, 0 invariant errors, cal_done at 5.00185 us, supply charge 81.95, 45.62 and
       40.52 pC (the 1e-3 runs are within 0.55%)
     - 636 to 685 s and 1,440 to 1,536 s

Far cells on the near bitline
-----------------------------

The first far segment netlist tied the read-stack drains of its twelve cells to rbla and rblb, the
near side of the split device, where the architecture puts them on the far node. The far node then
held only the precharge, the keeper bank and the MOS capacitor, so the droop benches measured a node
that nothing leaked onto, and far access (1.87 ns at ss_cold) never waited for the split device.
LVS of the first drawing matched, because the drawing followed the netlist. The fault was found by
reading the netlist against the architecture while the block was drawn.

Fix: the cells' read drains are on fara and farb, in the netlist and in the drawing, and rbla and
rblb reach the far segment only through the split devices. Far access at ss_cold became 3.30 ns on
the corrected schematic and 3.81 ns on the drawn block (far_access bench, with 16 fF wordline
estimates), and far_hold droop across the five corners rose from 0.05 to 0.47 mV to 1.1 to 3.3 mV.

Far access over 4 ns with the drawn wordline loads
--------------------------------------------------

The drawn far segment is 21 um wide, and one column's width of a read wordline carries 10.3 fF of
wire, where the schematics had assumed 1.0 fF per bitcell pitch. With that wire on the other 15
columns of the far_access bench and on the near rows, far access at ss_cold was 4.46 ns and near
access 2.47 ns (drawn far segment). A probe of the bench's nodes showed 0.66 ns from ph_eval to the
wordline, 1.34 ns for the far node to fall to 0.6 V, and 1.06 ns from the sense node to the pin.

Fix: the wordline drivers are 6 um (were 2.5 um) behind a 20/0.3 um header (was 10/0.18 um), with
1 um NAND stacks; the far foot and split devices are 1.2 um (were 0.6 um), with 8 um drivers in
read_ctrl; and the far node's MOS capacitor is gone, since the far node's own wiring now gives it
more capacitance than the replica node. Far access at ss_cold is 3.91 ns after the driver change and
3.35 ns after the far segment change (drawn far segment, far_access bench). Near read energy at tt
rose from 0.667 to 0.896 pJ, mostly the wordline wire.

Cell nets of the drawn block in initial conditions
--------------------------------------------------

With the far segment's layout key in place, every deck that sets a far cell's state with
``.ic v(xdut.xcol0.xfar.xcell4.q)`` stopped with ".ic syntax error". signoff renames such names one
level below a listed cell, but the far segment sits inside column, and the extracted netlist is flat
with nets named xcell4_q.

Fix: the decks and the generated power-up states name far cells as in the extraction
(``v(xdut.xcol0.xfar.xcell4_q)``). These decks no longer run with ``--schematic``.

Drawing errors of the first layout
----------------------------------

DRC and LVS of the first drawing found, in turn: Via1 and Via2 landings one row too high (LVS opens),
Metal1 landings under the 0.09 um2 area rule and 0.16 um wires meeting 0.21 um ones (M1.a), a
0.3 by 0.3 um substrate tie under the Activ and pSD area rules, a 0.55 um buried-layer step beside
port B's well tie (NBL.a), two implant lines 0.275 um apart (pSD.b), a Metal1 notch at a tap
(M1.b), and Metal2 gate tracks too close to landings (M2.b). Each was fixed in layout/far_segment.py
by placing from the device's own coordinates, 0.31 by 0.3 um landings and 0.21 um stubs, a
0.3 by 0.8 um tie, a wider well, a wider line pitch, and sideways landings.

The far_hold bench first read 89.8 mV at tt, because the near bitline floated and shared its
charge with the far node when the split device turned on. It now carries a copy of the near
precharge device.

Calibration logic over its leakage budget
-----------------------------------------

The architecture budgets 0.06 uA at ff_hot for the calibration logic. Routed by the stock flow,
its first netlist of 39 cells drew 0.372 uA at ff_hot, about half of it in the eight reset flops.
The flow had also buffered every port and put a hold delay cell on rst_n, because the SDC gave
rst_n a minimum input delay of 0.1 ns, shorter than the clock tree.

Fix: no port buffers, a clock tree of buf_1, fill without decaps, and a minimum input delay of
0.5 ns on rst_n (the controller releases it 1 ns after its clock edge). The netlist has 31 cells and
draws 0.309 uA at ff_hot (calibration_cells bench, logic supply alone), still five times the
budget. The rest of the macro was cut to leave room for it (see "Standby current at ff_hot").

The stock power grid failed at 30% core utilisation (PDN-0185), because its TopMetal1 stripes need
a core of about 60 um. The flow uses 15%.

A [[cell]] named mbak_cal_logic for the routed netlist made signoff drop spice/mbak_cal.sp from
every deck, so the macro, droop and far_access benches would have switched to the cells. The
netlist is the cell mbak_cal_cells, reached through the wrapper spice/mbak_cal_cells.sp.

In the first whole ``signoff run`` the three rows on the calibration_cells bench stopped with
"mbak_cal_cells has no schematic", and that bench never ran, although ``signoff sim`` ran it one
corner at a time and the standby row (ff_hot alone) ran on the same cell. A cut-down configuration
with that cell under the key netlist failed the same way as soon as it held more than one corner.
signoff's help gives that key a file a corner (build/{corner}/{cell}.sp); the routed netlist is the
kit's transistor-level cells, the same at every corner. Fix: the cell gives it as its schematic (``schematic =
"build/flow/mbak_cal_cells.sp"``). A cut-down configuration with the five corners then passed all
three rows at every corner (4 clocks, code error 0, edge errors 0).

Leakage bench at the cells' metastable point
--------------------------------------------

The leakage bench's operating point needs gmin stepping, which ignores a nodeset, so the bitcells
settled at their metastable point and the bench read 1.8 mA. It now holds the cell states as
initial conditions of a 1 ns transient.

A smaller sense PMOS and a longer pin driver in read_out, tried for leakage, cost 0.18 ns of far
access at ss_cold. Both kept their sizes.

Model output loop stuck at an off-grid access time
--------------------------------------------------

The first model bench run at tt hung in Icarus after calibration, and signoff stopped it after
30 minutes. The model sets each port's due time to the edge plus T_FAR_NS or T_NEAR_NS, and the
measured tables give times such as 1.33703 ns, between two ticks of the 1 ps precision. The output
loop waits ``#(due - now)``, which rounds to zero, so it spun at one time step forever. The stand-in
table held whole picoseconds and never showed it.

Fix: the model rounds every access time to the 1 ps grid before it schedules the output.

Idle energy held the next access's input launch
-----------------------------------------------

The model bench's first parameter run gave an idle cycle energy of 1.33 pJ and a near read of
0.47 pJ above it, against 0.88 and 0.94 pJ from the macro bench. A cycle's window runs from its
rising edge to the next, and inputs are launched 1 ns after the edge, so the "idle" window held the
enable and address of the read that followed it, and each read's window held the launch of an idle
cycle.

Fix: every measured cycle is followed by one of its own kind, as in a stream of reads, and the idle
cycle by another idle one. The model's idle energy is now 0.898 pJ and its near read 0.917 pJ at
tt, within 2% of the macro bench.

Planted circuit fault for the model
-----------------------------------

A circuit fault must move a model figure past its row, and the model bench reads only blocks that
stay schematic. Three slips were tried on the model bench at tt, each in a copy of the tree:

- every wordline driver PMOS of the decoder at 1.2 um in place of 12 um: far access 2.64 ns, under
  the 4.0 ns row, so the fault would not be caught;
- the sense inverter's PMOS with width and length swapped (0.3/3.4 um): the far read of a one never
  reached the output within its cycle, so the bench stopped with an error, which is no catch;
- every wordline driver PMOS at 0.3 um, the width of the gate pull-ups above it: the model's far
  access is 4.65 ns (transistors 4.65 ns), past the 4.0 ns row. This is the planted fault
  ``tests/faults/decoder_wordline_driver.patch``.

Keeper currents at the cells' metastable point
----------------------------------------------

The first keeper bench with one operating point per code failed at every code. The operating point
needs gmin stepping, which drops a nodeset, so the twelve far bitcells settled at their metastable
point and their read stacks conducted into the held far node. Fix: the keeper circuit holds the far
segment's write wordlines on with wbl low, so every cell stores zero and its read stack's data
device is off. The read wordlines stay off, and the currents equal those of the earlier transient
bench to the last printed digit.

Keeper stress transient at fs_hot
---------------------------------

Once the keeper currents moved from the transient to operating points, the keeper bench's stress
transient stopped at fs_hot with "timestep too small", 19 ns into an evaluate while the stress
replica's sense inverter switched. A larger itl4 and KLU did not help. Fix: the keeper deck sets
cshunt=1e-17, as the macro deck does. The deck before that change, which carried no cshunt, gave
the same keeper currents, stress codes and sweeps at all five corners.

In the clean-clone CI run of d73596c the code_buffer polarity fault, which reruns the keeper bench
with the leg enables inverted, stopped at ff_hot with "timestep too small" at 9.0 us, as the sweep
code stepped, so keeper_order gave no value there and the fault was not counted as caught. The
keeper rows of the same run passed at every corner. Fix: the keeper deck sets cshunt=2e-17. With it
the keeper bench passed at all five corners, with the same stress codes (3, and 4 at ff_hot) and
keeper currents, and with the fault applied it ran to the end at all five and missed keeper_order
by 14 codes at each (runs outside CI). 1e-16 gave the same results.

CI over its 45-minute ceiling
-----------------------------

The first ``.ci/run`` with the model, keeper, logic and flow benches and their faults passed
(SIGNOFF PASS for both configurations) but took 48.9 minutes wall and 341 CPU minutes. signoff
started the model bench last, 5 minutes after the last macro run had ended, and the planted model
fault then ran alone for another 5 minutes while seven cores idled.

Fix: the model and keeper benches are listed first in signoff/mbak.toml, the model bench runs its
three decks side by side (one thread each), and its two column decks run at reltol 5e-4, which cuts
their CPU time by a third. At tt every parameter of the table is within 1.1% of the run at the
project's reltol 1e-4 (E_NEAR_READ_PJ 0.691 against 0.684 pJ, the largest), and the far access within
0.3%. reltol 1e-3 was tried first and moved E_NEAR_READ_PJ by 2.6%, over the 2% that a convergence
case allows. ``make model-convergence`` runs both settings.

The next ``.ci/run``, on commit 1e2231a, took 43.3 minutes wall and 324 CPU minutes, with the
planted faults in 135 s. signoff still starts the model bench after the calibration rows, in the
order of the rows, so listing it first in the configuration did not move it.

Macro stop at sf_cold with the inputs at the stated hold
--------------------------------------------------------

Pattern 5 of the macro bench (every input launched 0.1 ns after the rising edge) stopped at sf_cold
with "timestep too small" at 8.077 us, 2.3 ns after a falling edge, at the deck's reltol 1e-3 with
cshunt. The ss_cold all-zero stop at 7.5026 us, which cshunt had covered, fell at the same place in
its cycle. A run that saved every node from 8.062 us reproduced the stop; ngspice named no device.
At the last good point clk_b_end, the end of clock_gen's write pulse delay, was rising through its
0.3/1 um pull-up, while the two inner nodes of its pull-down stack (three 0.15/0.25 um devices in
series, all off) floated about 0.15 V below ground on junction capacitance alone. The stage before
it was built the same way, with its inner nodes at -0.25 V. The keeper legs, which float between
an off unit and an off switch and are pumped above vdd during a read of one at the cold corners,
were suspected first: reordering them moved the stop to 8.097 us, again as clk_b_end rose.

Fix: each of the two stacks is one 0.15/0.75 um device, as long as the three in series, so no node
of the write pulse delay floats. The macro deck dropped cshunt. Pattern 5 then read 0 bit errors
and 0 invariant errors at all five corners, and patterns 0 to 2 at sf_cold and pattern 2 at ss_cold
at the deck's settings. ``make convergence`` runs ss_cold patterns 0 to 2 and sf_cold pattern 5 at
reltol 1e-4 as well: the same bits, and supply charge over the 20 fast cycles within 0.76% (sf_cold
pattern 5) and 0.49% (ss_cold pattern 2). The single long devices leak more than the stacks did,
12 nA at ff_hot on the signed-off column. The keeper legs still float, but no run stops on them.

DC sweeps of the bitcell margins that restart
---------------------------------------------

The first margins deck swept one source that every state-setting source and wordline followed, so
the write cells flipped during the hold sweeps and the hold cells during the write sweeps. A cell
that flips can fail a sweep point, and ngspice then restarts the point by gmin stepping, which set
every latch in the deck afresh: at tt all twenty hold cells lost their state at 0.45 V of supply
together, at the metastable point of a matched cell. With mismatch, the write driver's data step in
the setting part of a write sweep did the same, and the state check at the start of the measured
part failed.

Fix: each group of cells rests while the other is swept, the data is held for a whole write sweep
and the state is set by a current into q that is exactly zero from -0.3 V of sweep on, and itl2 is
500. The states at the start of every measured part are checked. A restart that remains can only
set a cell early into the state that the sweep drives it to, which lowers a margin and raises a
retention voltage, never the other way.

Far node and read bitline capacitance of the narrow column
----------------------------------------------------------

At the 8.1 um pitch, far nodes drawn on Metal3 took 16.7 fF from a write bitline 0.4 um away, and
extracting the near segment as well took far access at ss_cold to 3.59 ns (far_access bench), partly
because the column's bitline estimates were still added on top of the extracted wiring. A probe of
2 fF on each node gave 0.060 ns at ss_cold on fara, 0.074 ns on rbla and 0.034 ns on senseda.

Fix: far nodes and near bitlines run on Metal4 over the array, the write bitlines step out, the near
precharge shares its bitline terminal with the fixed keeper, the sense outputs leave on columns of
their own instead of tracks across the word, the split devices turn so the read bitline leaves
straight down, and the estimates left spice/column.sp. Far access at ss_cold was 3.35 ns with the
signed-off periphery and read_out, and is 3.32 ns with every column block drawn (far_access bench,
CI of commit a57e910).

First drawings of read_out and the write driver
-----------------------------------------------

read_out drawn with its devices in lines and Metal2 tracks between them took 0.60 ns at tt and
0.88 ns at ss_cold on sense_delay, because store and store_n carried 4 to 5 fF of wire each and
coupled to each other, and it added 0.10 ns to far access through 3 fF on rbl and 2.6 fF on sensed.
The write driver drawn the same way took 0.83 ns at tt and 1.24 ns at ss_cold on write_time, over
the 1.0 ns limit, with about 4 fF on each of d_n and d_p.

Fix: both are drawn as PMOS rows over NMOS rows with drains joined across a narrow gap and shared
gates in poly, and the sense inverter stands in its own row right under the column.

Drawn read_out gave back the wordline's saving
----------------------------------------------

With every block of the column drawn at the first read_out drawing (10 um wide), a near read cost
0.982 pJ on the energy bench against 0.922 pJ on the signed-off tree, although the wordline fell by
0.20 pJ. The latch clock crossed each read_out on Metal2 with 5.07 fF of wire, against 1 fF
estimated, and read_out's local clock node carried 4.0 fF. latch_clk rose from 0.061 to 0.156 pJ and
read_out from 0.106 to 0.235 pJ.

Fix: read_out is redrawn at the column's 8.1 um pitch with the local clock inverter in the latch
row and the latch_clk track away from the vss rail (latch_clk 2.22 fF and clk_n 1.19 fF a column),
and its local clock pull-up is 0.15 um. latch_clk costs 0.089 pJ and read_out 0.156 pJ; sense_delay
rose by about 0.04 ns and stays under 0.7 ns at every corner.

Planted decoder fault no longer caught by the model
---------------------------------------------------

With the drawn column a wordline carries about a fifth of its signed-off load, and its drivers were
sized down from 12 to 5 um. Wordline drivers at 0.3 um then moved the model's far access only from
2.05 to 2.48 ns at tt, under the 4.0 ns of model_t_far, so that fault was no longer caught. The
patch stays on model_t_far as a listed miss in signoff/pending, and a second entry of the same patch
is judged by far_access, which it fails at ss_cold with 4.15 ns.

Standby over 1 uA with an enabled port or high inputs
-----------------------------------------------------

The standby benches held every input low and started the cells from their power-up states, so no
run saw an enabled port, a high address or a word of ones with the clock stopped. With the bench's
six cases (power-up words, every cell one, every cell zero, each with every address, enable and data
input low and then high) standby at ff_hot was 2.218 uA at worst (every cell zero, inputs high),
and 1.004 uA with every cell one and every input low (standby bench at commit 73280f5, drawn column,
logic as routed kit cells). Each decoder's wordline header followed the port enable, so with the enable high and the
clock stopped the 16 off 5 um driver PMOS leaked from vdd, 311 nA a decoder against 27 nA disabled.
The input latch leaked 11.0 nA with its input high against 2.4 nA low, from a single short PMOS in
its first inverter and single short devices in its input and output stages.

Fix, first attempt: a clock-awake node in each decoder, charged by the phase in every high phase
and drained by an off 1 by 1 um NMOS, keeps the header with the enable while the clock runs and
turns it off 0.27 us (ff_hot) to 0.8 ms (ss_cold) after a stop. The header gate is NOT(en AND
(awake OR phase)), so the first edge after a stop wakes it. The input latch has a stacked or long
device in every stage that is off at either level, 41 nA for 31 latches at either level against
75 and 342 nA. Worst case 1.074 uA (zeros, inputs high), and 0.978 uA with every cell one and every
input low (standby bench on this tree, outside CI).

Second attempt: every read_ctrl gate whose only off device in standby is its clock phase input
when the port is enabled took the phase as a stacked pair, and act_b's pull-ups were 0.2 um long.
The two read_ctrls drew 80 nA with the port enabled against 103 nA (leakage bench), and the worst
case fell to 1.051 uA. The wider phase pairs put 76 fJ more on every idle cycle and 19 fJ more on a
near read at tt (model tables). Added to the 0.789 pJ that the macro bench gave for a near read
with the decoder change, that is over the 0.8 pJ stretch target, so this attempt was taken out.

Third attempt: read_ctrl held act low once the decoder's timer had expired, which removes the
enabled-state leakage of both read_ctrls and decoders. The inputs bench starts each case from an
operating point, so every case is a first cycle after a stop, and at ss_cold the read wordline came
at 1.27 ns, setup at 0.85 ns and hold at 0.125 ns, with 4 capture errors. This attempt was not kept.

With the data pins opposite to every stored bit, the write bitlines leak into each cell through its
off access devices, about 67 nA over the 256 cells (from the four cases of ones and zeros), and
with every input high the decoders, read_ctrls, write drivers and latches draw about 90 nA more
than with every input low (leakage bench: 29, 47, 10 and 1 nA, and 3 nA in the replica). On a base
of 0.905 uA (every cell zero, every input low) that left the worst case at 1.074 uA.

Fix, fourth attempt: the routed calibration logic, which drew about 0.31 uA of every case, takes its
supply through a 12/0.3 um PMOS header in a new block, cal_header. A latch set by the logic's done
and cleared while rst_n is low turns the header off once calibration ends and drives cal_done.
Three latches close on the code at the same moment, and the replica enable is forced low, so no
always-on gate sees the logic's falling outputs. rst_n low turns the header on again, and the
logic resets as its rail rises. With a 3/0.3 um header the six cases at ff_hot gave 0.599 to
0.768 uA, the worst being every cell zero with every input high (standby bench, outside CI), but
the logic's rail dipped to 0.93 V at tt on each clock edge (calibration_cells bench). The 12 um
header dips it to 1.03 V, and the six cases then gave 0.602 to 0.771 uA (standby bench on this
tree, outside CI). A 0.5 pF MOS capacitor on the rail with the 3 um header gave the same dip.

Two drawings at once lost a PCell scratch file
----------------------------------------------

``make -j5 model-params`` stopped with a FileNotFoundError for /tmp/via_stack_code_pre.py in the
kit's PCell library, because read_out and the write driver were drawn at the same time and each
removes the scratch file that the other still needed. Fix: the write driver's drawing waits for
read_out's (mk/periph_layout.mk).

Macro stop at ss_cold with the decoder timer and the stacked latch
------------------------------------------------------------------

In the clean-clone CI run of 6c9f322 the macro bench at ss_cold, pattern 0, stopped with "timestep
too small" at 8.068 us, 2.7 ns after the falling edge of fast cycle 6, after 13.5 CPU minutes.
Patterns 1 and 2 at ss_cold and patterns 0 to 2 at tt and ff_hot ran to the end with 0 bit errors.
The same run of this tree stopped at the same 8.068 us again. With the input latch of a57e910 and
the decoder timer the same case ran to the end with 0 bit errors and 0 invariant errors, and so it
did with the decoder of a57e910 and the stacked latch.

A copy of the run that saved every node from 8.05 us stopped at the same time, and ngspice again
named no node ("cause unrecorded"; Newton failed at every step down to 6e-20 s). At the last good
point clk_b_end, the end of clock_gen's write pulse delay, was rising through 0.58 V at 1.6 V/ns,
the far keeper banks' leg nodes were falling at about 0.9 V/ns as the far nodes precharged, the
inner nodes of the 31 latches' stacked input pull-ups sat at 1.37 V, 0.29 V over vdd, and the
inner nodes of their stacked pull-downs at -0.29 V. This is the same point of the cycle as the two
earlier stops above. Each of the following was tried on that case, each run in its own folder:

- cshunt=1e-17: the stop moved to 8.148 us, the same point eight cycles later;
- the latch's d_late pull-down stack as one 0.15/0.5 um device: the stop stayed at 8.068 us;
- the latch's input pull-up stack as one 0.15/0.3 um device, its output pull-down stack as one
  0.15/0.26 um device, or clock_gen's clk_b_end pull-up at 0.5 um long instead of 1 um: each ran to
  the end with 0 bit errors and 0 invariant errors.

The input pull-up as one 0.15/0.3 um device was kept, since its inner node rose highest over vdd,
and it leaks 0.03 nA more per latch with the input high at ff_hot (operating point of one latch).
With it, ss_cold patterns 0 and 2 and patterns 0 to 2 at tt and ff_hot ran to the end with 0 bit
errors, and ss_cold pattern 1 stopped at 8.078 us, the same point of another cycle. On that case
the write pulse NAND with clk_b_end's device next to the output, and clk_b_end's pull-up at 0.5 um,
each ran to the end with 0 bit errors. In a transient of clock_gen with a write decoder at ss_cold
the reordered NAND moves the write wordline's rise 58 ps later and its fall 6 ps earlier, and the
shorter pull-up moves the fall 187 ps earlier.

The reordered NAND went first, into a clean-clone CI run of b16bd08. All 17 macro runs ran to the
end with 0 bit errors and 0 invariant errors, but the inputs bench at ss_cold failed: the selected
write wordline crossed vdd/2 1.007 ns after the edge (0.930 ns before), past the end of each capture
run 1 ns after the edge, so no write setup or hold step passed (4 capture errors, hold 0.124 ns).
That run was stopped in the planted faults.

Fix: the latch's input pull-up is one 0.15/0.3 um PMOS, and clock_gen's clk_b_end pull-up is
0.5 um long. On this tree the macro bench's patterns 0 to 2 at ss_cold and sf_cold ran to the end
with 0 bit errors and 0 invariant errors, and the inputs bench passed at every corner (runs
outside CI). The node that fails was not found: the stop follows this point of the cycle at the
cold corners, and any change near it moves the stop to another cycle or removes it, so only the
full set of macro runs shows that a tree is free of it.

A stress calibration that stopped on the logic's rail
-----------------------------------------------------

Every corner calibrates to code 0, so a held code that is lost while the logic is off would read as
code 0 and pass. A copy of the calibration_cells bench made its second calibration a stress case,
with three keeper-sized leakers on the calibrating replica and on the sweep replica, so that the
search stops at code 3 and the header's latches must hold that code. With the 3 um header it ended
at code 3 with 0 code error at tt, sf_cold and fs_hot, but at ff_hot ngspice stopped at 31.0 us,
in the second search, with "timestep too small" at vdd_logic. The named node moved when the netlist
was reordered, and the stop did not. With chgtol=1e-16 the copy ran to the end at all five corners,
held code 3 (code 4 at ff_hot) with the logic off and agreed with a second sweep, but took about
twice the CPU time (550 to 607 s a corner, runs outside CI). The cause is not known, so the stress
case is not in the bench, and a lost code is still not seen by any bench.
