.subckt mbak_cal_logic clk rst_n replica_fail code0 code1 code2 cal_done replica_en edge_toggle vdd vss

* INPUT BRIDGES
* in_low equals in_high, so Icarus never sees an unknown level and takes exactly one edge per clock edge.
aclk [clk rst_n replica_fail] [clk_d rst_n_d replica_fail_d] mbak_cal_in
.model mbak_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* SEARCH LOGIC
* edge_toggle is an ordinary flop output of mbak_cal and is synthesised with it.
alogic [clk_d rst_n_d replica_fail_d] [code2_d code1_d code0_d cal_done_d replica_en_d edge_toggle_d] mbak_cal_cosim

* OUTPUT BRIDGES
aout [code0_d code1_d code2_d cal_done_d replica_en_d] [code0 code1 code2 cal_done replica_en] mbak_cal_out
.model mbak_cal_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Fast edges for the testbench's count only, so two toggles a few ps apart still cross mid-rail.
aedge [edge_toggle_d] [edge_toggle] mbak_cal_edge
.model mbak_cal_edge dac_bridge out_low=0 out_high={vdd} t_rise=2p t_fall=2p
.ends mbak_cal_logic
