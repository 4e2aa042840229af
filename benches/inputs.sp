MBAK input capture: setup and hold of the address and enable latches
.include $ROOT/spice/clock_gen.sp
.include $ROOT/spice/input_latch.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/read_ctrl.sp

* Each input steps from o to n at toff and from n to r at tback, both taken
* from the rising clock edge at the source (midpoints of 100 ps ramps).
.param tedge=1.6n
.param toff=-1.5n tback=6n
.param o0=0 o1=0 o2=0 o3=0 oe=1
.param n0=0 n1=0 n2=0 n3=0 ne=1
.param r0=0 r1=0 r2=0 r3=0 re=1

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {tedge-50p} 100p 100p 4.9n 10n)
rclk clk_source clk 200

* INPUTS
va0 a0_source 0 pwl(0 {o0*vdd} {tedge+toff-50p} {o0*vdd} {tedge+toff+50p} {n0*vdd} {tedge+tback-50p} {n0*vdd} {tedge+tback+50p} {r0*vdd})
va1 a1_source 0 pwl(0 {o1*vdd} {tedge+toff-50p} {o1*vdd} {tedge+toff+50p} {n1*vdd} {tedge+tback-50p} {n1*vdd} {tedge+tback+50p} {r1*vdd})
va2 a2_source 0 pwl(0 {o2*vdd} {tedge+toff-50p} {o2*vdd} {tedge+toff+50p} {n2*vdd} {tedge+tback-50p} {n2*vdd} {tedge+tback+50p} {r2*vdd})
va3 a3_source 0 pwl(0 {o3*vdd} {tedge+toff-50p} {o3*vdd} {tedge+toff+50p} {n3*vdd} {tedge+tback-50p} {n3*vdd} {tedge+tback+50p} {r3*vdd})
ven en_source 0 pwl(0 {oe*vdd} {tedge+toff-50p} {oe*vdd} {tedge+toff+50p} {ne*vdd} {tedge+tback-50p} {ne*vdd} {tedge+tback+50p} {re*vdd})
vcal cal_source 0 {vdd}
ra0 a0_source a0 1k
ra1 a1_source a1 1k
ra2 a2_source a2 1k
ra3 a3_source a3 1k
ren en_source en 1k
rcal cal_source cal_done 1k

* CIRCUIT
xclock clk ph_eval ph_pre ph_latch wpulse clk_in_n vdd 0 clock_gen
xlatch0 a0 clk_in_n q0 vdd 0 input_latch
xlatch1 a1 clk_in_n q1 vdd 0 input_latch
xlatch2 a2 clk_in_n q2 vdd 0 input_latch
xlatch3 a3 clk_in_n q3 vdd 0 input_latch
xlatch_en en clk_in_n q_en vdd 0 input_latch
xcontrol ph_eval ph_pre ph_latch q_en far cal_done act pren_n pref_n footn footf split latch_clk vdd 0 read_ctrl
xdecoder q0 q1 q2 q3 act ph_eval wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 far vdd 0 decoder

* READ WORDLINE LOADS
* One gate of 16 read stacks' width, and the 16 fF of wire that the macro adds.
xload_wl0 0 wl0 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl1 0 wl1 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl2 0 wl2 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl3 0 wl3 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl4 0 wl4 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl5 0 wl5 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl6 0 wl6 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl7 0 wl7 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl8 0 wl8 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl9 0 wl9 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl10 0 wl10 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl11 0 wl11 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl12 0 wl12 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl13 0 wl13 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl14 0 wl14 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_wl15 0 wl15 0 0 sg13_lv_nmos w=4.8u l=0.13u
cwl0 wl0 0 16f
cwl1 wl1 0 16f
cwl2 wl2 0 16f
cwl3 wl3 0 16f
cwl4 wl4 0 16f
cwl5 wl5 0 16f
cwl6 wl6 0 16f
cwl7 wl7 0 16f
cwl8 wl8 0 16f
cwl9 wl9 0 16f
cwl10 wl10 0 16f
cwl11 wl11 0 16f
cwl12 wl12 0 16f
cwl13 wl13 0 16f
cwl14 wl14 0 16f
cwl15 wl15 0 16f

