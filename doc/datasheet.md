# MBAK datasheet

MBAK is a 16-word by 16-bit register file with two read ports and one write port, built from IHP
SG13G2 sg13_lv devices for 1.08 to 1.32 V and -20 to 85 C. Each read port has a single-ended footed
domino bitline in every bit column, split into a near partition (registers 0 to 3) and a far
partition (registers 4 to 15). A near read never swings the far segment, and a disabled port toggles
no bitline. After reset, a search against a replica leaking column sets the far keepers' strength.

Every figure below says where it comes from:

- **drawn**: transistor-level benches with every block of every bit column (far segment, near
  segment, read_outs, write driver) extracted from the drawn layout (capacitance only) and the
  periphery schematic,
- **schematic**: transistor-level benches with no block extracted,
- **model**: the parameter tables of the SystemVerilog model (`model/params/CORNER/mbak_params.svh`),
  which the model bench takes from block simulations at each corner, with the column extracted.

Transistor figures come from the `.ci/run` of commit a57e910 on a clean clone unless a line names
another run. Model figures come from the tables that the model bench made on this tree at each
corner (`signoff sim signoff/mbak.toml model`, outside CI).

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 1 to 100 MHz, 50% duty. The high phase evaluates, the low phase precharges |
| rst_n | in | 1 | Low resets the calibration, powers the calibration logic and holds both read ports off. Release starts calibration |
| ra_addr, rb_addr | in | 4 each | Read addresses, captured at the rising edge |
| ra_en, rb_en | in | 1 each | Read enables. A disabled port keeps its last output and swings no bitline |
| w_addr, w_en, w_data | in | 4, 1, 16 | Write address, enable and data, captured at the rising edge |
| ra_data, rb_data | out | 16 each | Read data, valid from the access time after the rising edge until the next rising edge |
| cal_done | out | 1 | High once the keeper code is set. Read enables are ignored while it is low |
| keeper_code | out | 3 | The code in use, 0 weakest to 7 strongest |
| vdd, vss | supply | | 1.08 to 1.32 V |

Every input passes a latch that is transparent while clk is low. The output pins are rated for a
10 fF load.

## Operation

- Calibration must run at the slowest clock in use, because the replica is judged over the
  evaluate that it sees. It ends 4 clocks after reset release at every corner and holds code 0 with
  the kit's leakage. If no code holds, the search keeps code 7 and still raises cal_done, so a
  keeper_code of 7 means that the keeper range was exceeded.
- A read of the register written in the same cycle returns undefined data, so the controller must
  bypass it.
- Once calibration ends, the calibration logic's supply is switched off and the code is held in
  latches. A low pulse on rst_n powers the logic again and starts a new calibration. A pulse of
  1 us at 1 MHz was tested (calibration_cells bench).
- After a large temperature rise the controller should pulse rst_n to calibrate again.

## Timing

