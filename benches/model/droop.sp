MBAK model: keeper current of each code, stack leakage, node capacitances and trip point

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* CODE
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
xbuffer code0 code1 code2 vdd kn0 kn1 kn2 keeper_code0 keeper_code1 keeper_code2 cal_done vdd 0 code_buffer
cl_keeper_code0 keeper_code0 0 10f
cl_keeper_code1 keeper_code1 0 10f
cl_keeper_code2 keeper_code2 0 10f
cl_cal_done cal_done 0 10f

* FAR SEGMENT
* Port A's far node is held by vfar. Its precharge, foot and split are off and every wordline is low.
vfar fara 0 dc {vdd - 0.1} ac 1
xfar 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 rbl_near_a rbl_near_b fara farb ffa ffb vdd 0 0 0 0 0 kn0 kn1 kn2 vdd 0 far_segment
vnear_a rbl_near_a 0 {vdd}
vnear_b rbl_near_b 0 {vdd}

* REPLICA
* The replica's far node is held by vreplica, with the evaluate on so that its 36 stacks leak into the
* foot. Everything else that leaks off the node is counted with them.
vreplica replica_node 0 dc {vdd} ac 1
xreplica vdd 0 vdd kn0 kn1 kn2 replica_fail replica_node vdd 0 replica
cl_replica_fail replica_fail 0 5f

* SENSE INVERTER
vsense sense_in 0 {vdd}
xsense sense_in sense_out vdd 0 sense_inverter

* CALIBRATION LOGIC
* The routed cells behind the header calibrate against a replica that holds, then idle with the
* clock stopped low, as in standby. vlogic_meter reads what the logic draws through the header, whose
* own devices are counted with the periphery of the model decks.
* vlogic is 0 V in the operating points below, which do not converge at ss_cold with the logic behind
* the header. It steps up in 1 ns early in the transient, while rst is low, since a 100 ns ramp stalls
* the solver on the header's sleep latch at a quarter of vdd.
vlogic logic_supply 0 dc 0 pwl(0 0 0.2u 0 0.201u {vdd})
xheader logic_rst logic_code0 logic_code1 logic_code2 logic_done logic_replica_en
+ header_code0 header_code1 header_code2 header_done header_replica_en vdd_logic logic_supply 0 cal_header
vlogic_meter vdd_logic logic_vdd 0
cl_header_code0 header_code0 0 5f
cl_header_code1 header_code1 0 5f
cl_header_code2 header_code2 0 5f
cl_header_done header_done 0 5f
cl_header_replica_en header_replica_en 0 5f
vlogic_clk logic_clk 0 pwl(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0 3u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd} 4.5u {vdd} 4.5001u 0 5u 0 5.0001u {vdd} 5.5u {vdd} 5.5001u 0 6u 0 6.0001u {vdd} 6.5u {vdd} 6.5001u 0)
vlogic_rst logic_rst 0 pwl(0 0 1.2u 0 1.2001u {vdd})
xlogic logic_clk logic_rst 0 logic_code0 logic_code1 logic_code2 logic_done logic_replica_en logic_edge
+ logic_vdd 0 mbak_cal_cells
cl_logic_code0 logic_code0 0 5f
cl_logic_code1 logic_code1 0 5f
cl_logic_code2 logic_code2 0 5f
cl_logic_done logic_done 0 5f
cl_logic_replica_en logic_replica_en 0 5f
cl_logic_edge logic_edge 0 5f

.control
set num_threads=1
let supply = @VDD@
let failures = 0

* KEEPER CURRENT AT 100 MV OF DROOP
let k = 0
while k < 8
  let bit0 = (k % 2) * supply
  let bit1 = (floor(k / 2) % 2) * supply
  let bit2 = floor(k / 4) * supply
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  op
  let keeper_na = i(vfar) * 1e9
  let stack_na = -i(vreplica) * 1e9 / 36
  echo "keeper_na_$&k = $&keeper_na"
  if k = 0
    echo "stack_na = $&stack_na"
  end
  destroy all
  let k = k + 1
end

* NODE CAPACITANCE AT THE CALIBRATED CODE 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vfar dc = $&supply
ac lin 1 10meg 10meg
let c_far_ff = abs(imag(i(vfar))) / (2 * pi * 10e6) * 1e15
let c_replica_ff = abs(imag(i(vreplica))) / (2 * pi * 10e6) * 1e15
echo "c_far_ff = $&c_far_ff"
echo "c_replica_ff = $&c_replica_ff"

* TRIP POINT
dc vsense 0 $&supply 0.0005
let crossing = -1
meas dc crossing find v(sense_in) when v(sense_out)=v(sense_in)
if crossing < 0
  echo "error: the sense inverter never switched"
  quit 1
end
let trip_margin_mv = (supply - crossing) * 1000
echo "trip_margin_mv = $&trip_margin_mv"

* LOGIC STANDBY
* The rail behind the header takes up to 150 us to fall at tt. Until then the header's drain
* discharges through the meter too, which reads 40 to 50% high at tt and fs_hot 3 us after done.
* The current is read from 160 to 170 us and must agree within 2% with the 10 us before it.
save i(vlogic_meter) v(vdd_logic) v(header_done)
tran 1n 170u 0 50n
let done_us = -1
let logic_current = -1
let earlier_current = -1
let rail_start = -1
let rail_stop = -1
meas tran done_us when v(header_done)=$&supply/2 rise=1
meas tran logic_current avg i(vlogic_meter) from=160u to=170u
meas tran earlier_current avg i(vlogic_meter) from=150u to=160u
meas tran rail_start find v(vdd_logic) at=160u
meas tran rail_stop find v(vdd_logic) at=170u
if done_us < 0 or v(header_done)[length(time) - 1] < supply / 2
  echo "error: the header's done never rose, so the routed logic did not finish calibration"
  quit 1
end
if logic_current <= 0 or earlier_current <= 0
  echo "error: the switched-off logic drew no current through the header"
  quit 1
end
let logic_settling_pct = (earlier_current - logic_current) / logic_current * 100
if abs(logic_settling_pct) > 2
  echo "error: the logic's current through the header still moves by $&logic_settling_pct% in 10 us"
  quit 1
end
let done_us = done_us * 1e6
let logic_rail_mv = rail_start * 1000
let logic_rail_drift_mv = (rail_start - rail_stop) * 1000
let logic_ua = logic_current * 1e6
echo "done_us = $&done_us"
echo "logic_rail_mv = $&logic_rail_mv"
echo "logic_rail_drift_mv = $&logic_rail_drift_mv"
echo "logic_settling_pct = $&logic_settling_pct"
echo "logic_ua = $&logic_ua"
.endc
.end