* COLUMN CONTROL LOADS
* Gates of the 16 columns' precharge, foot, split and output latch devices,
* each with 16 fF of wire.
xload_pren vdd pren_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u
xload_pref vdd pref_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u
xload_footn 0 footn 0 0 sg13_lv_nmos w=9.6u l=0.13u
xload_footf 0 footf 0 0 sg13_lv_nmos w=9.6u l=0.13u
xload_split 0 split 0 0 sg13_lv_nmos w=9.6u l=0.13u
xload_latch_n 0 latch_clk 0 0 sg13_lv_nmos w=4.8u l=0.13u
xload_latch_p vdd latch_clk vdd vdd sg13_lv_pmos w=4.8u l=0.13u
cpren pren_n 0 16f
cpref pref_n 0 16f
cfootn footn 0 16f
cfootf footf 0 16f
csplit split 0 16f
clatch latch_clk 0 16f
cfar far 0 10f

* CLOCK LOADS
* The second read decoder and read_ctrl, the write decoder, the replica and the
* 26 other input latches as gate widths, and an estimate of the clock wires.
xload_eval_n 0 ph_eval 0 0 sg13_lv_nmos w=13.6u l=0.13u
xload_eval_p vdd ph_eval vdd vdd sg13_lv_pmos w=11.8u l=0.13u
xload_pre_n 0 ph_pre 0 0 sg13_lv_nmos w=3.2u l=0.13u
xload_pre_p vdd ph_pre vdd vdd sg13_lv_pmos w=2.2u l=0.13u
xload_latch_clock_n 0 ph_latch 0 0 sg13_lv_nmos w=1u l=0.13u
xload_latch_clock_p vdd ph_latch vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xload_write_n 0 wpulse 0 0 sg13_lv_nmos w=9.6u l=0.13u
xload_write_p vdd wpulse vdd vdd sg13_lv_pmos w=9.6u l=0.13u
xload_in_n 0 clk_in_n 0 0 sg13_lv_nmos w=11.7u l=0.13u
xload_in_p vdd clk_in_n vdd vdd sg13_lv_pmos w=11.7u l=0.13u
ceval ph_eval 0 30f
cpre ph_pre 0 20f
cph_latch ph_latch 0 20f
cwrite wpulse 0 20f
cin clk_in_n 0 30f

.control
set num_threads=1
save clk a0 en q0 q1 q2 q3 q_en ph_eval wpulse clk_in_n pren_n pref_n latch_clk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd
* STATE
* Vectors made before the first transient live in the constant plot and so
* survive every later run.
foreach name runs errors vh vlow vhigh eval_ns wordline_ns latch_close_ns wpulse_ns wpulse_lead_ns release_lead_ns precharge_lag_ns
  let $name = 0
end
foreach name stage number setup selected expect0 expect3 x_enable mode steps passes halvings last_pass first_fail pass_arrival reference setup_ns hold_ns glitch_mv
  let $name = 0
end

* CAPTURE CASES
* Each case has the captured value x and the other value y. A setup case
* steps from y to x before the edge and a hold case from x to y after it.
* Cases: single bit 4 and 5, all bits 7 and 8 both ways, enable at address 9.
let case_setup = vector(8)
let case_x_address = vector(8)
let case_y_address = vector(8)
let case_x_enable = vector(8)
let case_y_enable = vector(8)
let case_x_address[0] = 5
let case_y_address[0] = 4
let case_x_address[1] = 8
let case_y_address[1] = 7
let case_x_address[2] = 7
let case_y_address[2] = 8
let case_x_address[3] = 9
let case_y_address[3] = 9
let case_y_enable[3] = 1
let case_x_address[4] = 5
let case_y_address[4] = 4
let case_x_address[5] = 8
let case_y_address[5] = 7
let case_x_address[6] = 7
let case_y_address[6] = 8
let case_x_address[7] = 9
let case_y_address[7] = 9
let case_x_enable[7] = 1
foreach number 0 1 2 4 5 6
  let case_x_enable[$number] = 1
  let case_y_enable[$number] = 1
end
foreach number 0 1 2 3
  let case_setup[$number] = 1
end
let case_time = vector(8)
let case_shift = vector(8)
let case_found = vector(8)
let case_peak = vector(8)
let check_pass = vector(8)