Setup and hold are taken at the rising edge of clk for every input (inputs bench, schematic
periphery with the drawn column's wire). Access is from clk at 50% to the output pin at 50% into 10 fF
(far_access bench, drawn). Setup and hold are runs of this tree outside CI. The access figures are
runs outside CI from before the input latch's first pull-up and clock_gen's clk_b_end pull-up
changed; the CI run of b16bd08, with the new latch, gave the same far access at ss_cold (3.32 ns)
and ff_hot (1.51 ns). A negative hold means that an input may change that long before the edge.
The model's access times are in the last two columns.

| Corner | Process, supply, temperature | Setup (ns) | Hold (ns) | Near access (ns) | Far access (ns) | Model near (ns) | Model far (ns) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.20 V, 27 C | 0.40 | -0.050 | 1.33 | 2.06 | 1.35 | 2.04 |
| ss_cold | ss, 1.08 V, -20 C | 0.60 | -0.051 | 1.99 | 3.32 | 2.02 | 3.27 |
| sf_cold | sf, 1.08 V, -20 C | 0.40 | -0.051 | 1.70 | 2.95 | 1.73 | 2.91 |
| ff_hot | ff, 1.32 V, 85 C | 0.30 | -0.050 | 1.02 | 1.51 | 1.04 | 1.50 |
| fs_hot | fs, 1.32 V, 85 C | 0.38 | -0.050 | 1.15 | 1.68 | 1.18 | 1.67 |

The pin timing that covers every corner is 0.75 ns setup, 0.1 ns hold and 3.35 ns far access. The
specification's limit on far access is 4.0 ns. The model's far access agrees with the transistors
(extracted column) within 1.3% at every corner on the model bench's far-read stimulus.

![Near and far reads of a one at tt](read_waveforms.png)

## Energy

Energy is the supply energy of a cycle at 100 MHz. A read's energy is that of a cycle with one port
reading less that of an idle cycle (clock running, both ports disabled, no write). A near read of a
word with 82% zero bits takes 0.784 pJ at tt (macro bench, drawn, clean-clone CI run of d73596c), and
an idle cycle 0.824 pJ. The benches run the calibration logic in d_cosim, which draws no supply.
After calibration the logic's header is off, so in a chip the logic adds only the load of its clock
input to these idle, cycle and power figures, one kit buffer of 2.3 fF in the typical Liberty,
about 3 fJ a cycle at tt (estimated, not simulated). The
specification's limit on the near read is 1.5 pJ, and its stretch target of 0.8 pJ is met.
doc/energy.rst splits the near read by block and line.

The model splits each read into a part for a word of zeros and a part for each one bit. At tt:

| Access | All zeros (pJ) | 82% zeros (pJ) | All ones (pJ) |
|---|---|---|---|
| Near read | 0.55 | 0.79 | 1.87 |
| Far read | 1.05 | 1.66 | 4.28 |

A write of ones over zeros takes 0.44 pJ above idle, and an idle cycle 0.83 pJ (model, tt). The
clock costs as much as a read, because clock_gen's phase drivers, both read controls and the 31
input latches toggle in every cycle. A cycle with one near read of 82% zeros therefore takes
1.61 pJ, of which half is the idle clock (macro bench, drawn, the run above).

![Read energy against the number of one bits, model, tt](energy_ones.png)

Read energy at 82% zeros at the other corners, from the model tables:

| Corner | Idle (pJ) | Near read (pJ) | Far read (pJ) | Write (pJ) |
|---|---|---|---|---|
| tt | 0.83 | 0.79 | 1.66 | 0.44 |
| ss_cold | 0.64 | 0.62 | 1.27 | 0.37 |
| sf_cold | 0.67 | 0.64 | 1.34 | 0.36 |
| ff_hot | 1.11 | 1.02 | 2.16 | 0.54 |
| fs_hot | 1.04 | 0.98 | 2.03 | 0.55 |

Total power at tt and 100 MHz, with two reads and one write in every cycle, addresses stepping
through all registers and 0xA5A5 in every register and write, is 0.545 mW (macro bench, drawn).
Every one bit read discharges its bitline, so a word with more ones draws more. The specification's
limit is 1.0 mW.

## Standby current

Standby is the supply current with the clock stopped low after calibration. The calibration
logic, as the routed kit cells, then sits behind its switched-off header. Standby depends on the
stored words and on the levels at which the controller leaves the inputs. At ff_hot (standby bench,
drawn, clean-clone CI run of d73596c, whose circuits are this tree's):

| Stored words | Every input low (uA) | Every input high (uA) |
|---|---|---|
| power-up states (seed 1) | 0.644 | 0.738 |
| every cell one | 0.675 | 0.710 |
| every cell zero | 0.602 | 0.771 |

"Every input high" means every address, enable and data pin at vdd. The worst case, every cell
zero with every input high, draws 0.771 uA against the specification's limit of 1 uA at the fast
corner and 85 C. A data pin opposite to the stored bits makes the write bitlines leak into the
cells, about 67 nA when every cell is opposite, and an enabled port's read control and decoder draw
more than a disabled one. The stretch target of 0.5 uA is missed.

Each decoder turns its wordline header off once the clock has stopped, after 0.27 us at ff_hot,
0.51 us at fs_hot, about 10 us at tt and under a millisecond at the cold corners. Until then an
enabled port's decoder draws about 0.3 uA more at ff_hot. The first edge after a stop turns the
header on again. In that cycle a far read at ff_hot took 1.53 ns against 1.51 ns with the clock
running (a deck outside CI, before the input latch changed).

The model's standby current is the worse of every input low and every input high, with every cell
storing one. It sums one simulated column 16 times with the periphery, the replica and the logic behind its
switched-off header.
At ff_hot it gives 0.734 uA against the standby bench's 0.710 uA for the same case. At tt and the
cold corners the headers are still on in the model bench's windows, so its inputs-high figures
there include three enabled decoders.

| Corner | Model (uA) |
|---|---|
| tt | 0.286 |
| ss_cold | 0.009 |
| sf_cold | 0.025 |
| ff_hot | 0.734 |
| fs_hot | 0.214 |

## Bitcell margins

The bitcell bench (bitcell_margins, schematic bitcell with the drawn write driver) holds ten cells
a run, each with its own mismatch draw, and runs two seeded runs a corner, so each corner has 20
mismatched cells. The write margin is vdd less the write wordline voltage at which a cell flips in
a DC sweep, in the worse of the two directions. The hold margin is the static noise margin in
standby, the smaller lobe, from two series noise sources in the cross-coupled loop. The retention
voltage is the lowest cell supply at which a cell keeps either state. Each column gives the worst
of the 20 cells, then the mean and sigma over each run of ten.

| Corner | Write margin (mV) | Mean, sigma (mV) | Hold margin (mV) | Mean, sigma (mV) | Retention (mV) | Mean (mV) |
|---|---|---|---|---|---|---|
| tt | 407 | 442 to 443, 11 to 18 | 458 | 458 to 480, 0 to 8 | 98 | 79 |
| ss_cold | 270 | 292 to 303, 9 to 13 | 470 | 474 to 485, 1 to 6 | 106 | 83 to 88 |
| sf_cold | 306 | 309 to 310, 0 to 4 | 446 | 457 to 461, 4 to 8 | 154 | 126 to 134 |
| ff_hot | 571 | 604 to 609, 12 to 18 | 422 | 437 to 446, 3 to 10 | 110 | 87 to 89 |
| fs_hot | 575 | 607 to 618, 9 to 14 | 442 | 465 to 468, 9 to 12 | 154 | 132 to 133 |

A sweep point that fails restarts from a fresh operating point, which can set a cell early into
the state that the sweep drives it to. That only lowers a margin and raises a retention voltage.
The project rows ask for a write margin of at least 150 mV and a hold margin of at least 200 mV in
every cell (`.ci/run` on a clean clone of commit 4a35030, about 6.4 CPU minutes for the bench at
the five corners).

## Calibration and the code table

Calibration ends 4 clocks after reset release at 1 MHz at every corner, at code 0, and the
exhaustive sweep of the same replica design agrees (calibration bench, schematic, and
calibration_cells bench with the routed logic). The keeper's margin is in the table below. T is
vdd less the sense inverter's switching point. The replica's droop at the calibrated code is taken
over a 500 ns evaluate (droop bench, drawn).

The logic runs from a switched rail. While it searches, each clock edge dips that rail to about
1.03 V at tt (calibration_cells bench, run of this tree outside CI). Once calibration ends, the
switched-off header passes 4.7 nA into the logic at ff_hot and 0.08 nA at tt (model bench).

| Corner | Code | Replica droop (mV) | T (mV) | Far droop (mV) |
|---|---|---|---|---|
| tt | 0 | 1.07 | 471 | 0.89 |
| ss_cold | 0 | 0.95 | 483 | 0.93 |
| sf_cold | 0 | 0.93 | 436 | 0.80 |
| ff_hot | 0 | 5.51 | 436 | 1.95 |
| fs_hot | 0 | 2.24 | 491 | 0.92 |

Code n turns on n + 1 keeper units. The keeper current of each code with the far node held 100 mV
below vdd (keeper bench, drawn far segment) is:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.353 | 0.700 | 1.032 | 1.378 | 1.656 | 2.002 | 2.334 | 2.680 |
| ss_cold | 0.334 | 0.659 | 0.967 | 1.293 | 1.537 | 1.862 | 2.171 | 2.496 |
| sf_cold | 0.383 | 0.758 | 1.116 | 1.490 | 1.786 | 2.161 | 2.519 | 2.893 |
| ff_hot | 0.343 | 0.679 | 1.005 | 1.341 | 1.629 | 1.965 | 2.292 | 2.628 |
| fs_hot | 0.316 | 0.626 | 0.924 | 1.234 | 1.488 | 1.798 | 2.096 | 2.406 |

All currents are in uA. When three extra leakers of the keeper unit's size load the replica, the
search stops at code 3 (code 4 at ff_hot) in 7 or 8 clocks, and the exhaustive sweep agrees. The
plot shows the model's droop law for the replica at tt with 3 uA of extra leakage, where code 0
fails and code 1 holds.

![Replica droop against evaluate time for each code, model, tt](droop_codes.png)

## Area

| Block | Area (um2) | Source |
|---|---|---|
| Bitcell | 30.4 (8.1 by 3.75 um) | drawn |
| Far segment, 12 cells with both ports' keeper banks, precharge, feet and splits | 736.4 | drawn |
| Near segment, 4 cells with both ports' precharge, feet and keepers | 168.5 | drawn |
| read_out, one port | 97.0 (8.1 by 11.98 um) | drawn |
| Write driver | 35.5 (7.25 by 4.9 um) | drawn |
| One bit column as assembled | 1107 (8.1 by 136.7 um) | drawn, stacked |
| Calibration logic, routed | 611 in cells, 9545 as a block of its own | flow |
| Macro | about 20,200 | estimate |

The block areas are signoff's, the bounding box of each drawn block. The column is the stack that
`make column-stack` draws (write driver, port B's and port A's read_out, near segment, far segment).
The macro's estimate is 16 such columns (17,700 um2) and about 2,500 um2 for the decoders, input
latches, read controls, clock generator, replica and code buffer, and the logic's cells, which are
not drawn.

![One bit column as assembled](column_layout.png)
