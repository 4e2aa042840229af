MBAK far bitline droop through a 500 ns evaluate at the calibrated code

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
.include $ROOT/spice/mbak_cal.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/wires.sp
.model mbak_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mbak_cal.vvp"]

vdd vdd 0 {vdd}

* CLOCK AND INPUTS
* 1 MHz edges at 1 to 8 us calibrate, and the evaluate after the 9 us edge reads register 9
vclk clk_src 0 PWL(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0 3u 0
+ 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd} 4.5u {vdd} 4.5001u 0 5u 0 5.0001u {vdd} 5.5u {vdd}
+ 5.5001u 0 6u 0 6.0001u {vdd} 6.5u {vdd} 6.5001u 0 7u 0 7.0001u {vdd} 7.5u {vdd} 7.5001u 0 8u 0 8.0001u {vdd}
+ 8.5u {vdd} 8.5001u 0 9u 0 9.0001u {vdd} 9.5u {vdd} 9.5001u 0)
rclk clk_src clk 200
vrst rst_src 0 PWL(0 0 2.001u 0 2.0011u {vdd})
rrst rst_src rst_n 1k
va0 a0_src 0 {vdd}
va1 a1_src 0 0
va2 a2_src 0 0
va3 a3_src 0 {vdd}
ven en_src 0 PWL(0 0 8.001u 0 8.0011u {vdd})
ra0 a0_src ra_addr0 1k
ra1 a1_src ra_addr1 1k
ra2 a2_src ra_addr2 1k
ra3 a3_src ra_addr3 1k
ren en_src ra_en 1k

* SENSE INVERTER COPY FOR THE TRIP MARGIN
* A 1 us ramp, slow enough to read as DC.
vramp ramp 0 PWL(0 {vdd} 0.1u {vdd} 0.9u 0)
xtrip ramp vss_tie trip_out trip_sensed vdd 0 read_out
vtie vss_tie 0 0

* PERIPHERY OF PORT A
xclock clk ph_eval ph_pre ph_latch wpulse clk_in_n vdd 0 clock_gen
xlatch0 ra_addr0 clk_in_n a0 vdd 0 input_latch
xlatch1 ra_addr1 clk_in_n a1 vdd 0 input_latch
xlatch2 ra_addr2 clk_in_n a2 vdd 0 input_latch
xlatch3 ra_addr3 clk_in_n a3 vdd 0 input_latch
xlatchen ra_en clk_in_n en_q vdd 0 input_latch
xctl ph_eval ph_pre ph_latch en_q far cal_done act prena_n prefa_n footna footfa splita latcha vdd 0 read_ctrl
xdec a0 a1 a2 a3 act ph_eval rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12
+ rwla13 rwla14 rwla15 far vdd 0 decoder

* CALIBRATION
xlogic ph_eval rst_n replica_fail code0 code1 code2 done replica_en edge_toggle vdd 0 mbak_cal_logic
xreplica ph_eval ph_pre replica_en kn0 kn1 kn2 replica_fail replica_far vdd 0 replica
xcode code0 code1 code2 done kn0 kn1 kn2 keeper_code0 keeper_code1 keeper_code2 cal_done vdd 0 code_buffer
ccd cal_done 0 10f
ck0 keeper_code0 0 10f
ck1 keeper_code1 0 10f
ck2 keeper_code2 0 10f

* THE BIT COLUMN
* Writes and port B are idle, so their wires are held low.
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wd prena_n idle prefa_n idle footna idle footfa idle splita idle latcha idle kn0 kn1 kn2 ra_data doutb vdd 0 column
cout ra_data 0 10f
coutb doutb 0 10f
vidle idle 0 0
vwd wd 0 0
vwwl0 wwl0 0 0
vwwl1 wwl1 0 0
vwwl2 wwl2 0 0
vwwl3 wwl3 0 0
vwwl4 wwl4 0 0
vwwl5 wwl5 0 0
vwwl6 wwl6 0 0
vwwl7 wwl7 0 0
vwwl8 wwl8 0 0
vwwl9 wwl9 0 0
vwwl10 wwl10 0 0
vwwl11 wwl11 0 0
vwwl12 wwl12 0 0
vwwl13 wwl13 0 0
vwwl14 wwl14 0 0
vwwl15 wwl15 0 0
vrwlb0 rwlb0 0 0
vrwlb1 rwlb1 0 0
vrwlb2 rwlb2 0 0
vrwlb3 rwlb3 0 0
vrwlb4 rwlb4 0 0
vrwlb5 rwlb5 0 0
vrwlb6 rwlb6 0 0
vrwlb7 rwlb7 0 0
vrwlb8 rwlb8 0 0
vrwlb9 rwlb9 0 0
vrwlb10 rwlb10 0 0
vrwlb11 rwlb11 0 0
vrwlb12 rwlb12 0 0
vrwlb13 rwlb13 0 0
vrwlb14 rwlb14 0 0
vrwlb15 rwlb15 0 0

