MBAK keeper current of each code, and the calibration search against a replica with extra leakers

.include $ROOT/spice/bitcell.sp
.include $ROOT/spice/keeper_bank.sp
.include $ROOT/spice/far_segment.sp
.include $ROOT/spice/sense_inverter.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/code_buffer.sp
.include $ROOT/spice/clock_gen.sp
.include $ROOT/spice/mbak_cal.sp

.model mbak_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mbak_cal.vvp"]

* SUPPLY
vdd vdd 0 {vdd}

* CIRCUIT SELECTION
* The deck holds two circuits. The operating points run on the keeper circuit, then alterparam and
* reset read the deck again with the stress case alone, so the transient carries no static circuit.
.param stress_case=0
.if (stress_case == 0)

* KEEPER CODE
vstep0 step0 0 0
vstep1 step1 0 0
vstep2 step2 0 0
xstep_buffer step0 step1 step2 0 step_kn0 step_kn1 step_kn2 step_pin0 step_pin1 step_pin2 step_done_pin vdd 0 code_buffer

* FAR SEGMENT
* Port A has its precharge, foot, split and read wordlines off and its far node held 100 mV below
* vdd. Port B precharges, and the near side of both splits is held at vdd.
* The write wordlines are on with wbl low, so every cell stores zero and the data device of each
* read stack is off. A nodeset is not enough here, because the operating point needs gmin stepping,
* which drops it and leaves the cells at their metastable point.
vhold_far fara 0 {vdd - 0.1}
xfar vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd vdd vdd fara farb ffa ffb vdd 0 0 0 0 0 step_kn0 step_kn1 step_kn2 vdd 0 far_segment

* REPLICA BANK
* ph_pre and replica_en high release the precharge, ph_eval low keeps the foot off.
vhold_replica replica_node 0 {vdd - 0.1}
xstep_replica 0 vdd vdd step_kn0 step_kn1 step_kn2 step_fail replica_node vdd 0 replica

.else

* CLOCK AND RESET
vclk clk_source 0 pwl(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0 3u 0
+ 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd} 4.5u {vdd} 4.5001u 0 5u 0 5.0001u {vdd} 5.5u {vdd}
+ 5.5001u 0 6u 0 6.0001u {vdd} 6.5u {vdd} 6.5001u 0 7u 0 7.0001u {vdd} 7.5u {vdd} 7.5001u 0 8u 0 8.0001u {vdd}
+ 8.5u {vdd} 8.5001u 0 9u 0 9.0001u {vdd} 9.5u {vdd} 9.5001u 0 10u 0 10.0001u {vdd} 10.5u {vdd} 10.5001u 0
+ 11u 0 11.0001u {vdd} 11.5u {vdd} 11.5001u 0 12u 0 12.0001u {vdd} 12.5u {vdd} 12.5001u 0 13u 0 13.0001u {vdd}
+ 13.5u {vdd} 13.5001u 0 14u 0 14.0001u {vdd} 14.5u {vdd} 14.5001u 0 15u 0 15.0001u {vdd} 15.5u {vdd}
+ 15.5001u 0 16u 0 16.0001u {vdd} 16.5u {vdd} 16.5001u 0 17u 0 17.0001u {vdd} 17.5u {vdd} 17.5001u 0 18u 0
+ 18.0001u {vdd} 18.5u {vdd} 18.5001u 0)
rclk clk_source clk 200
xclock clk ph_eval ph_pre ph_latch wpulse clk_in_n vdd 0 clock_gen

vrst rst_source 0 pwl(0 0 2.001u 0 2.0011u {vdd})
rrst rst_source rst_n 1k
xrst_load rst_n 0 cparasitic c=5f

* EXTRA LEAKERS
* Each replica below carries three PMOS devices of the keeper unit's size from its far node to ground,
* in their own well. Their gates sit 0.45 V below ground, about the trip margin, so that near the
* trip point they see the gate drive of a keeper unit and follow it across corners. With grounded
* gates they lose most of that drive at ss_cold, and the search would stop at code 0 there.
vleak_gate leak_gate 0 -0.45

* CALIBRATION SEARCH
xlogic ph_eval rst_n stress_fail code0 code1 code2 cal_done stress_en edge_toggle vdd 0 mbak_cal_logic
xbuffer code0 code1 code2 cal_done kn0 kn1 kn2 keeper_code0 keeper_code1 keeper_code2 cal_done_pin vdd 0 code_buffer
xstress_replica ph_eval ph_pre stress_en kn0 kn1 kn2 stress_fail stress_far vdd 0 replica
XMLEAK1 stress_far leak_gate 0 stress_far sg13_lv_pmos w=0.15u l=4u $ keeper unit size, tracks the unit
XMLEAK2 stress_far leak_gate 0 stress_far sg13_lv_pmos w=0.15u l=4u
XMLEAK3 stress_far leak_gate 0 stress_far sg13_lv_pmos w=0.15u l=4u

