# MBAK datasheet

MBAK is a 16-word by 16-bit register file with two read ports and one write port, built from IHP
SG13G2 sg13_lv devices for 1.08 to 1.32 V and -20 to 85 C. Each read port has a single-ended footed
domino bitline in every bit column, split into a near partition (registers 0 to 3) and a far
partition (registers 4 to 15). A near read never swings the far segment, and a disabled port toggles
no bitline. After reset, a search against a replica leaking column sets the far keepers' strength.

Every figure below says where it comes from:

- **drawn**: transistor-level benches with every column's far segment extracted from the drawn
  layout (capacitance only) and every other block schematic,
- **schematic**: transistor-level benches with no block extracted,
- **model**: the parameter tables of the SystemVerilog model (`model/params/CORNER/mbak_params.svh`),
  which the model bench takes from block simulations at each corner, with the far segment extracted.

Transistor figures come from the `.ci/run` of commit 1e2231a on a clean clone unless a line names
another run. Model figures come from `make model-params` on this tree.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 1 to 100 MHz, 50% duty. The high phase evaluates, the low phase precharges |
| rst_n | in | 1 | Low resets the calibration and holds both read ports off. Release starts calibration |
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
- After a large temperature rise the controller should pulse rst_n to calibrate again.

## Timing

Setup and hold are taken at the rising edge of clk for every input (inputs bench, schematic with
the wordline wire of the drawing). Access is from clk at 50% to the output pin at 50% into 10 fF
(far_access bench, drawn). The model's access times are in the last two columns.

| Corner | Process, supply, temperature | Setup (ns) | Hold (ns) | Near access (ns) | Far access (ns) | Model near (ns) | Model far (ns) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.20 V, 27 C | 0.25 | 0.075 | 1.30 | 2.07 | 1.34 | 2.05 |
| ss_cold | ss, 1.08 V, -20 C | 0.75 | 0.075 | 1.98 | 3.35 | 2.04 | 3.29 |
| sf_cold | sf, 1.08 V, -20 C | 0.45 | 0.100 | 1.67 | 2.96 | 1.73 | 2.91 |
| ff_hot | ff, 1.32 V, 85 C | 0.28 | 0.075 | 0.99 | 1.51 | 1.01 | 1.50 |
| fs_hot | fs, 1.32 V, 85 C | 0.23 | 0.050 | 1.12 | 1.68 | 1.15 | 1.68 |

The pin timing that covers every corner is 0.75 ns setup, 0.1 ns hold and 3.35 ns far access. The
specification's limit on far access is 4.0 ns. The model's far access agrees with the transistors
(extracted far segment) within 0.9% at every corner on the model bench's far-read stimulus.

![Near and far reads of a one at tt](read_waveforms.png)

## Energy

Energy is the supply energy of a cycle at 100 MHz. A read's energy is that of a cycle with one port
reading less that of an idle cycle (clock running, both ports disabled, no write). A near read of a
word with 82% zero bits takes 0.937 pJ at tt (macro bench, drawn), and an idle cycle 0.882 pJ. The
specification's limit on the near read is 1.5 pJ, and its stretch target of 0.8 pJ is missed.

The model splits each read into a part for a word of zeros and a part for each one bit. At tt:

| Access | All zeros (pJ) | 82% zeros (pJ) | All ones (pJ) |
|---|---|---|---|
| Near read | 0.69 | 0.91 | 1.92 |
| Far read | 1.12 | 1.68 | 4.23 |

A write of ones over zeros takes 0.83 pJ above idle, and an idle cycle 0.89 pJ (model, tt). The
clock costs as much as a read, because clock_gen's phase drivers, both read controls and the 31
input latches toggle in every cycle. A cycle with one near read of 82% zeros therefore takes
1.82 pJ, of which 48% is the idle clock (macro bench, drawn).

![Read energy against the number of one bits, model, tt](energy_ones.png)

Read energy at 82% zeros at the other corners, from the model tables:

| Corner | Idle (pJ) | Near read (pJ) | Far read (pJ) | Write (pJ) |
|---|---|---|---|---|
| tt | 0.89 | 0.91 | 1.68 | 0.83 |
| ss_cold | 0.69 | 0.71 | 1.29 | 0.67 |
| sf_cold | 0.72 | 0.73 | 1.36 | 0.68 |
| ff_hot | 1.18 | 1.17 | 2.20 | 1.05 |
| fs_hot | 1.11 | 1.12 | 2.07 | 1.03 |

Total power at tt and 100 MHz, with two reads and one write in every cycle, addresses stepping
through all registers and the same data, is 0.609 mW (macro bench, drawn). The specification's
limit is 1.0 mW.

## Standby current

Standby is the supply current with the clock stopped low after calibration, with the calibration
logic as the routed kit cells.

| Corner | Standby bench (uA) | Model (uA) |
|---|---|---|
| tt | 0.046 (drawn, run outside CI) | 0.063 |
| ss_cold | | 0.014 |
| sf_cold | | 0.034 |
| ff_hot | 0.981 (drawn) | 1.006 |
| fs_hot | | 0.269 |

The specification's limit is 1 uA at the fast corner and 85 C, and its stretch target of 0.5 uA
is missed. At ff_hot the routed calibration logic draws 0.309 uA of the total (calibration_cells
bench, schematic). The model's figure sums one simulated column 16 times with the periphery, the
replica and the logic, and runs 2.5% high at ff_hot.

## Calibration and the code table

Calibration ends 4 clocks after reset release at 1 MHz at every corner, at code 0, and the
exhaustive sweep of the same replica design agrees (calibration bench, schematic, and
calibration_cells bench with the routed logic). The keeper's margin is in the table below. T is
vdd less the sense inverter's switching point. The replica's droop at the calibrated code is taken
over a 500 ns evaluate (droop bench, drawn).

| Corner | Code | Replica droop (mV) | T (mV) | Far droop (mV) |
|---|---|---|---|---|
| tt | 0 | 0.98 | 472 | 0.60 |
| ss_cold | 0 | 0.88 | 482 | 0.63 |
| sf_cold | 0 | 0.86 | 437 | 0.54 |
| ff_hot | 0 | 5.51 | 439 | 1.95 |
| fs_hot | 0 | 2.23 | 493 | 0.77 |

Code n turns on n + 1 keeper units. The keeper current of each code with the far node held 100 mV
below vdd (keeper bench, drawn far segment) is:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.353 | 0.700 | 1.032 | 1.378 | 1.656 | 2.002 | 2.334 | 2.680 |
| ss_cold | 0.334 | 0.659 | 0.967 | 1.293 | 1.537 | 1.863 | 2.171 | 2.496 |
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
