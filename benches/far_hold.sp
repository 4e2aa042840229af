MBAK far node hold through a 500 ns evaluate at keeper code 0, drawn far segment alone

* CELLS
.include $ROOT/spice/bitcell.sp
.include $ROOT/spice/keeper_bank.sp
.include $ROOT/spice/far_segment.sp

vdd vdd 0 {vdd}

* CONTROLS
* Port A precharges until 20 ns, then reads register 9 (a far zero) for 500 ns. Edges are 100 ps
* through 1 kohm.
vpre pre_src 0 PWL(0 0 20n 0 20.1n {vdd})
vfar far_src 0 PWL(0 0 20.1n 0 20.2n {vdd})
vwl wl_src 0 PWL(0 0 20.3n 0 20.4n {vdd} 520.3n {vdd} 520.4n 0)
rprefa pre_src prefa_n 1k
rprena pre_src prena_n 1k
rfootfa far_src footfa 1k
rsplita far_src splita 1k
rrwla9 wl_src rwla9 1k

* Idle wordlines and port B's controls share one node that is held low, and the keeper code is 0.
voff off_src 0 0
roff off_src off 100
von on_src 0 {vdd}
ron on_src on 100

* THE FAR SEGMENT
xfar off off off off off off off off off off off off
+ off off off off off rwla9 off off off off off off
+ off off off off off off off off off off off off
+ on on rbla rblb fara farb ffa ffb prefa_n off footfa off splita off on on on vdd 0 far_segment

* The near side is its bitline wire (4 pitches of 0.8 fF) and a copy of its precharge device, released
* with the far one. Leaving out the near keeper deepens the droop, since one keeper unit supplies far
* more than the four near stacks leak.
crbla rbla 0 3.2f
crblb rblb 0 3.2f
xnear_pre_a rbla prena_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnear_pre_b rblb off vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* STATES
* Register 9 holds the zero that is read, and every other cell holds a one.
.ic v(xfar.xcell4.q)={vdd} v(xfar.xcell4.qb)=0 v(xfar.xcell5.q)={vdd} v(xfar.xcell5.qb)=0
.ic v(xfar.xcell6.q)={vdd} v(xfar.xcell6.qb)=0 v(xfar.xcell7.q)={vdd} v(xfar.xcell7.qb)=0
.ic v(xfar.xcell8.q)={vdd} v(xfar.xcell8.qb)=0 v(xfar.xcell9.q)=0 v(xfar.xcell9.qb)={vdd}
.ic v(xfar.xcell10.q)={vdd} v(xfar.xcell10.qb)=0 v(xfar.xcell11.q)={vdd} v(xfar.xcell11.qb)=0
.ic v(xfar.xcell12.q)={vdd} v(xfar.xcell12.qb)=0 v(xfar.xcell13.q)={vdd} v(xfar.xcell13.qb)=0
.ic v(xfar.xcell14.q)={vdd} v(xfar.xcell14.qb)=0 v(xfar.xcell15.q)={vdd} v(xfar.xcell15.qb)=0

.control
set num_threads=1
save v(vdd) v(fara) v(prefa_n) v(rwla9)
tran 50p 521n 0 5n

let half = v(vdd)[0] / 2
let t_open = -1
let t_close = -1
meas tran t_open when v(prefa_n)=half rise=1
meas tran t_close when v(rwla9)=half fall=1
if t_open < 0 or t_close < 0
  echo "error: the evaluate window was not found"
  quit 1
end
meas tran far_low min v(fara) from=$&t_open to=$&t_close
let droop_mv = (v(vdd)[0] - far_low) * 1000
echo "droop_mv = $&droop_mv"
.endc
.end