* NORMAL CYCLE
* Address 3 to 8 well before the edge, then back to 3 with the port disabled
* one nanosecond after it, as a controller launches its inputs.
alterparam o0=1
alterparam o1=1
alterparam n3=1
alterparam r0=1
alterparam r1=1
alterparam re=0
alterparam toff=-1n
alterparam tback=1n
reset
tran 5p 8.6n 0 20p
let runs = runs + 1
let vh = v(vdd)[0]/2
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
meas tran t_clk when v(clk)=$&vh rise=1
meas tran t_clk_fall when v(clk)=$&vh fall=1
meas tran t_eval when v(ph_eval)=$&vh rise=1
meas tran t_in_n when v(clk_in_n)=$&vh fall=1
meas tran t_wl when v(wl8)=$&vh rise=1
meas tran t_wl_start when v(wl8)=$&vlow rise=1
meas tran t_wl_end when v(wl8)=$&vlow fall=1
meas tran t_pren_off when v(pren_n)=$&vhigh rise=1
meas tran t_pref_off when v(pref_n)=$&vhigh rise=1
meas tran t_pren_on when v(pren_n)=$&vhigh fall=1
meas tran t_pref_on when v(pref_n)=$&vhigh fall=1
meas tran t_latch_end when v(latch_clk)=$&vlow fall=1
meas tran t_write_start when v(wpulse)=$&vh rise=1
meas tran t_write_end when v(wpulse)=$&vh fall=1
let t_check = t_clk_fall - 0.2e-9
meas tran normal_q0 find v(q0) at=$&t_check
meas tran normal_q3 find v(q3) at=$&t_check
let t_settled = t_wl + 0.2e-9
meas tran normal_low min v(wl8) from=$&t_settled to=$&t_check
let normal_peak = 0
foreach row 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
  meas tran peak max v(wl$row) from=0.2e-9 to=8.5e-9
  if peak gt normal_peak
    let normal_peak = peak
  end
end
if (normal_q0 gt vh) | (normal_q3 lt vh) | (normal_low lt vhigh) | (normal_peak gt vh)
  let errors = errors + 1
  echo "inputs: the normal cycle failed"
end
let eval_ns = (t_eval - t_clk)*1e9
let wordline_ns = (t_wl - t_clk)*1e9
let latch_close_ns = (t_in_n - t_clk)*1e9
let wpulse_ns = (t_write_end - t_write_start)*1e9
let wpulse_lead_ns = (t_clk_fall - t_write_end)*1e9
let release_lead_ns = (t_wl_start - max(t_pren_off, t_pref_off))*1e9
let precharge_lag_ns = (min(t_pren_on, t_pref_on) - max(t_wl_end, t_latch_end))*1e9

