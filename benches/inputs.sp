MBAK input capture: setup and hold of the read and write port latches and decoders
.include $ROOT/spice/clock_gen.sp
.include $ROOT/spice/input_latch.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/read_ctrl.sp
.include $ROOT/spice/wires.sp

* SUPPLY AND CLOCK
* 100 MHz. The control section places the first rising edge before each run.
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1.45n 100p 100p 4.9n 10n)
rclk clk_source clk 200

* INPUTS
* Each input drives its pin through 1 kohm with 100 ps edges, and the control
* section sets its steps before each run.
vra0 ra0_source 0 pwl(0 0 1n 0)
vra1 ra1_source 0 pwl(0 0 1n 0)
vra2 ra2_source 0 pwl(0 0 1n 0)
vra3 ra3_source 0 pwl(0 0 1n 0)
vra_en ra_en_source 0 pwl(0 0 1n 0)
vwa0 wa0_source 0 pwl(0 0 1n 0)
vwa1 wa1_source 0 pwl(0 0 1n 0)
vwa2 wa2_source 0 pwl(0 0 1n 0)
vwa3 wa3_source 0 pwl(0 0 1n 0)
vwa_en wa_en_source 0 pwl(0 0 1n 0)
vcal cal_source 0 {vdd}
rra0 ra0_source ra0 1k
rra1 ra1_source ra1 1k
rra2 ra2_source ra2 1k
rra3 ra3_source ra3 1k
rra_en ra_en_source ra_en 1k
rwa0 wa0_source wa0 1k
rwa1 wa1_source wa1 1k
rwa2 wa2_source wa2 1k
rwa3 wa3_source wa3 1k
rwa_en wa_en_source wa_en 1k
rcal cal_source cal_done 1k

* CLOCK AND LATCHES
xclock clk ph_eval ph_pre ph_latch wpulse clk_in_n vdd 0 clock_gen
xlatch_ra0 ra0 clk_in_n rq0 vdd 0 input_latch
xlatch_ra1 ra1 clk_in_n rq1 vdd 0 input_latch
xlatch_ra2 ra2 clk_in_n rq2 vdd 0 input_latch
xlatch_ra3 ra3 clk_in_n rq3 vdd 0 input_latch
xlatch_ra_en ra_en clk_in_n rq_en vdd 0 input_latch
xlatch_wa0 wa0 clk_in_n wq0 vdd 0 input_latch
xlatch_wa1 wa1 clk_in_n wq1 vdd 0 input_latch
xlatch_wa2 wa2 clk_in_n wq2 vdd 0 input_latch
xlatch_wa3 wa3 clk_in_n wq3 vdd 0 input_latch
xlatch_wa_en wa_en clk_in_n wq_en vdd 0 input_latch

* READ PORT
xcontrol ph_eval ph_pre ph_latch rq_en far cal_done act pren_n pref_n footn footf split latch_clk vdd 0 read_ctrl
xread rq0 rq1 rq2 rq3 act ph_eval rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14
+ rwl15 far vdd 0 decoder

* WRITE PORT
xwrite wq0 wq1 wq2 wq3 wq_en wpulse wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 far_write vdd 0 decoder

