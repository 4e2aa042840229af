.subckt read_out rbl latch_clk dout sensed vdd vss

* SENSE
* Strong skew puts the trip point within about 0.45 V of vdd, so a far read is seen early.
XMSP sensed rbl vdd vdd sg13_lv_pmos w=2u l=0.13u $ wide, sets the high trip point
XMSN sensed rbl vss vss sg13_lv_nmos w=0.15u l=1u $ narrow and long, only has to hold sensed low

* OUTPUT LATCH, TRANSPARENT WHILE LATCH_CLK IS HIGH
XMCKP clk_n latch_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMCKN clk_n latch_clk vss vss sg13_lv_nmos w=0.15u l=0.13u
XMTN sensed latch_clk store vss sg13_lv_nmos w=0.3u l=0.13u
XMTP sensed clk_n store vdd sg13_lv_pmos w=0.3u l=0.13u
XMIP store_n store vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN store_n store vss vss sg13_lv_nmos w=0.15u l=0.13u
XMFP1 fp store_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum so the gate overrides it
XMFP2 store latch_clk fp vdd sg13_lv_pmos w=0.15u l=0.13u
XMFN2 store clk_n fn vss sg13_lv_nmos w=0.15u l=0.13u
XMFN1 fn store_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* PIN DRIVER
XMDP dout store_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ about 0.1 ns into 10 fF and the pin
XMDN dout store_n vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends read_out
