MBAK standby leakage by block, each block at its standby biases

.include $ROOT/spice/bitcell.sp
.include $ROOT/spice/near_segment.sp
.include $ROOT/spice/keeper_bank.sp
.include $ROOT/spice/sense_inverter.sp
.include $ROOT/spice/far_segment.sp
.include $ROOT/spice/read_out.sp
.include $ROOT/spice/write_driver.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/input_latch.sp
.include $ROOT/spice/clock_gen.sp
.include $ROOT/spice/read_ctrl.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/code_buffer.sp
.include $ROOT/spice/cal_header.sp

* STANDBY LEVELS
* Clock low, ports and writes disabled, inputs low, bitlines precharged, code 0 and cal_done high.
* The calibration logic is off, and its outputs and rail sit at 0 V behind the header.
vhigh high 0 {vdd}

* BLOCKS, EACH ON ITS OWN SUPPLY
vnear near_supply 0 {vdd}
xnear 0 0 0 0 0 0 0 0 0 0 0 0 0 high high high fna fnb 0 0 0 0 senseda sensedb near_supply 0 near_segment
xsense_a high 0 douta senseda high 0 read_out
xsense_b high 0 doutb sensedb high 0 read_out
vfar far_supply 0 {vdd}
xfar 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high fara farb ffa ffb 0 0 0 0 0 0 high high high far_supply 0 far_segment
vread_out read_out_supply 0 {vdd}
xread_out high 0 dout sensed read_out_supply 0 read_out
vlatch latch_supply 0 {vdd}
xlatch 0 high q latch_supply 0 input_latch
vclock clock_supply 0 {vdd}
xclock 0 ph_eval ph_pre ph_latch wpulse clk_in_n clock_supply 0 clock_gen
vdecoder decoder_supply 0 {vdd}
xdecoder 0 0 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 far decoder_supply 0 decoder
vcontrol control_supply 0 {vdd}
xcontrol 0 0 0 0 0 high act pren_n pref_n footn footf split latch_clk control_supply 0 read_ctrl
vwrite write_supply 0 {vdd}
xwrite 0 wbl wblb write_supply 0 write_driver
vreplica replica_supply 0 {vdd}
xreplica 0 0 0 high high high replica_fail replica_far replica_supply 0 replica
vbuffer buffer_supply 0 {vdd}
xbuffer 0 0 0 high kn0 kn1 kn2 code0 code1 code2 cal_done buffer_supply 0 code_buffer
vheader header_supply 0 {vdd}
xheader high 0 0 0 0 0 header_code0 header_code1 header_code2 header_done header_replica_en 0 header_supply 0 cal_header

* CELL STATES
* Even registers hold one and odd registers zero, as half of the random power-up states do. The
* operating point needs gmin stepping, which ignores a nodeset and leaves the symmetric cells at
* their metastable point, so the states are held as initial conditions of a short transient.
.ic v(xnear.xcell0_q)={vdd} v(xnear.xcell0_qb)=0
.ic v(xnear.xcell1_q)=0 v(xnear.xcell1_qb)={vdd}
.ic v(xnear.xcell2_q)={vdd} v(xnear.xcell2_qb)=0
.ic v(xnear.xcell3_q)=0 v(xnear.xcell3_qb)={vdd}
.ic v(xfar.xcell4.q)={vdd} v(xfar.xcell4.qb)=0
.ic v(xfar.xcell5.q)=0 v(xfar.xcell5.qb)={vdd}
.ic v(xfar.xcell6.q)={vdd} v(xfar.xcell6.qb)=0
.ic v(xfar.xcell7.q)=0 v(xfar.xcell7.qb)={vdd}
.ic v(xfar.xcell8.q)={vdd} v(xfar.xcell8.qb)=0
.ic v(xfar.xcell9.q)=0 v(xfar.xcell9.qb)={vdd}
.ic v(xfar.xcell10.q)={vdd} v(xfar.xcell10.qb)=0
.ic v(xfar.xcell11.q)=0 v(xfar.xcell11.qb)={vdd}
.ic v(xfar.xcell12.q)={vdd} v(xfar.xcell12.qb)=0
.ic v(xfar.xcell13.q)=0 v(xfar.xcell13.qb)={vdd}
.ic v(xfar.xcell14.q)={vdd} v(xfar.xcell14.qb)=0
.ic v(xfar.xcell15.q)=0 v(xfar.xcell15.qb)={vdd}

* HEADER STATE
* Calibrated, with done latched high and code 0 held. The header's off current into the logic counts here.
.ic v(header_done)={vdd} v(xheader.sleep_b)=0
.ic v(header_code0)=0 v(xheader.code0_b)={vdd}
.ic v(header_code1)=0 v(xheader.code1_b)={vdd}
.ic v(header_code2)=0 v(xheader.code2_b)={vdd}

.control
set num_threads=1
tran 10p 1n 0 10p
let last = length(time) - 1

* MACRO TOTALS BY INSTANCE COUNT, IN NANOAMPERES
let near_segments_na = -i(vnear)[last]*16e9
let far_segments_na = -i(vfar)[last]*16e9
let read_outs_na = -i(vread_out)[last]*32e9
let input_latches_na = -i(vlatch)[last]*31e9
let clock_gen_na = -i(vclock)[last]*1e9
let decoders_na = -i(vdecoder)[last]*3e9
let read_ctrls_na = -i(vcontrol)[last]*2e9
let write_drivers_na = -i(vwrite)[last]*16e9
let replica_na = -i(vreplica)[last]*1e9
let code_buffer_na = -i(vbuffer)[last]*1e9
let cal_header_na = -i(vheader)[last]*1e9
let done_held = v(header_done)[last] gt v(high)[last]/2
if done_held = 0
  echo "ERROR: the header's done latch did not hold, so cal_header_na and total_na are not printed"
end
let total_na = near_segments_na + far_segments_na + read_outs_na + input_latches_na + clock_gen_na + decoders_na + read_ctrls_na + write_drivers_na + replica_na + code_buffer_na + cal_header_na
echo "near_segments_na = $&near_segments_na"
echo "far_segments_na = $&far_segments_na"
echo "read_outs_na = $&read_outs_na"
echo "input_latches_na = $&input_latches_na"
echo "clock_gen_na = $&clock_gen_na"
echo "decoders_na = $&decoders_na"
echo "read_ctrls_na = $&read_ctrls_na"
echo "write_drivers_na = $&write_drivers_na"
echo "replica_na = $&replica_na"
echo "code_buffer_na = $&code_buffer_na"
if done_held = 1
  echo "cal_header_na = $&cal_header_na"
  echo "total_na = $&total_na"
end
.endc
.end