* READ WORDLINE LOADS
* One gate of 16 read stacks' width, and 16 columns of read wordline wire (spice/wires.sp).
xload_rwl0 0 rwl0 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl1 0 rwl1 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl2 0 rwl2 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl3 0 rwl3 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl4 0 rwl4 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl5 0 rwl5 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl6 0 rwl6 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl7 0 rwl7 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl8 0 rwl8 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl9 0 rwl9 0 0 sg13_lv_nmos w=4.8u l=0.13u   $ 16 read stacks of 0.3 um
xload_rwl10 0 rwl10 0 0 sg13_lv_nmos w=4.8u l=0.13u $ 16 read stacks of 0.3 um
xload_rwl11 0 rwl11 0 0 sg13_lv_nmos w=4.8u l=0.13u $ 16 read stacks of 0.3 um
xload_rwl12 0 rwl12 0 0 sg13_lv_nmos w=4.8u l=0.13u $ 16 read stacks of 0.3 um
xload_rwl13 0 rwl13 0 0 sg13_lv_nmos w=4.8u l=0.13u $ 16 read stacks of 0.3 um
xload_rwl14 0 rwl14 0 0 sg13_lv_nmos w=4.8u l=0.13u $ 16 read stacks of 0.3 um
xload_rwl15 0 rwl15 0 0 sg13_lv_nmos w=4.8u l=0.13u $ 16 read stacks of 0.3 um
crwl0 rwl0 0 {16*wire_rwla}
crwl1 rwl1 0 {16*wire_rwla}
crwl2 rwl2 0 {16*wire_rwla}
crwl3 rwl3 0 {16*wire_rwla}
crwl4 rwl4 0 {16*wire_rwla}
crwl5 rwl5 0 {16*wire_rwla}
crwl6 rwl6 0 {16*wire_rwla}
crwl7 rwl7 0 {16*wire_rwla}
crwl8 rwl8 0 {16*wire_rwla}
crwl9 rwl9 0 {16*wire_rwla}
crwl10 rwl10 0 {16*wire_rwla}
crwl11 rwl11 0 {16*wire_rwla}
crwl12 rwl12 0 {16*wire_rwla}
crwl13 rwl13 0 {16*wire_rwla}
crwl14 rwl14 0 {16*wire_rwla}
crwl15 rwl15 0 {16*wire_rwla}

* WRITE WORDLINE LOADS
* The 64 access gates of a register (two stacked on each side of a cell), and 16 columns of write
* wordline wire (spice/wires.sp).
xload_wwl0 0 wwl0 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl1 0 wwl1 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl2 0 wwl2 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl3 0 wwl3 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl4 0 wwl4 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl5 0 wwl5 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl6 0 wwl6 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl7 0 wwl7 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl8 0 wwl8 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl9 0 wwl9 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl10 0 wwl10 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl11 0 wwl11 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl12 0 wwl12 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl13 0 wwl13 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl14 0 wwl14 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
xload_wwl15 0 wwl15 0 0 sg13_lv_nmos w=19.2u l=0.13u $ 64 access gates of 0.3 um
cwwl0 wwl0 0 {16*wire_wwl}
cwwl1 wwl1 0 {16*wire_wwl}
cwwl2 wwl2 0 {16*wire_wwl}
cwwl3 wwl3 0 {16*wire_wwl}
cwwl4 wwl4 0 {16*wire_wwl}
cwwl5 wwl5 0 {16*wire_wwl}
cwwl6 wwl6 0 {16*wire_wwl}
cwwl7 wwl7 0 {16*wire_wwl}
cwwl8 wwl8 0 {16*wire_wwl}
cwwl9 wwl9 0 {16*wire_wwl}
cwwl10 wwl10 0 {16*wire_wwl}
cwwl11 wwl11 0 {16*wire_wwl}
cwwl12 wwl12 0 {16*wire_wwl}
cwwl13 wwl13 0 {16*wire_wwl}
cwwl14 wwl14 0 {16*wire_wwl}
cwwl15 wwl15 0 {16*wire_wwl}

* COLUMN CONTROL LOADS
* Gates of the 16 columns' precharge, foot, split and output latch devices,
* each with 16 columns of its wire (spice/wires.sp).
xload_pren vdd pren_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u        $ 16 precharge gates of 0.3 um
xload_pref vdd pref_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u        $ 16 precharge gates of 0.3 um
xload_footn 0 footn 0 0 sg13_lv_nmos w=9.6u l=0.13u              $ 16 foot gates of 0.6 um
xload_footf 0 footf 0 0 sg13_lv_nmos w=19.2u l=0.13u             $ 16 foot gates of 1.2 um
xload_split 0 split 0 0 sg13_lv_nmos w=19.2u l=0.13u             $ 16 split gates of 1.2 um
xload_latch_n 0 latch_clk 0 0 sg13_lv_nmos w=7.2u l=0.13u        $ 16 output latches of 0.45 um
xload_latch_p vdd latch_clk vdd vdd sg13_lv_pmos w=7.2u l=0.13u  $ 16 output latches of 0.45 um
cpren pren_n 0 {16*wire_pren}
cpref pref_n 0 {16*wire_pref}
cfootn footn 0 {16*wire_footn}
cfootf footf 0 {16*wire_footf}
csplit split 0 {16*wire_split}
clatch latch_clk 0 {16*wire_latch}
cfar far 0 10f

