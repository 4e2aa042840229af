MBAK calibration with the routed logic as kit cells: code search against the replica, and an exhaustive code sweep

.include $ROOT/spice/clock_gen.sp
.include $ROOT/spice/keeper_bank.sp
.include $ROOT/spice/sense_inverter.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/code_buffer.sp
.include $ROOT/spice/cal_header.sp
.include $ROOT/spice/mbak_cal_cells.sp


* SUPPLY
* The logic draws from the header through its own ammeter, for its share of the standby current.
vdd vdd 0 {vdd}
vlogic vdd_logic logic_vdd 0

* CLOCK AND RESET
* Two calibrations at 1 MHz. The clock stops low from 18.5 to 25 us, and the header has been off for
* most of that time when the second reset falls at 24 us.
vclk clk_source 0 pwl(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0
+ 3u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd} 4.5u {vdd} 4.5001u 0 5u 0 5.0001u {vdd}
+ 5.5u {vdd} 5.5001u 0 6u 0 6.0001u {vdd} 6.5u {vdd} 6.5001u 0 7u 0 7.0001u {vdd} 7.5u {vdd} 7.5001u 0 8u 0
+ 8.0001u {vdd} 8.5u {vdd} 8.5001u 0 9u 0 9.0001u {vdd} 9.5u {vdd} 9.5001u 0 10u 0 10.0001u {vdd} 10.5u {vdd}
+ 10.5001u 0 11u 0 11.0001u {vdd} 11.5u {vdd} 11.5001u 0 12u 0 12.0001u {vdd} 12.5u {vdd} 12.5001u 0 13u 0
+ 13.0001u {vdd} 13.5u {vdd} 13.5001u 0 14u 0 14.0001u {vdd} 14.5u {vdd} 14.5001u 0 15u 0 15.0001u {vdd}
+ 15.5u {vdd} 15.5001u 0 16u 0 16.0001u {vdd} 16.5u {vdd} 16.5001u 0 17u 0 17.0001u {vdd} 17.5u {vdd}
+ 17.5001u 0 18u 0 18.0001u {vdd} 18.5u {vdd} 18.5001u 0 25u 0 25.0001u {vdd} 25.5u {vdd} 25.5001u 0 26u 0
+ 26.0001u {vdd} 26.5u {vdd} 26.5001u 0 27u 0 27.0001u {vdd} 27.5u {vdd} 27.5001u 0 28u 0 28.0001u {vdd}
+ 28.5u {vdd} 28.5001u 0 29u 0 29.0001u {vdd} 29.5u {vdd} 29.5001u 0 30u 0 30.0001u {vdd} 30.5u {vdd}
+ 30.5001u 0 31u 0 31.0001u {vdd} 31.5u {vdd} 31.5001u 0 32u 0 32.0001u {vdd} 32.5u {vdd} 32.5001u 0 33u 0
+ 33.0001u {vdd} 33.5u {vdd} 33.5001u 0 34u 0 34.0001u {vdd} 34.5u {vdd} 34.5001u 0 35u 0 35.0001u {vdd}
+ 35.5u {vdd} 35.5001u 0 36u 0 36.0001u {vdd} 36.5u {vdd} 36.5001u 0 37u 0 37.0001u {vdd} 37.5u {vdd}
+ 37.5001u 0 38u 0 38.0001u {vdd} 38.5u {vdd} 38.5001u 0 39u 0 39.0001u {vdd} 39.5u {vdd} 39.5001u 0 40u 0
+ 40.0001u {vdd} 40.5u {vdd} 40.5001u 0 41u 0 41.0001u {vdd} 41.5u {vdd} 41.5001u 0)
rclk clk_source clk 200
xclock clk ph_eval ph_pre ph_latch wpulse clk_in_n vdd 0 clock_gen

vrst rst_source 0 pwl(0 0 2.001u 0 2.0011u {vdd} 24.001u {vdd} 24.0011u 0 25.001u 0 25.0011u {vdd})
rrst rst_source rst_n 1k
xrst_load rst_n 0 cparasitic c=5f   $ reset wire, the cells carry their own pin load

* CALIBRATION
xlogic ph_eval rst_n replica_fail logic_code0 logic_code1 logic_code2 logic_done logic_replica_en edge_toggle
+ logic_vdd 0 mbak_cal_logic
xheader rst_n logic_code0 logic_code1 logic_code2 logic_done logic_replica_en code0 code1 code2 done replica_en
+ vdd_logic vdd 0 cal_header
xbuffer code0 code1 code2 done kn0 kn1 kn2 keeper_code0 keeper_code1 keeper_code2 cal_done vdd 0 code_buffer
xreplica ph_eval ph_pre replica_en kn0 kn1 kn2 replica_fail replica_far vdd 0 replica

