MBAK whole macro, calibrate at 1 MHz then write and read at 100 MHz

* CELLS AND LEVELS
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
.include $ROOT/spice/mbak_cal.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/mbak.sp
.model mbak_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mbak_cal.vvp"]

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut clk rst_n ra_addr0 ra_addr1 ra_addr2 ra_addr3 ra_en rb_addr0 rb_addr1 rb_addr2 rb_addr3 rb_en w_addr0
+ w_addr1 w_addr2 w_addr3 w_en w_data0 w_data1 w_data2 w_data3 w_data4 w_data5 w_data6 w_data7 w_data8 w_data9
+ w_data10 w_data11 w_data12 w_data13 w_data14 w_data15 ra_data0 ra_data1 ra_data2 ra_data3 ra_data4 ra_data5
+ ra_data6 ra_data7 ra_data8 ra_data9 ra_data10 ra_data11 ra_data12 ra_data13 ra_data14 ra_data15 rb_data0
+ rb_data1 rb_data2 rb_data3 rb_data4 rb_data5 rb_data6 rb_data7 rb_data8 rb_data9 rb_data10 rb_data11 rb_data12
+ rb_data13 rb_data14 rb_data15 cal_done keeper_code0 keeper_code1 keeper_code2 vdd 0 mbak

* PIN LOADS
cl_ra_data0 ra_data0 0 10f
cl_ra_data1 ra_data1 0 10f
cl_ra_data2 ra_data2 0 10f
cl_ra_data3 ra_data3 0 10f
cl_ra_data4 ra_data4 0 10f
cl_ra_data5 ra_data5 0 10f
cl_ra_data6 ra_data6 0 10f
cl_ra_data7 ra_data7 0 10f
cl_ra_data8 ra_data8 0 10f
cl_ra_data9 ra_data9 0 10f
cl_ra_data10 ra_data10 0 10f
cl_ra_data11 ra_data11 0 10f
cl_ra_data12 ra_data12 0 10f
cl_ra_data13 ra_data13 0 10f
cl_ra_data14 ra_data14 0 10f
cl_ra_data15 ra_data15 0 10f
cl_rb_data0 rb_data0 0 10f
cl_rb_data1 rb_data1 0 10f
cl_rb_data2 rb_data2 0 10f
cl_rb_data3 rb_data3 0 10f
cl_rb_data4 rb_data4 0 10f
cl_rb_data5 rb_data5 0 10f
cl_rb_data6 rb_data6 0 10f
cl_rb_data7 rb_data7 0 10f
cl_rb_data8 rb_data8 0 10f
cl_rb_data9 rb_data9 0 10f
cl_rb_data10 rb_data10 0 10f
cl_rb_data11 rb_data11 0 10f
cl_rb_data12 rb_data12 0 10f
cl_rb_data13 rb_data13 0 10f
cl_rb_data14 rb_data14 0 10f
cl_rb_data15 rb_data15 0 10f
cl_cal_done cal_done 0 10f
cl_keeper_code0 keeper_code0 0 10f
cl_keeper_code1 keeper_code1 0 10f
cl_keeper_code2 keeper_code2 0 10f

* STIMULUS
* Patterns: 0 checkerboard, 1 walking one, 2 all zero, 3 power workload, 4 near read energy,
* 5 walking one with the inputs launched at the edge plus the stated hold.
.if (pattern == 0)
.include $ROOT/benches/stim/macro_p0.sp
.elseif (pattern == 1)
.include $ROOT/benches/stim/macro_p1.sp
.elseif (pattern == 2)
.include $ROOT/benches/stim/macro_p2.sp
.elseif (pattern == 3)
.include $ROOT/benches/stim/macro_p3.sp
.elseif (pattern == 4)
.include $ROOT/benches/stim/macro_p4.sp
.elseif (pattern == 5)
.include $ROOT/benches/stim/macro_p5.sp
.endif
.include $ROOT/benches/stim/macro_ic.sp
.csparam pattern_number = {pattern}

* SOLVER
* KLU and uic cut the run time. trtol and xtrtol are set, because ngspice otherwise drops trtol
* to 1 for the logic's bridges. make convergence compares this line with the default solver settings.
.option klu reltol=1e-3 trtol=7 xtrtol=7

.control
set num_threads=1
if pattern_number < 0 or pattern_number > 5 or pattern_number ne floor(pattern_number)
  echo "error: pattern must be 0, 1, 2, 3, 4 or 5"
  quit 1
end