* CLOCK LOADS
* Port B's read_ctrl idles with its enable low. The second read decoder, the
* replica and the 21 other input latches stand as gate widths, beside an
* estimate of the clock wires.
xcontrol_b ph_eval ph_pre ph_latch 0 0 cal_done act_b pren_b_n pref_b_n footn_b footf_b split_b latch_clk_b vdd 0
+ read_ctrl
xload_eval_n 0 ph_eval 0 0 sg13_lv_nmos w=10.05u l=0.13u                  $ decoder 9.6 and replica 0.45 um
xload_eval_p vdd ph_eval vdd vdd sg13_lv_pmos w=10.2u l=0.13u              $ decoder 9.6 and replica 0.6 um
xload_pre_n 0 ph_pre 0 0 sg13_lv_nmos w=0.3u l=0.13u                      $ the replica
xload_pre_p vdd ph_pre vdd vdd sg13_lv_pmos w=0.3u l=0.13u                $ the replica
xload_in_n 0 clk_in_n 0 0 sg13_lv_nmos w=9.45u l=0.13u                    $ 21 latches of 0.45 um
xload_in_p vdd clk_in_n vdd vdd sg13_lv_pmos w=9.45u l=0.13u              $ 21 latches of 0.45 um
ceval ph_eval 0 30f
cpre ph_pre 0 20f
cph_latch ph_latch 0 20f
cwrite wpulse 0 20f
cin clk_in_n 0 30f

* The operating point skips the plain Newton attempt, which never converges on
* this circuit, and goes straight to gmin stepping in coarser steps than the
* default, which saves a fifth of its iterations.
.option noopiter gminfactor=5


.control
set num_threads=1
save clk ra0 ra_en wa0 wa_en rq0 rq1 rq2 rq3 rq_en wq0 wq1 wq2 wq3 wq_en act
save ph_eval wpulse clk_in_n pren_n pref_n latch_clk
save rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
save wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15

* STATE
* Vectors made before the first transient live in the constant plot and so
* survive every later run.
foreach name runs errors supply vhalf vquarter vlow vhigh normal_worst
  let $name = 0
end
foreach name eval_ns wordline_ns write_wordline_ns latch_close_ns wpulse_ns wpulse_lead_ns release_lead_ns precharge_lag_ns
  let $name = 0
end
foreach name stage searches search number setup attempt attempts x_code y_code port_index code_from code_to code_back
  let $name = 0
end
foreach name bit level_from level_to level_back t_edge t_stop t_a t_b t_c t_d t_check selected worst pass slot
  let $name = 0
end
foreach name setup_ns hold_ns glitch_mv value figure peak from_address to_address
  let $name = 0
end
let supply = @vdd[dc]
let vhalf = supply/2
let vquarter = supply/4
let vlow = 0.1*supply
let vhigh = 0.9*supply

* CASES
* Each case holds the captured value x and the other value y as the address
* plus 16 for the enable. Its setup search steps from y to x before the edge
* and its hold search from x to y after it, on both ports at once.
let case_x = vector(5)
let case_y = vector(5)
let case_x[0] = 24
let case_y[0] = 23
let case_x[1] = 23
let case_y[1] = 24
let case_x[2] = 31
let case_y[2] = 16
let case_x[3] = 9
let case_y[3] = 25
let case_x[4] = 25
let case_y[4] = 9

* per port, read then write
let port_offset = vector(2)
let port_return = vector(2)
let port_from = vector(2)
let port_to = vector(2)
let port_back = vector(2)
let port_selected = vector(2)
let port_pass = vector(2)
let port_peak = vector(2)
let port_arrival = vector(2)
let last_pass = vector(2)
let first_fail = vector(2)
let passes = vector(2)

* per search and port, slot 2*search + port
let result_arrival = vector(20)
let result_shift = vector(20)
let result_passes = vector(20)
let check_pass = vector(20)
let check_peak = vector(20)

* setup, hold
let check_needed = vector(2)
let check_needed[0] = 1
let check_needed[1] = 1

