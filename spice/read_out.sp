.subckt read_out rbl latch_clk dout sensed vdd vss

* SENSE
xsense rbl sensed vdd vss sense_inverter

* OUTPUT LATCH, TRANSPARENT WHILE LATCH_CLK IS HIGH
XMCKP clk_n latch_clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ local clock, minimum: it drives two latch gates, and every column's copy loads latch_clk
XMCKN clk_n latch_clk clk_stack vss sg13_lv_nmos w=0.15u l=0.13u $ stacked, off in standby, minimum keeps the load on latch_clk
XMCKNS clk_stack latch_clk vss vss sg13_lv_nmos w=0.15u l=0.13u $ stacked
XMTN sensed latch_clk store vss sg13_lv_nmos w=0.3u l=0.13u $ passes the restore low
XMTP sensed clk_n store vdd sg13_lv_pmos w=0.3u l=0.2u $ passes the read high, long to cut leakage onto sensed
XMIP store_n store vdd vdd sg13_lv_pmos w=0.4u l=0.2u $ long, off whenever a one is held
XMIN store_n store store_s vss sg13_lv_nmos w=0.6u l=0.13u $ turns the pin driver on for a read one, stacked because it is off in standby
XMINS store_s store vss vss sg13_lv_nmos w=0.6u l=0.13u $ stacked
XMFP1 fp store_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ feedback, weak so the gate overrides it, long because it is off in standby
XMFP2 store latch_clk fp vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback clock
XMFN2 store clk_n fn vss sg13_lv_nmos w=0.15u l=0.13u $ feedback clock
XMFN1 fn store_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum so the gate overrides it

* PIN DRIVER
XMDP dout store_n vdd vdd sg13_lv_pmos w=1.2u l=0.3u $ about 0.3 ns into 10 fF at ss, 0.3 um long leaks half as much as 0.2 um
XMDN1 dout store_n dout_s vss sg13_lv_nmos w=0.6u l=0.13u $ stacked, a single NMOS here would leak three times as much
XMDN2 dout_s store_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ stacked
.ends read_out