* THE OTHER 15 COLUMNS AND THE WIRES
* Each is one device of 15 times the column's gate width on the shared line, plus wire of one
* column's width (spice/wires.sp) for each column whose block does not carry its own, so a line
* through a drawn block gets the other 15 columns and one through a schematic block all 16.
xgl_rwla0 0 rwla0 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla1 0 rwla1 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla2 0 rwla2 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla3 0 rwla3 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla4 0 rwla4 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla5 0 rwla5 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla6 0 rwla6 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla7 0 rwla7 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla8 0 rwla8 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla9 0 rwla9 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla10 0 rwla10 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla11 0 rwla11 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla12 0 rwla12 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla13 0 rwla13 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla14 0 rwla14 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_rwla15 0 rwla15 0 0 sg13_lv_nmos w=4.5u l=0.13u
xgl_prena_n vdd prena_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xgl_prefa_n vdd prefa_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xgl_footna 0 footna 0 0 sg13_lv_nmos w=9u l=0.13u
xgl_footfa 0 footfa 0 0 sg13_lv_nmos w=18u l=0.13u
xgl_splita 0 splita 0 0 sg13_lv_nmos w=18u l=0.13u
xgl_latcha_p vdd latcha vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xgl_latcha_n 0 latcha 0 0 sg13_lv_nmos w=6.75u l=0.13u
xgl_kn0 vdd kn0 vdd vdd sg13_lv_pmos w=9u l=0.13u
xgl_kn1 vdd kn1 vdd vdd sg13_lv_pmos w=9u l=0.13u
xgl_kn2 vdd kn2 vdd vdd sg13_lv_pmos w=9u l=0.13u
cw_rwla0 rwla0 0 {columns_near_segment*wire_rwla}
cw_rwla1 rwla1 0 {columns_near_segment*wire_rwla}
cw_rwla2 rwla2 0 {columns_near_segment*wire_rwla}
cw_rwla3 rwla3 0 {columns_near_segment*wire_rwla}
cw_rwla4 rwla4 0 {columns_far_segment*wire_rwla}
cw_rwla5 rwla5 0 {columns_far_segment*wire_rwla}
cw_rwla6 rwla6 0 {columns_far_segment*wire_rwla}
cw_rwla7 rwla7 0 {columns_far_segment*wire_rwla}
cw_rwla8 rwla8 0 {columns_far_segment*wire_rwla}
cw_rwla9 rwla9 0 {columns_far_segment*wire_rwla}
cw_rwla10 rwla10 0 {columns_far_segment*wire_rwla}
cw_rwla11 rwla11 0 {columns_far_segment*wire_rwla}
cw_rwla12 rwla12 0 {columns_far_segment*wire_rwla}
cw_rwla13 rwla13 0 {columns_far_segment*wire_rwla}
cw_rwla14 rwla14 0 {columns_far_segment*wire_rwla}
cw_rwla15 rwla15 0 {columns_far_segment*wire_rwla}
cw_prena_n prena_n 0 {columns_near_segment*wire_pren}
cw_prefa_n prefa_n 0 {columns_far_segment*wire_pref}
cw_footna footna 0 {columns_near_segment*wire_footn}
cw_footfa footfa 0 {columns_far_segment*wire_footf}
cw_splita splita 0 {columns_far_segment*wire_split}
cw_latcha latcha 0 {columns_read_out*wire_latch}
cw_kn0 kn0 0 {columns_far_segment*wire_kn}
cw_kn1 kn1 0 {columns_far_segment*wire_kn}
cw_kn2 kn2 0 {columns_far_segment*wire_kn}


* STATES
* Register 9 holds the zero that is read, and every other cell holds a one, near cells too.
* Far cells are named as in the extracted far segment, a flat netlist (xcellN_q).
.ic v(xcol.xnear.xcell0_q)={vdd} v(xcol.xnear.xcell0_qb)=0
.ic v(xcol.xnear.xcell1_q)={vdd} v(xcol.xnear.xcell1_qb)=0
.ic v(xcol.xnear.xcell2_q)={vdd} v(xcol.xnear.xcell2_qb)=0
.ic v(xcol.xnear.xcell3_q)={vdd} v(xcol.xnear.xcell3_qb)=0
.ic v(xcol.xfar.xcell4_q)={vdd} v(xcol.xfar.xcell4_qb)=0
.ic v(xcol.xfar.xcell5_q)={vdd} v(xcol.xfar.xcell5_qb)=0
.ic v(xcol.xfar.xcell6_q)={vdd} v(xcol.xfar.xcell6_qb)=0
.ic v(xcol.xfar.xcell7_q)={vdd} v(xcol.xfar.xcell7_qb)=0
.ic v(xcol.xfar.xcell8_q)={vdd} v(xcol.xfar.xcell8_qb)=0
.ic v(xcol.xfar.xcell9_q)=0 v(xcol.xfar.xcell9_qb)={vdd}
.ic v(xcol.xfar.xcell10_q)={vdd} v(xcol.xfar.xcell10_qb)=0
.ic v(xcol.xfar.xcell11_q)={vdd} v(xcol.xfar.xcell11_qb)=0
.ic v(xcol.xfar.xcell12_q)={vdd} v(xcol.xfar.xcell12_qb)=0
.ic v(xcol.xfar.xcell13_q)={vdd} v(xcol.xfar.xcell13_qb)=0
.ic v(xcol.xfar.xcell14_q)={vdd} v(xcol.xfar.xcell14_qb)=0
.ic v(xcol.xfar.xcell15_q)={vdd} v(xcol.xfar.xcell15_qb)=0

.control
set num_threads=1
save v(clk) v(cal_done) v(keeper_code0) v(keeper_code1) v(keeper_code2) v(xcol.fara) v(replica_far) v(ramp) v(trip_sensed)
* The cells start from their .ic states and every other node from 0 V with the supply up, under reset.
* The decoders' switched driver supplies float in standby, which leaves the operating point marginal.
tran 50p 9.6u 0 50n uic

set numdgt=12
set wr_singlescale
set wr_vecnames
set wr_ascii
wrdata droop.dat v(clk) v(cal_done) v(keeper_code0) v(keeper_code1) v(keeper_code2) v(xcol.fara) v(replica_far) v(ramp) v(trip_sensed)
.endc
.end
