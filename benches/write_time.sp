MBAK write time, data and write wordline together to the written cell's crossing, drawn write_driver alone

* CELLS
.include $ROOT/spice/bitcell.sp
.include $ROOT/spice/write_driver.sp

* The column's write bitline wire at 0.8 fF for each bitcell pitch, 12.8 fF, just above the 12.5 fF
* that wblb carries in the far and near segments' extractions.
.param wire_per_cell = 0.8f

vdd vdd 0 {vdd}

* ONE WRITE COLUMN
* The driver, its sixteen cells and the bitline wire. Cell 15 is written; the other fifteen keep
* their wordlines low.
.subckt write_column d wwl vdd
xdriver d wbl wblb vdd 0 write_driver
cwbl wbl 0 {16 * wire_per_cell}
cwblb wblb 0 {16 * wire_per_cell}
xcell0 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell1 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell2 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell3 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell4 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell5 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell6 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell7 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell8 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell9 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell10 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell11 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell12 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell13 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell14 0 wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
xcell15 wwl wbl wblb 0 0 vdd vdd 0 0 vdd 0 bitcell
.ends write_column

* STIMULUS
* Data and the wordline switch together at 1 ns with 100 ps edges. One column writes a one over a
* zero, the other a zero over a one.
vwwl wwl 0 PWL(0 0 1n 0 1.1n {vdd})
vd_one d_one 0 PWL(0 0 1n 0 1.1n {vdd})
vd_zero d_zero 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
xone d_one wwl vdd write_column
xzero d_zero wwl vdd write_column

* STATES
* Each written cell starts opposite to its new data, and its neighbours hold the same value.
.ic v(xone.xcell0.q)=0 v(xone.xcell1.q)=0 v(xone.xcell2.q)=0 v(xone.xcell3.q)=0
.ic v(xone.xcell4.q)=0 v(xone.xcell5.q)=0 v(xone.xcell6.q)=0 v(xone.xcell7.q)=0
.ic v(xone.xcell8.q)=0 v(xone.xcell9.q)=0 v(xone.xcell10.q)=0 v(xone.xcell11.q)=0
.ic v(xone.xcell12.q)=0 v(xone.xcell13.q)=0 v(xone.xcell14.q)=0 v(xone.xcell15.q)=0
.ic v(xone.xcell0.qb)={vdd} v(xone.xcell1.qb)={vdd} v(xone.xcell2.qb)={vdd} v(xone.xcell3.qb)={vdd}
.ic v(xone.xcell4.qb)={vdd} v(xone.xcell5.qb)={vdd} v(xone.xcell6.qb)={vdd} v(xone.xcell7.qb)={vdd}
.ic v(xone.xcell8.qb)={vdd} v(xone.xcell9.qb)={vdd} v(xone.xcell10.qb)={vdd} v(xone.xcell11.qb)={vdd}
.ic v(xone.xcell12.qb)={vdd} v(xone.xcell13.qb)={vdd} v(xone.xcell14.qb)={vdd} v(xone.xcell15.qb)={vdd}
.ic v(xzero.xcell0.q)={vdd} v(xzero.xcell1.q)={vdd} v(xzero.xcell2.q)={vdd} v(xzero.xcell3.q)={vdd}
.ic v(xzero.xcell4.q)={vdd} v(xzero.xcell5.q)={vdd} v(xzero.xcell6.q)={vdd} v(xzero.xcell7.q)={vdd}
.ic v(xzero.xcell8.q)={vdd} v(xzero.xcell9.q)={vdd} v(xzero.xcell10.q)={vdd} v(xzero.xcell11.q)={vdd}
.ic v(xzero.xcell12.q)={vdd} v(xzero.xcell13.q)={vdd} v(xzero.xcell14.q)={vdd} v(xzero.xcell15.q)={vdd}
.ic v(xzero.xcell0.qb)=0 v(xzero.xcell1.qb)=0 v(xzero.xcell2.qb)=0 v(xzero.xcell3.qb)=0
.ic v(xzero.xcell4.qb)=0 v(xzero.xcell5.qb)=0 v(xzero.xcell6.qb)=0 v(xzero.xcell7.qb)=0
.ic v(xzero.xcell8.qb)=0 v(xzero.xcell9.qb)=0 v(xzero.xcell10.qb)=0 v(xzero.xcell11.qb)=0
.ic v(xzero.xcell12.qb)=0 v(xzero.xcell13.qb)=0 v(xzero.xcell14.qb)=0 v(xzero.xcell15.qb)=0

.control
set num_threads=1
save v(vdd) v(wwl) v(xone.xcell15.q) v(xone.xcell15.qb) v(xzero.xcell15.q) v(xzero.xcell15.qb)
+ v(xone.xcell14.q) v(xzero.xcell14.q)
tran 1p 5n 0 20p

let half = v(vdd)[0] / 2
let t_wl = -1
let t_one = -1
let t_zero = -1
meas tran t_wl when v(wwl)=half rise=1
meas tran t_one when v(xone.xcell15.q)=v(xone.xcell15.qb) rise=1
meas tran t_zero when v(xzero.xcell15.q)=v(xzero.xcell15.qb) fall=1
if t_wl < 0 or t_one < 0 or t_zero < 0
  echo "error: a written cell did not flip"
  quit 1
end

* The unselected neighbours must keep their values.
let last = length(v(wwl)) - 1
let kept = (v(xone.xcell14.q)[last] lt half) and (v(xzero.xcell14.q)[last] gt half)
if kept eq 0
  echo "error: an unselected cell lost its value"
  quit 1
end

let write_one_ns = (t_one - t_wl) * 1e9
let write_zero_ns = (t_zero - t_wl) * 1e9
let write_ns = max(write_one_ns, write_zero_ns)
echo "write_one_ns = $&write_one_ns"
echo "write_zero_ns = $&write_zero_ns"
echo "write_ns = $&write_ns"
.endc
.end
