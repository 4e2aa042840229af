MBAK read output delay, read bitline falling to the output pin, drawn read_out alone

* CELLS
.include $ROOT/spice/sense_inverter.sp
.include $ROOT/spice/read_out.sp

vdd vdd 0 {vdd}

* STIMULUS
* The bitline rests precharged and falls in 0.3 ns at 1 ns, with the output latch open throughout.
vrbl rbl 0 PWL(0 {vdd} 1n {vdd} 1.3n 0)
vlatch latch_clk 0 {vdd}

* THE READ OUTPUT
xread rbl latch_clk dout sensed vdd 0 read_out

* LOADS
* The pin's 10 fF, and on sensed the gate of the near segment's keeper unit, as in the column.
cdout dout 0 10f
xkeeper rbl sensed vdd vdd sg13_lv_pmos w=0.15u l=4u

.control
set num_threads=1
save v(vdd) v(rbl) v(sensed) v(dout)
tran 1p 4n 0 20p

let half = v(vdd)[0] / 2
let t_rbl = -1
let t_dout = -1
meas tran t_rbl when v(rbl)=half fall=1
meas tran t_dout when v(dout)=half rise=1
if t_rbl < 0 or t_dout < 0
  echo "error: a crossing of vdd/2 was not found"
  quit 1
end
let delay_ns = (t_dout - t_rbl) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