* SEARCH LOADS
* As in the calibration bench, the code lines carry the array's 32 far keeper banks.
XMLOAD0 vdd kn0 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XMLOAD1 vdd kn1 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XMLOAD2 vdd kn2 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
xkn0_wire kn0 0 cparasitic c=30f
xkn1_wire kn1 0 cparasitic c=30f
xkn2_wire kn2 0 cparasitic c=30f
xfail_wire stress_fail 0 cparasitic c=5f
xcode0_pin code0 0 cparasitic c=10f
xcode1_pin code1 0 cparasitic c=10f
xcode2_pin code2 0 cparasitic c=10f
xdone_pin cal_done 0 cparasitic c=10f

* EXHAUSTIVE SWEEP
* A second replica with the same leakers, enabled after one precharge and stepped through codes 0 to 7,
* one evaluate each from the 3 us edge.
vsweep_en sweep_en_source 0 pwl(0 0 2.001u 0 2.0011u {vdd})
rsweep_en sweep_en_source sweep_en 1k
vcode0 sweep_code0_source 0 pwl(0 0 4.001u 0 4.0011u {vdd} 5.001u {vdd} 5.0011u 0 6.001u 0 6.0011u {vdd}
+ 7.001u {vdd} 7.0011u 0 8.001u 0 8.0011u {vdd} 9.001u {vdd} 9.0011u 0 10.001u 0 10.0011u {vdd})
vcode1 sweep_code1_source 0 pwl(0 0 5.001u 0 5.0011u {vdd} 7.001u {vdd} 7.0011u 0 9.001u 0 9.0011u {vdd})
vcode2 sweep_code2_source 0 pwl(0 0 7.001u 0 7.0011u {vdd})
rcode0 sweep_code0_source sweep_code0 1k
rcode1 sweep_code1_source sweep_code1 1k
rcode2 sweep_code2_source sweep_code2 1k
xsweep_buffer sweep_code0 sweep_code1 sweep_code2 0 sweep_kn0 sweep_kn1 sweep_kn2 sweep_pin0 sweep_pin1 sweep_pin2 sweep_done_pin vdd 0 code_buffer
xsweep_replica ph_eval ph_pre sweep_en sweep_kn0 sweep_kn1 sweep_kn2 sweep_fail sweep_far vdd 0 replica
XMSLEAK1 sweep_far leak_gate 0 sweep_far sg13_lv_pmos w=0.15u l=4u $ as the search replica's leakers
XMSLEAK2 sweep_far leak_gate 0 sweep_far sg13_lv_pmos w=0.15u l=4u
XMSLEAK3 sweep_far leak_gate 0 sweep_far sg13_lv_pmos w=0.15u l=4u
XMSLOAD0 vdd sweep_kn0 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XMSLOAD1 vdd sweep_kn1 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XMSLOAD2 vdd sweep_kn2 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
xsweep_kn0_wire sweep_kn0 0 cparasitic c=30f
xsweep_kn1_wire sweep_kn1 0 cparasitic c=30f
xsweep_kn2_wire sweep_kn2 0 cparasitic c=30f
xsweep_fail_wire sweep_fail 0 cparasitic c=5f

.endif

* SOLVER
* trtol stays at 7 as in the macro deck. ngspice otherwise lowers it to 1 for the logic's bridges,
* which doubles the run time. Both settings give the same figures at tt and ss_cold.
* cshunt puts 0.02 fF from every node to ground. Without it the stress case
* stops with a timestep too small at fs_hot, 19 ns into the 7 us evaluate, while the stress
* replica's sense inverter switches, and at 0.01 fF the code_buffer polarity fault stops at ff_hot
* as the sweep code steps. The operating points do not see it.
.option trtol=7 xtrtol=7 cshunt=2e-17

.control
set num_threads=1

* KEEPER CURRENTS
* Each held node's source sinks the keeper current, less the small leakage of the node. The
* currents are kept in the constant plot, which every operating point can see. A failed operating
* point leaves its entry at -1.
let supply = @vdd[dc]
setplot const
let far_keeper = vector(8)*0 - 1
let replica_keeper = vector(8)*0 - 1
let keeper_failures = 0
let k = 0
while k < 8
  let bit0 = (k % 2)*supply
  let bit1 = (floor(k/2) % 2)*supply
  let bit2 = floor(k/4)*supply
  alter vstep0 dc = $&bit0
  alter vstep1 dc = $&bit1
  alter vstep2 dc = $&bit2
  op
  let cells_q = v(xfar.xcell4_q) + v(xfar.xcell5_q) + v(xfar.xcell6_q) + v(xfar.xcell7_q)
  let cells_q = cells_q + v(xfar.xcell8_q) + v(xfar.xcell9_q) + v(xfar.xcell10_q) + v(xfar.xcell11_q)
  let cells_q = cells_q + v(xfar.xcell12_q) + v(xfar.xcell13_q) + v(xfar.xcell14_q) + v(xfar.xcell15_q)
  if cells_q gt 0.1*supply
    echo "ERROR: a far segment cell left zero at code $&k"
  else
    let far_keeper[k] = i(vhold_far)
    let replica_keeper[k] = i(vhold_replica)
  end
  if far_keeper[k] le 0 or replica_keeper[k] le 0
    echo "ERROR: no keeper current at code $&k, or one that is not positive"
    let keeper_failures = keeper_failures + 1
  else
    let far_ua = far_keeper[k]*1e6
    let replica_ua = replica_keeper[k]*1e6
    echo "keeper_ua_$&k = $&far_ua"
    echo "replica_keeper_ua_$&k = $&replica_ua"
  end
  let k = k + 1