* RUNS
* Stage 0 is a normal cycle. Stage 1 bisects each case to 25 ps, setup in
* five steps inside 0.8 ns and hold in three inside 0.2 ns, and takes the safe
* end of each bracket to pass. The hold bracket ends just past the 0.1 ns
* limit, so a longer hold shows as a failure. Stages 2 to 4 run every case at
* the stated figures, the hold cases through the falling edge, where the
* latches open again.
* A case that sets a figure sits on a cliff where a few picoseconds of
* numerical noise turn a pass into a fail, so when its check fails, its figure
* moves one step to the safe side and its kind is checked again, at most twice.
let stage = 0
while stage lt 5
  let searches = 1 + 9*(stage gt 0)
  let search = 0
  while search lt searches
    let setup = search lt 5
    let number = search - 5*floor(search/5)
    let x_code = case_x[number]
    let y_code = case_y[number]
    if x_code - 16*floor(x_code/16) eq y_code - 16*floor(y_code/16)
      set pin = a_en
    else
      set pin = a0
    end
    let port_index = 0
    while port_index lt 2
      let slot = 2*search + port_index
      if setup
        let port_from[port_index] = y_code
        let port_to[port_index] = x_code
        let last_pass[port_index] = -0.8e-9
        let first_fail[port_index] = 0
      else
        let port_from[port_index] = x_code
        let port_to[port_index] = y_code
        let last_pass[port_index] = 0.125e-9
        let first_fail[port_index] = -0.075e-9
      end
      let port_back[port_index] = port_to[port_index]
      let port_return[port_index] = 100e-9
      if x_code ge 16
        let port_selected[port_index] = x_code - 16
      else
        let port_selected[port_index] = -1
      end
      if stage eq 0
        let port_from[port_index] = 19
        let port_to[port_index] = 24
        let port_back[port_index] = 3
        let port_offset[port_index] = -1e-9
        let port_return[port_index] = 1e-9
      end
      if stage ge 2
        let port_offset[port_index] = hold_ns*1e-9 - result_shift[slot]
        if setup
          let port_offset[port_index] = -setup_ns*1e-9 - result_shift[slot]
        end
      end
      let passes[port_index] = 0
      let port_index = port_index + 1
    end

    let attempts = 1 + (2 + 2*setup)*(stage eq 1)
    if stage ge 2
      let attempts = check_needed[1 - setup]
    end
    let attempt = 0
    while attempt lt attempts
      if stage eq 1
        let port_index = 0
        while port_index lt 2
          let port_offset[port_index] = (last_pass[port_index] + first_fail[port_index])/2
          let port_index = port_index + 1
        end
      end

      * edge and steps
      * The edge is placed so that the earliest step comes 150 ps into the run.
      * Short runs end 1 ns after the edge, and the selected wordline has to
      * reach vdd/2 by then, so an enable late enough to delay it that far fails.
      let t_edge = 0.15e-9 + max(0, -min(port_offset[0], port_offset[1]))
      let t_stop = t_edge + 1e-9
      if stage eq 0
        let t_stop = t_edge + 7e-9
      end
      if (stage ge 2) & (setup eq 0)
        let t_stop = t_edge + 6.2e-9
      end
      let t_a = t_edge - 50e-12
      alter @vclk[pulse] = [ 0 $&supply $&t_a 1e-10 1e-10 4.9e-9 1e-8 ]
      let port_index = 0
      foreach port r w
        let t_a = t_edge + port_offset[port_index] - 50e-12
        let t_b = t_a + 100e-12
        let t_c = t_edge + port_return[port_index] - 50e-12
        let t_d = t_c + 100e-12
        let code_from = port_from[port_index]
        let code_to = port_to[port_index]
        let code_back = port_back[port_index]
        let bit = 0
        foreach input a0 a1 a2 a3 a_en
          let level_from = supply*(floor(code_from/2^bit) - 2*floor(code_from/2^(bit+1)))
          let level_to = supply*(floor(code_to/2^bit) - 2*floor(code_to/2^(bit+1)))
          let level_back = supply*(floor(code_back/2^bit) - 2*floor(code_back/2^(bit+1)))
          alter @v{$port}{$input}[pwl] = [ 0 $&level_from $&t_a $&level_from $&t_b $&level_to $&t_c $&level_to $&t_d $&level_back ]
          let bit = bit + 1
        end
        let port_index = port_index + 1
      end
      tran 5p $&t_stop 0 50p
      let runs = runs + 1
      meas tran t_clk when v(clk)=$&vhalf rise=1

      * judge a normal cycle
      if stage eq 0
        meas tran t_clk_fall when v(clk)=$&vhalf fall=1
        meas tran t_eval when v(ph_eval)=$&vhalf rise=1
        meas tran t_in_n when v(clk_in_n)=$&vhalf fall=1
        meas tran t_wl when v(rwl8)=$&vhalf rise=1
        meas tran t_wl_start when v(rwl8)=$&vlow rise=1
        meas tran t_wl_end when v(rwl8)=$&vlow fall=1
        meas tran t_write_wl when v(wwl8)=$&vhalf rise=1
        meas tran t_pren_off when v(pren_n)=$&vhigh rise=1
        meas tran t_pref_off when v(pref_n)=$&vhigh rise=1
        meas tran t_pren_on when v(pren_n)=$&vhigh fall=1
        meas tran t_pref_on when v(pref_n)=$&vhigh fall=1
        meas tran t_latch_end when v(latch_clk)=$&vlow fall=1
        meas tran t_write_start when v(wpulse)=$&vhalf rise=1
        meas tran t_write_end when v(wpulse)=$&vhalf fall=1
        let t_check = t_clk_fall - 0.2e-9
        let t_a = t_wl + 0.2e-9
        meas tran read_held min v(rwl8) from=$&t_a to=$&t_check
        meas tran write_peak max v(wwl8) from=$&t_a to=$&t_check
        let pass = (read_held gt vhigh) & (write_peak gt vhigh)
        let normal_worst = 0
        foreach row 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
          let normal_worst = max(normal_worst, vecmax(v(rwl$row)))
          let normal_worst = max(normal_worst, vecmax(v(wwl$row)))
        end
        let pass = pass & (normal_worst lt vquarter)
        foreach port r w
          meas tran captured find v({$port}q0) at=$&t_check
          let pass = pass & (captured lt vhalf)
          meas tran captured find v({$port}q3) at=$&t_check
          let pass = pass & (captured gt vhalf)
        end
        if pass eq 0
          let errors = errors + 1
          echo "inputs: the normal cycle fails"
        end
        let eval_ns = (t_eval - t_clk)*1e9
        let wordline_ns = (t_wl - t_clk)*1e9
        let write_wordline_ns = (t_write_wl - t_clk)*1e9
        let latch_close_ns = (t_in_n - t_clk)*1e9
        let wpulse_ns = (t_write_end - t_write_start)*1e9
        let wpulse_lead_ns = (t_clk_fall - t_write_end)*1e9
        let release_lead_ns = (t_wl_start - max(t_pren_off, t_pref_off))*1e9
        let precharge_lag_ns = (min(t_pren_on, t_pref_on) - max(t_wl_end, t_latch_end))*1e9
      end

      * judge a capture on both ports
      if stage gt 0
        let t_check = t_clk + 0.9e-9
        let port_index = 0
        foreach port r w
          meas tran t_pin when v({$port}$pin)=$&vhalf cross=1
          let port_arrival[port_index] = t_pin - t_clk
          let selected = port_selected[port_index]
          let worst = 0
          foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
            if $row ne selected
              let worst = max(worst, vecmax(v({$port}wl$row)))
            end
          end
          let pass = worst lt vquarter
          if selected ge 0
            let pass = pass & (vecmax(v({$port}wl$&selected)) gt vhalf)
          end
          let bit = 0
          foreach input q0 q1 q2 q3 q_en
            meas tran captured find v({$port}$input) at=$&t_check
            let value = floor(x_code/2^bit) - 2*floor(x_code/2^(bit+1))
            let pass = pass & ((captured gt vhalf) eq value)
            let bit = bit + 1
          end
          let port_pass[port_index] = pass
          let port_peak[port_index] = worst
          let port_index = port_index + 1
        end
      end

      * next offsets
      let port_index = 0
      while port_index lt 2
        let slot = 2*search + port_index
        if stage eq 1
          if port_pass[port_index]
            let last_pass[port_index] = port_offset[port_index]
            let passes[port_index] = passes[port_index] + 1
          else
            let first_fail[port_index] = port_offset[port_index]
          end
          let result_shift[slot] = port_arrival[port_index] - port_offset[port_index]
        end
        if stage ge 2
          let check_pass[slot] = port_pass[port_index]
          let check_peak[slot] = port_peak[port_index]
        end
        let port_index = port_index + 1
      end
      let attempt = attempt + 1
    end

    if stage eq 1
      let port_index = 0
      while port_index lt 2
        let slot = 2*search + port_index
        let result_arrival[slot] = last_pass[port_index] + result_shift[slot]
        let result_passes[slot] = passes[port_index]
        let port_index = port_index + 1
      end
    end
    let search = search + 1
  end

  * failed checks
  if (stage ge 2) & (stage lt 4)
    let check_needed[0] = 0
    let check_needed[1] = 0
    let slot = 0
    while slot lt 20
      if check_pass[slot] eq 0
        if (slot lt 10) & (-result_arrival[slot]*1e9 gt setup_ns - 1e-6)
          let result_arrival[slot] = result_arrival[slot] - 25e-12
          let check_needed[0] = 1
        end
        if (slot ge 10) & (result_arrival[slot]*1e9 gt hold_ns - 1e-6)
          let result_arrival[slot] = result_arrival[slot] + 25e-12
          let check_needed[1] = 1
        end
      end
      let slot = slot + 1
    end
  end

  * stated figures
  let setup_ns = -10
  let hold_ns = -10
  let slot = 0
  while slot lt 20
    if slot lt 10
      let setup_ns = max(setup_ns, -result_arrival[slot]*1e9)
    else
      let hold_ns = max(hold_ns, result_arrival[slot]*1e9)
    end
    let slot = slot + 1
  end
  let stage = stage + 1