* SEARCH
* A coarse scan from the safe side finds the first failing offset, and a
* bisection narrows it. The check pass runs every case at the stated figure.
let stage = 0
while stage lt 2
  let number = 0
  while number lt 8
    let setup = case_setup[number]
    let x_address = case_x_address[number]
    let y_address = case_y_address[number]
    let x_enable = case_x_enable[number]
    let y_enable = case_y_enable[number]
    if setup
      let from_address = y_address
      let to_address = x_address
      let from_enable = y_enable
      let to_enable = x_enable
      let direction = 1
      let start = -1.0e-9
    else
      let from_address = x_address
      let to_address = y_address
      let from_enable = x_enable
      let to_enable = y_enable
      let direction = -1
      let start = 0.8e-9
    end
    foreach bit 0 1 2 3
      let old_bit = floor(from_address/2^$bit) - 2*floor(from_address/2^($bit+1))
      let new_bit = floor(to_address/2^$bit) - 2*floor(to_address/2^($bit+1))
      alterparam o$bit = $&old_bit
      alterparam n$bit = $&new_bit
    end
    alterparam oe = $&from_enable
    alterparam ne = $&to_enable
    if from_enable eq to_enable
      set pin = a0
    else
      set pin = en
    end
    if x_enable
      let selected = x_address
    else
      let selected = -1
    end
    let expect0 = floor(x_address/1) - 2*floor(x_address/2)
    let expect3 = floor(x_address/8) - 2*floor(x_address/16)

    let mode = stage
    let steps = 0
    let passes = 0
    let halvings = 0
    let last_pass = 0
    let first_fail = 0
    let pass_arrival = 0
    while (mode lt 2) & (steps lt 16)
      if stage eq 1
        if setup
          let offset = -setup_ns*1e-9 - case_shift[number]
        else
          let offset = hold_ns*1e-9 - case_shift[number]
        end
      else
        if mode eq 0
          let offset = start + direction*0.2e-9*steps
        else
          let offset = (last_pass + first_fail)/2
        end
      end
      alterparam toff = $&offset
      reset
      tran 5p 3.7n 0 20p
      let runs = runs + 1

      * judge one run
      meas tran t_clk when v(clk)=$&vh rise=1
      meas tran t_pin when v($pin)=$&vh cross=1
      let arrival = t_pin - t_clk
      let t_check = t_clk + 2e-9
      let worst = 0
      foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if $row ne selected
          meas tran peak max v(wl$row) from=0.2e-9 to=3.6e-9
          if peak gt worst
            let worst = peak
          end
        end
      end
      let pass = worst lt vh
      if selected ge 0
        if steps eq 0
          meas tran t_selected when v(wl$&selected)=$&vh rise=1
          let reference = t_selected - t_clk
        end
        let t_late = t_clk + 1.1*reference
        meas tran selected_low min v(wl$&selected) from=$&t_late to=$&t_check
        let pass = pass & (selected_low gt vh)
      end
      meas tran captured0 find v(q0) at=$&t_check
      meas tran captured3 find v(q3) at=$&t_check
      meas tran captured_enable find v(q_en) at=$&t_check
      let pass = pass & ((captured0 gt vh) eq expect0) & ((captured3 gt vh) eq expect3)
      let pass = pass & ((captured_enable gt vh) eq x_enable)

      * next offset
      if stage eq 1
        let check_pass[number] = pass
        let case_peak[number] = worst
        let mode = 2
      else
        if mode eq 0
          if pass
            let last_pass = offset
            let pass_arrival = arrival
            let passes = passes + 1
            if steps eq 7
              let mode = 3
            end
          else
            let first_fail = offset
            if passes eq 0
              let mode = 3
            else
              let mode = 1
            end
          end
        else
          if pass
            let last_pass = offset
            let pass_arrival = arrival
          else
            let first_fail = offset
          end
          let halvings = halvings + 1
          if halvings eq 5
            let mode = 2
          end
        end
      end
      let steps = steps + 1
    end

    if stage eq 0
      if mode eq 2
        let case_found[number] = 1
        let case_time[number] = pass_arrival
        let case_shift[number] = pass_arrival - last_pass
      else
        echo "inputs: case $&number has no bracketed boundary"
        let errors = errors + 1
      end
    end
    let number = number + 1
  end

  * stated figures
  if stage eq 0
    let setup_ns = 0
    let hold_ns = -10
    let number = 0
    while number lt 8
      if case_setup[number]
        let setup_ns = max(setup_ns, -case_time[number]*1e9)
      else
        let hold_ns = max(hold_ns, case_time[number]*1e9)
      end
      let number = number + 1
    end
  end
  let stage = stage + 1
end

* RESULTS
let glitch_mv = 0
let number = 0
while number lt 8
  if check_pass[number] eq 0
    echo "inputs: case $&number fails at the stated figure"
    let errors = errors + 1
  end
  if case_setup[number]
    let glitch_mv = max(glitch_mv, case_peak[number]*1e3)
  end
  let number = number + 1
end
if vecmin(case_found) eq 1
  echo "setup_ns = $&setup_ns"
  echo "hold_ns = $&hold_ns"
  echo "glitch_mv = $&glitch_mv"
end
echo "capture_errors = $&errors"
echo "eval_ns = $&eval_ns"
echo "wordline_ns = $&wordline_ns"
echo "latch_close_ns = $&latch_close_ns"
echo "wpulse_ns = $&wpulse_ns"
echo "wpulse_lead_ns = $&wpulse_lead_ns"
echo "release_lead_ns = $&release_lead_ns"
echo "precharge_lag_ns = $&precharge_lag_ns"
echo "transients = $&runs"
.endc
.end
