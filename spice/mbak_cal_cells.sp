.subckt mbak_cal_logic clk rst_n replica_fail code0 code1 code2 cal_done replica_en edge_toggle vdd vss
* The routed cells keep a name of their own, so that only the decks that include this file use them
* and every other deck keeps the d_cosim logic of mbak_cal.sp.
xcells clk rst_n replica_fail code0 code1 code2 cal_done replica_en edge_toggle vdd vss mbak_cal_cells
.ends mbak_cal_logic