end

* RESULTS
* A search whose every step failed reports its untried safe end, and the
* check at the stated figure then fails with it.
let slot = 0
while slot lt 20
  let search = floor(slot/2)
  let setup = search lt 5
  let number = search - 5*floor(search/5)
  if setup
    let code_from = case_y[number]
    let code_to = case_x[number]
    let figure = -result_arrival[slot]*1e9
    set kind = setup
  else
    let code_from = case_x[number]
    let code_to = case_y[number]
    let figure = result_arrival[slot]*1e9
    set kind = hold
  end
  if slot eq 2*search
    set port = read
  else
    set port = write
  end
  let from_address = code_from - 16*floor(code_from/16)
  let to_address = code_to - 16*floor(code_to/16)
  let peak = floor(check_peak[slot]*1000 + 0.5)
  if code_from lt 16
    set change = "enable rises at address $&to_address"
  else
    if code_to lt 16
      set change = "enable falls at address $&from_address"
    else
      set change = "address $&from_address to $&to_address"
    end
  end
  if check_pass[slot]
    set verdict = passes
  else
    set verdict = fails
    let errors = errors + 1
  end
  if result_passes[slot] eq 0
    set verdict = "$verdict, no step passed"
  end
  if result_passes[slot] eq 3 + 2*setup
    set verdict = "$verdict, every step passed"
  end
  if (setup eq 1) & (figure gt setup_ns - 1e-6)
    set verdict = "$verdict, sets setup_ns"
  end
  if (setup eq 0) & (figure gt hold_ns - 1e-6)
    set verdict = "$verdict, sets hold_ns"
  end
  let figure = floor(figure*1000 + 0.5)/1000
  echo "inputs: $port $kind, $change: $&figure ns, $&peak mV at the stated figure, $verdict"
  let glitch_mv = max(glitch_mv, check_peak[slot]*1e3)
  let slot = slot + 1
end
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
echo "glitch_mv = $&glitch_mv"
echo "capture_errors = $&errors"
echo "eval_ns = $&eval_ns"
echo "wordline_ns = $&wordline_ns"
echo "write_wordline_ns = $&write_wordline_ns"
echo "latch_close_ns = $&latch_close_ns"
echo "wpulse_ns = $&wpulse_ns"
echo "wpulse_lead_ns = $&wpulse_lead_ns"
echo "release_lead_ns = $&release_lead_ns"
echo "precharge_lag_ns = $&precharge_lag_ns"
echo "transients = $&runs"
.endc
.end
