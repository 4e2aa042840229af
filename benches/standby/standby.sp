MBAK standby current with the clock stopped low, every input low and then every input high

* CELLS AND LEVELS
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/mbak_cal_cells.sp
.include @ROOT@/spice/column.sp
.include @ROOT@/spice/mbak.sp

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
* Eight 1 MHz clocks calibrate with every input low, then the clock stays low. Every address,
* enable and data pin rises at 11 us, through its own 1 kohm.
vclk clk_src 0 PWL(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0 3u 0
+ 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd} 4.5u {vdd} 4.5001u 0 5u 0 5.0001u {vdd} 5.5u {vdd}
+ 5.5001u 0 6u 0 6.0001u {vdd} 6.5u {vdd} 6.5001u 0 7u 0 7.0001u {vdd} 7.5u {vdd} 7.5001u 0 8u 0 8.0001u {vdd}
+ 8.5u {vdd} 8.5001u 0)
rclk clk_src clk 200
vrst_n rst_n_src 0 PWL(0 0 2.001u 0 2.0011u {vdd})
rrst_n rst_n_src rst_n 1k
vinputs inputs_src 0 PWL(0 0 11u 0 11.0001u {vdd})
rra_addr0 inputs_src ra_addr0 1k
rra_addr1 inputs_src ra_addr1 1k
rra_addr2 inputs_src ra_addr2 1k
rra_addr3 inputs_src ra_addr3 1k
rra_en inputs_src ra_en 1k
rrb_addr0 inputs_src rb_addr0 1k
rrb_addr1 inputs_src rb_addr1 1k
rrb_addr2 inputs_src rb_addr2 1k
rrb_addr3 inputs_src rb_addr3 1k
rrb_en inputs_src rb_en 1k
rw_addr0 inputs_src w_addr0 1k
rw_addr1 inputs_src w_addr1 1k
rw_addr2 inputs_src w_addr2 1k
rw_addr3 inputs_src w_addr3 1k
rw_en inputs_src w_en 1k
rw_data0 inputs_src w_data0 1k
rw_data1 inputs_src w_data1 1k
rw_data2 inputs_src w_data2 1k
rw_data3 inputs_src w_data3 1k
rw_data4 inputs_src w_data4 1k
rw_data5 inputs_src w_data5 1k
rw_data6 inputs_src w_data6 1k
rw_data7 inputs_src w_data7 1k
rw_data8 inputs_src w_data8 1k
rw_data9 inputs_src w_data9 1k
rw_data10 inputs_src w_data10 1k
rw_data11 inputs_src w_data11 1k
rw_data12 inputs_src w_data12 1k
rw_data13 inputs_src w_data13 1k
rw_data14 inputs_src w_data14 1k
rw_data15 inputs_src w_data15 1k

* STORED WORDS
.include @STATES@

* SOLVER
* KLU and uic cut the run time.
.option klu reltol=1e-3

.control
set num_threads=1
save v(vdd) v(cal_done) i(vdd)
* The bitcells start from their states and every other node from 0 V, with the supply up.
tran 50p 13.5u 0 50n uic
let half = v(vdd)[0] / 2

* A failed meas keeps the old value, so each starts where the checks below catch it.
let cal_at = 1
meas tran cal_at when v(cal_done)=half rise=1
if cal_at > 8.5u
  echo "error: calibration did not end before the clock stopped"
  quit 1
end

* EVERY INPUT LOW, THEN HIGH
let idd_low = 1
let idd_high = 1
meas tran idd_low avg i(vdd) from=10u to=11u
meas tran idd_high avg i(vdd) from=12.5u to=13.5u
if idd_low > 0 or idd_high > 0
  echo "error: the supply current was not measured"
  quit 1
end
let idd_low_ua = -idd_low * 1e6
let idd_high_ua = -idd_high * 1e6
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"
.endc
.end