* LOADS
* The code also reaches the 32 far keeper banks of the array, as one gate-area equivalent switch and wire per line.
XMLOAD0 vdd kn0 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XMLOAD1 vdd kn1 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XMLOAD2 vdd kn2 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
xkn0_wire kn0 0 cparasitic c=30f
xkn1_wire kn1 0 cparasitic c=30f
xkn2_wire kn2 0 cparasitic c=30f
xfail_wire replica_fail 0 cparasitic c=5f   $ wire to the logic, the cells carry their own pin load
xcode0_pin code0 0 cparasitic c=10f
xcode1_pin code1 0 cparasitic c=10f
xcode2_pin code2 0 cparasitic c=10f
xdone_pin done 0 cparasitic c=10f

* EXHAUSTIVE SWEEP
* A second replica, enabled after one precharge and stepped through codes 0 to 7, one evaluate each from the 3 us edge.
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
XMSLOAD0 vdd sweep_kn0 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XMSLOAD1 vdd sweep_kn1 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XMSLOAD2 vdd sweep_kn2 vdd vdd sg13_lv_pmos w=9.6u l=0.13u
xsweep_kn0_wire sweep_kn0 0 cparasitic c=30f
xsweep_kn1_wire sweep_kn1 0 cparasitic c=30f
xsweep_kn2_wire sweep_kn2 0 cparasitic c=30f
xsweep_fail_wire sweep_fail 0 cparasitic c=5f

* TRIP POINT
* Same sizes as the replica's sense inverter, under a slow ramp from vdd to 0.
vtrip trip_source 0 pwl(0 {vdd} 1u {vdd} 17u 0)
rtrip trip_source trip_in 1k
XMTRIPP trip_out trip_in vdd vdd sg13_lv_pmos w=3.4u l=0.3u
XMTRIPN trip_out trip_in 0 0 sg13_lv_nmos w=0.15u l=1u
xtrip_load trip_out 0 cparasitic c=2f

.control
set num_threads=1
save clk rst_n ph_eval ph_pre logic_done done cal_done edge_toggle code0 code1 code2 replica_en replica_fail sweep_fail
save trip_in trip_out vdd vdd_logic i(vlogic)
* Every node starts from 0 V with the supply up, and reset holds the logic and the header's latches
* until the first release. The operating point of the logic behind its header fails at ss_cold, even
* after gmin and source stepping.
tran 1n 41.2u 0 50n uic

let supply = v(vdd)[0]
let threshold = supply/2
let points = length(time)
let now = time[1,points-1]
let clock_high = v(clk) gt threshold
let toggle_high = v(edge_toggle) gt threshold
let clock_rises = clock_high[1,points-1] gt clock_high[0,points-2]
let toggles = toggle_high[1,points-1] ne toggle_high[0,points-2]
let sleep_end = 24u

* meas can reject the stop time itself as out of interval, so the end of the run is read 1 ns early.
let run_end = time[points-1] - 1n