end

* STEPS AND ORDER
if keeper_failures = 0
  let order_errors = 0
  let step_error_pct = 0
  let k = 1
  while k < 8
    let far_error = abs(far_keeper[k]/((k + 1)*far_keeper[0]) - 1)*100
    let replica_error = abs(replica_keeper[k]/((k + 1)*replica_keeper[0]) - 1)*100
    if far_error gt step_error_pct
      let step_error_pct = far_error
    end
    if replica_error gt step_error_pct
      let step_error_pct = replica_error
    end
    if far_keeper[k] le far_keeper[k - 1]
      echo "keeper: far segment code $&k does not exceed the code below"
      let order_errors = order_errors + 1
    end
    if replica_keeper[k] le replica_keeper[k - 1]
      echo "keeper: replica code $&k does not exceed the code below"
      let order_errors = order_errors + 1
    end
    let k = k + 1
  end
  echo "keeper_step_error_pct = $&step_error_pct"
  echo "keeper_order_errors = $&order_errors"
end

* STRESS CASE
alterparam stress_case = 1
reset
save clk rst_n cal_done code0 code1 code2 sweep_fail vdd
tran 1n 18.2u 0 50n

let supply = v(vdd)[0]
let threshold = supply/2
let points = length(time)

* RESET RELEASE AND CAL_DONE
let search_failures = 0
let t_release = -1
let t_done = -1
meas tran t_release when v(rst_n)=$&threshold rise=1
meas tran t_done when v(cal_done)=$&threshold rise=1
if t_release < 0
  echo "ERROR: rst_n never rose, so no stress figure is printed"
  let search_failures = search_failures + 1
end
if t_done < 0
  echo "ERROR: cal_done never rose within 16 clocks of reset release, so no stress figure is printed"
  let search_failures = search_failures + 1
end
if search_failures = 0
  if t_done le t_release
    echo "ERROR: cal_done rose before reset release"
    let search_failures = search_failures + 1
  end
  if v(cal_done)[points-1] lt threshold
    echo "ERROR: cal_done fell again before the end of the run"
    let search_failures = search_failures + 1
  end
end

* CLOCKS TO CAL_DONE
* Clock rises from release to cal_done, inclusive.
if search_failures = 0
  let now = time[1,points-1]
  let clock_high = v(clk) gt threshold
  let clock_rises = (clock_high[1,points-1] gt clock_high[0,points-2]) and (now gt t_release) and (now le t_done)
  let stress_clocks = floor(mean(clock_rises)*length(clock_rises) + 0.5)
end

* CODE READBACK
let code_levels = vector(3)
let code_levels[0] = v(code0)[points-1]
let code_levels[1] = v(code1)[points-1]
let code_levels[2] = v(code2)[points-1]
let code_bits = code_levels gt threshold
let stress_code = code_bits[0] + 2*code_bits[1] + 4*code_bits[2]
if vecmax(abs(code_levels - supply*code_bits)) gt 0.1*supply
  echo "ERROR: a code output ends away from both rails"
  let search_failures = search_failures + 1
end

* SWEEP
* The flop holds the result of the evaluate at code k from its falling edge until the next one, so read it 50 ns before the next rise.
let sweep_failures = 0
let sweep_code = 8
let k = 0
while k < 8
  let t_sample = (4 + k)*1u - 50n
  let sweep_fail_level = -100
  meas tran sweep_fail_level find v(sweep_fail) at=$&t_sample
  if sweep_fail_level < -50
    echo "ERROR: the sweep's replica_fail was not read at code $&k"
    let sweep_failures = sweep_failures + 1
  else
    if sweep_fail_level lt threshold
      echo "sweep: code $&k holds the replica"
      if sweep_code = 8
        let sweep_code = k
      end
    else
      echo "sweep: code $&k fails"
    end
  end
  let k = k + 1
end

* STRESS FIGURES
if search_failures = 0
  echo "stress_code = $&stress_code"
  echo "stress_clocks = $&stress_clocks"
end
if sweep_failures = 0
  echo "stress_sweep_code = $&sweep_code"
end
if search_failures + sweep_failures = 0
  let code_error = abs(stress_code - sweep_code)
  echo "stress_code_error = $&code_error"
end
.endc

.end
