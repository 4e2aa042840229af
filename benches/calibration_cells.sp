MBAK calibration with the routed logic as kit cells: code search against the replica, and an exhaustive code sweep

.include $ROOT/spice/clock_gen.sp
.include $ROOT/spice/keeper_bank.sp
.include $ROOT/spice/sense_inverter.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/code_buffer.sp
.include $ROOT/spice/mbak_cal_cells.sp


* SUPPLY
* The logic draws through its own ammeter, for its share of the standby current.
vdd vdd 0 {vdd}
vlogic vdd vdd_logic 0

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
xrst_load rst_n 0 cparasitic c=5f   $ reset wire, the cells carry their own pin load

* CALIBRATION
xlogic ph_eval rst_n replica_fail code0 code1 code2 cal_done replica_en edge_toggle vdd_logic 0 mbak_cal_logic
xbuffer code0 code1 code2 cal_done kn0 kn1 kn2 keeper_code0 keeper_code1 keeper_code2 cal_done_pin vdd 0 code_buffer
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
xdone_pin cal_done 0 cparasitic c=10f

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
save clk rst_n ph_eval ph_pre cal_done edge_toggle code0 code1 code2 replica_en replica_fail sweep_fail trip_in trip_out vdd i(vlogic)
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
  echo "ERROR: rst_n never rose, so no calibration figure is printed"
  let search_failures = search_failures + 1
end
if t_done < 0
  echo "ERROR: cal_done never rose within 16 clocks of reset release, so no calibration figure is printed"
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

* CLOCK AND EDGE COUNTS
* Clock rises from release to cal_done, inclusive. The logic's edge_toggle flips once for each edge it takes.
if search_failures = 0
  let now = time[1,points-1]
  let clock_high = v(clk) gt threshold
  let toggle_high = v(edge_toggle) gt threshold
  let clock_rises = (clock_high[1,points-1] gt clock_high[0,points-2]) and (now gt t_release) and (now le t_done)
  let toggles = (toggle_high[1,points-1] ne toggle_high[0,points-2]) and (now gt t_release)
  let cal_clocks = floor(mean(clock_rises)*length(clock_rises) + 0.5)
  let logic_edges = floor(mean(toggles)*length(toggles) + 0.5)
  let edge_errors = logic_edges - cal_clocks
end

* CODE READBACK
let code_levels = vector(3)
let code_levels[0] = v(code0)[points-1]
let code_levels[1] = v(code1)[points-1]
let code_levels[2] = v(code2)[points-1]
let code_bits = code_levels gt threshold
let cal_code = code_bits[0] + 2*code_bits[1] + 4*code_bits[2]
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
* The clock has been low since 17.5 us and calibration ended long before, as in standby.
let logic_idd = -1
meas tran logic_idd avg i(vlogic) from=17.7u to=17.95u
if logic_idd < 0
  echo "ERROR: the logic's supply current was not measured"
  let search_failures = search_failures + 1
else
  let logic_idd_na = logic_idd*1e9
  echo "logic_idd_na = $&logic_idd_na"
end

* FIGURES
if search_failures = 0
  echo "cal_clocks = $&cal_clocks"
  echo "cal_code = $&cal_code"
  echo "edge_errors = $&edge_errors"
  if edge_errors ne 0
    echo "calibration: the logic took $&logic_edges clock edges against $&cal_clocks clocks"
  end
end
if sweep_failures = 0
  echo "sweep_code = $&sweep_code"
end
if search_failures + sweep_failures = 0
  let code_error = abs(cal_code - sweep_code)
  echo "code_error = $&code_error"
end
.endc

.end