* BOTH CALIBRATIONS
* Clock rises from release to cal_done, inclusive. The logic's edge_toggle flips once for each edge
* it takes. An output that was high falls with the logic's rail once the header is off, so its
* flips count up to 100 ns after cal_done.
let search_failures = 0
let clocks = vector(2)
let edges = vector(2)
let codes = vector(2)
let rail_lows = vector(2)
let pass = 1
while pass le 2
  let slot = pass - 1
  if pass = 1
    let span_end = sleep_end
  else
    let span_end = run_end
  end
  let pass_failures = 0
  let t_release = -1
  let t_done = -1
  meas tran t_release when v(rst_n)=$&threshold rise=$&pass
  if t_release < 0
    echo "ERROR: rst_n never rose for calibration $&pass, so no calibration figure is printed"
    let pass_failures = pass_failures + 1
  else
    let done_at_release = -1
    meas tran done_at_release find v(cal_done) at=$&t_release
    if done_at_release ge threshold
      echo "ERROR: cal_done was still high at the release of calibration $&pass"
      let pass_failures = pass_failures + 1
    end
    meas tran t_done when v(cal_done)=$&threshold rise=1 td=$&t_release
    if t_done < 0 or t_done gt span_end
      echo "ERROR: cal_done never rose within 16 clocks of release $&pass, so no calibration figure is printed"
      let pass_failures = pass_failures + 1
    end
  end
  if pass_failures = 0
    let done_at_end = -1
    meas tran done_at_end find v(cal_done) at=$&span_end
    if done_at_end lt threshold
      if pass = 1
        echo "ERROR: cal_done fell again before the second reset"
      else
        echo "ERROR: cal_done fell again before the end of the run"
      end
      let pass_failures = pass_failures + 1
    end
  end

  * Clock and edge counts
  if pass_failures = 0
    let clock_span = clock_rises and (now gt t_release) and (now le t_done)
    let toggle_span = toggles and (now gt t_release) and (now le t_done + 100n)
    let pass_clocks = floor(mean(clock_span)*length(clock_span) + 0.5)
    let pass_edges = floor(mean(toggle_span)*length(toggle_span) + 0.5)
    let clocks[slot] = pass_clocks
    let edges[slot] = pass_edges - pass_clocks
    if pass_edges ne pass_clocks
      echo "calibration $&pass: the logic took $&pass_edges clock edges against $&pass_clocks clocks"
    end
  end

  * Lowest logic rail
  if pass_failures = 0
    let rail_low = -1
    meas tran rail_low min v(vdd_logic) from=$&t_release to=$&t_done
    if rail_low < 0
      echo "ERROR: vdd_logic was not read during calibration $&pass"
      let pass_failures = pass_failures + 1
    else
      let rail_lows[slot] = rail_low
    end
  end

  * Code readback
  * The first code is read at the end of the sleep, from the header's latches.
  let code_levels = vector(3)
  let code_level = -100
  meas tran code_level find v(code0) at=$&span_end
  let code_levels[0] = code_level
  let code_level = -100
  meas tran code_level find v(code1) at=$&span_end
  let code_levels[1] = code_level
  let code_level = -100
  meas tran code_level find v(code2) at=$&span_end
  let code_levels[2] = code_level
  let code_bits = code_levels gt threshold
  let codes[slot] = code_bits[0] + 2*code_bits[1] + 4*code_bits[2]
  if vecmin(code_levels) < -50
    echo "ERROR: a code output of calibration $&pass was not read"
    let pass_failures = pass_failures + 1
  else
    if vecmax(abs(code_levels - supply*code_bits)) gt 0.1*supply
      echo "ERROR: a code output of calibration $&pass ends away from both rails"
      let pass_failures = pass_failures + 1
    end
  end

  let search_failures = search_failures + pass_failures
  let pass = pass + 1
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

* TRIP MARGIN
let switch_point = -1
meas tran switch_point find v(trip_in) when v(trip_out)=v(trip_in)
if switch_point < 0
  echo "ERROR: the sense inverter copy never switched, so trip_margin_mv is not printed"
else
  let trip_margin_mv = (supply - switch_point)*1000
  echo "trip_margin_mv = $&trip_margin_mv"
end

* LOGIC LEAKAGE
* The clock has been low since 18.5 us and the header off since the first calibration, as in standby.
* The current through the off header is a few picoamperes at ss_cold, near the solver's current
* tolerance, so only a reading below the sentinel counts as missing.
let logic_idd = -1000
meas tran logic_idd avg i(vlogic) from=23.7u to=23.95u
if logic_idd < -500
  echo "ERROR: the logic's supply current was not measured"
  let search_failures = search_failures + 1
else
  let logic_idd_na = logic_idd*1e9
  echo "logic_idd_na = $&logic_idd_na"
end
let rail_asleep = -1
meas tran rail_asleep find v(vdd_logic) at=$&sleep_end
if rail_asleep < -0.5
  echo "ERROR: vdd_logic was not read at the end of the sleep"
  let search_failures = search_failures + 1
else
  let vdd_logic_sleep_mv = rail_asleep*1000
  echo "vdd_logic_sleep_mv = $&vdd_logic_sleep_mv"
end

* FIGURES
* Each figure is the worse of the two calibrations.
if search_failures = 0
  let first_code = codes[0]
  let second_code = codes[1]
  let cal_clocks = vecmax(clocks)
  let edge_errors = edges[0]
  if abs(edges[1]) gt abs(edges[0])
    let edge_errors = edges[1]
  end
  let cal_code = first_code
  if sweep_failures = 0
    if abs(second_code - sweep_code) gt abs(first_code - sweep_code)
      let cal_code = second_code
    end
  end
  if first_code ne second_code
    echo "calibration: the first calibration gave code $&first_code and the second code $&second_code"
  end
  let vdd_logic_min_mv = vecmin(rail_lows)*1000
  echo "cal_clocks = $&cal_clocks"
  echo "cal_code = $&cal_code"
  echo "edge_errors = $&edge_errors"
  echo "vdd_logic_min_mv = $&vdd_logic_min_mv"
end
if sweep_failures = 0
  echo "sweep_code = $&sweep_code"
end
if search_failures + sweep_failures = 0
  let code_error = vecmax(abs(codes - sweep_code))
  echo "code_error = $&code_error"
end
.endc

.end