* 6 slow clocks after reset release, then 20 cycles at 100 MHz
save v(clk) v(rst_n) v(cal_done) i(vdd) v(ra_data0) v(ra_data1) v(ra_data2) v(ra_data3) v(ra_data4) v(ra_data5)
save v(ra_data6) v(ra_data7) v(ra_data8) v(ra_data9) v(ra_data10) v(ra_data11) v(ra_data12) v(ra_data13) v(ra_data14) v(ra_data15)
save v(rb_data0) v(rb_data1) v(rb_data2) v(rb_data3) v(rb_data4) v(rb_data5) v(rb_data6) v(rb_data7) v(rb_data8) v(rb_data9)
save v(rb_data10) v(rb_data11) v(rb_data12) v(rb_data13) v(rb_data14) v(rb_data15) v(keeper_code0) v(keeper_code1) v(keeper_code2) v(xdut.xcol0.rbla)
save v(xdut.xcol0.rblb) v(xdut.xcol0.fara) v(xdut.xcol0.farb) v(xdut.xcol1.rbla) v(xdut.xcol1.rblb) v(xdut.xcol1.fara) v(xdut.xcol1.farb) v(xdut.xcol2.rbla) v(xdut.xcol2.rblb) v(xdut.xcol2.fara)
save v(xdut.xcol2.farb) v(xdut.xcol3.rbla) v(xdut.xcol3.rblb) v(xdut.xcol3.fara) v(xdut.xcol3.farb) v(xdut.xcol4.rbla) v(xdut.xcol4.rblb) v(xdut.xcol4.fara) v(xdut.xcol4.farb) v(xdut.xcol5.rbla)
save v(xdut.xcol5.rblb) v(xdut.xcol5.fara) v(xdut.xcol5.farb) v(xdut.xcol6.rbla) v(xdut.xcol6.rblb) v(xdut.xcol6.fara) v(xdut.xcol6.farb) v(xdut.xcol7.rbla) v(xdut.xcol7.rblb) v(xdut.xcol7.fara)
save v(xdut.xcol7.farb) v(xdut.xcol8.rbla) v(xdut.xcol8.rblb) v(xdut.xcol8.fara) v(xdut.xcol8.farb) v(xdut.xcol9.rbla) v(xdut.xcol9.rblb) v(xdut.xcol9.fara) v(xdut.xcol9.farb) v(xdut.xcol10.rbla)
save v(xdut.xcol10.rblb) v(xdut.xcol10.fara) v(xdut.xcol10.farb) v(xdut.xcol11.rbla) v(xdut.xcol11.rblb) v(xdut.xcol11.fara) v(xdut.xcol11.farb) v(xdut.xcol12.rbla) v(xdut.xcol12.rblb) v(xdut.xcol12.fara)
save v(xdut.xcol12.farb) v(xdut.xcol13.rbla) v(xdut.xcol13.rblb) v(xdut.xcol13.fara) v(xdut.xcol13.farb) v(xdut.xcol14.rbla) v(xdut.xcol14.rblb) v(xdut.xcol14.fara) v(xdut.xcol14.farb) v(xdut.xcol15.rbla)
save v(xdut.xcol15.rblb) v(xdut.xcol15.fara) v(xdut.xcol15.farb)
* The bitcells start from their random states and every other node from 0 V, with the supply up.
* An operating point of the whole macro costs more than a minute of gmin stepping and sets no state that reset does not.
tran 50p 8.202u 0 50n uic

set numdgt=12
set wr_singlescale
set wr_vecnames
set wr_ascii
wrdata macro.dat v(clk) v(rst_n) v(cal_done) i(vdd) v(ra_data0) v(ra_data1) v(ra_data2) v(ra_data3) v(ra_data4) v(ra_data5) v(ra_data6) v(ra_data7) v(ra_data8) v(ra_data9) v(ra_data10) v(ra_data11) v(ra_data12) v(ra_data13) v(ra_data14) v(ra_data15) v(rb_data0) v(rb_data1) v(rb_data2) v(rb_data3) v(rb_data4) v(rb_data5) v(rb_data6) v(rb_data7) v(rb_data8) v(rb_data9) v(rb_data10) v(rb_data11) v(rb_data12) v(rb_data13) v(rb_data14) v(rb_data15) v(keeper_code0) v(keeper_code1) v(keeper_code2) v(xdut.xcol0.rbla) v(xdut.xcol0.rblb) v(xdut.xcol0.fara) v(xdut.xcol0.farb) v(xdut.xcol1.rbla) v(xdut.xcol1.rblb) v(xdut.xcol1.fara) v(xdut.xcol1.farb) v(xdut.xcol2.rbla) v(xdut.xcol2.rblb) v(xdut.xcol2.fara) v(xdut.xcol2.farb) v(xdut.xcol3.rbla) v(xdut.xcol3.rblb) v(xdut.xcol3.fara) v(xdut.xcol3.farb) v(xdut.xcol4.rbla) v(xdut.xcol4.rblb) v(xdut.xcol4.fara) v(xdut.xcol4.farb) v(xdut.xcol5.rbla) v(xdut.xcol5.rblb) v(xdut.xcol5.fara) v(xdut.xcol5.farb) v(xdut.xcol6.rbla) v(xdut.xcol6.rblb) v(xdut.xcol6.fara) v(xdut.xcol6.farb) v(xdut.xcol7.rbla) v(xdut.xcol7.rblb) v(xdut.xcol7.fara) v(xdut.xcol7.farb) v(xdut.xcol8.rbla) v(xdut.xcol8.rblb) v(xdut.xcol8.fara) v(xdut.xcol8.farb) v(xdut.xcol9.rbla) v(xdut.xcol9.rblb) v(xdut.xcol9.fara) v(xdut.xcol9.farb) v(xdut.xcol10.rbla) v(xdut.xcol10.rblb) v(xdut.xcol10.fara) v(xdut.xcol10.farb) v(xdut.xcol11.rbla) v(xdut.xcol11.rblb) v(xdut.xcol11.fara) v(xdut.xcol11.farb) v(xdut.xcol12.rbla) v(xdut.xcol12.rblb) v(xdut.xcol12.fara) v(xdut.xcol12.farb) v(xdut.xcol13.rbla) v(xdut.xcol13.rblb) v(xdut.xcol13.fara) v(xdut.xcol13.farb) v(xdut.xcol14.rbla) v(xdut.xcol14.rblb) v(xdut.xcol14.fara) v(xdut.xcol14.farb) v(xdut.xcol15.rbla) v(xdut.xcol15.rblb) v(xdut.xcol15.fara) v(xdut.xcol15.farb)
.endc
.end
