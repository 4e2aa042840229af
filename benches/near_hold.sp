MBAK near bitline hold through a 500 ns evaluate, fixed near keeper, drawn near segment alone

* CELLS
.include $ROOT/spice/bitcell.sp
.include $ROOT/spice/sense_inverter.sp
.include $ROOT/spice/read_out.sp
.include $ROOT/spice/near_segment.sp

vdd vdd 0 {vdd}

* CONTROLS
* Port A precharges until 20 ns, then reads register 1 (a zero) for 500 ns. Edges are 100 ps
* through 1 kohm.
vpre pre_src 0 PWL(0 0 20n 0 20.1n {vdd})
vfoot foot_src 0 PWL(0 0 20.1n 0 20.2n {vdd})
vwl wl_src 0 PWL(0 0 20.3n 0 20.4n {vdd} 520.3n {vdd} 520.4n 0)
rprena pre_src prena_n 1k
rfootna foot_src footna 1k
rrwla1 wl_src rwla1 1k

* Idle wordlines and port B's controls share one node that is held low, and the write bitlines are
* held high.
voff off_src 0 0
roff off_src off 100
von on_src 0 {vdd}
ron on_src on 100

* THE NEAR SEGMENT
xnear off off off off off rwla1 off off off off off off
+ on on rbla rblb fna fnb prena_n off footna off senseda sensedb vdd 0 near_segment

* READ OUTS
* The sense inverter of each port drives its keeper gate. The latch is held transparent.
xreada rbla on douta senseda vdd 0 read_out
xreadb rblb on doutb sensedb vdd 0 read_out
cdouta douta 0 10f
cdoutb doutb 0 10f

* STATES
* Register 1 holds the zero that is read, and every other cell holds a one.
.ic v(xnear.xcell0_q)={vdd} v(xnear.xcell0_qb)=0 v(xnear.xcell1_q)=0 v(xnear.xcell1_qb)={vdd}
.ic v(xnear.xcell2_q)={vdd} v(xnear.xcell2_qb)=0 v(xnear.xcell3_q)={vdd} v(xnear.xcell3_qb)=0

.control
set num_threads=1
save v(vdd) v(rbla) v(prena_n) v(rwla1)
tran 50p 521n 0 5n

let half = v(vdd)[0] / 2
let t_open = -1
let t_close = -1
meas tran t_open when v(prena_n)=half rise=1
meas tran t_close when v(rwla1)=half fall=1
if t_open < 0 or t_close < 0
  echo "error: the evaluate window was not found"
  quit 1
end
let rbla_low = -1
meas tran rbla_low min v(rbla) from=$&t_open to=$&t_close
if rbla_low < 0
  echo "error: the bitline minimum was not found"
  quit 1
end
let droop_mv = (v(vdd)[0] - rbla_low) * 1000
echo "droop_mv = $&droop_mv"
.endc
.end
