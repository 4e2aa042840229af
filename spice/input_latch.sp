.subckt input_latch d clk_n q vdd vss

* HOLD DELAY
* The latch closes one clock buffer delay after the clk pin rises, so the data
* path carries a matching delay to keep the hold time near zero. Every stage
* that is off at either input level is stacked or long, because the pin may
* rest high or low through standby.
XMP1 d_b d vdd vdd sg13_lv_pmos w=0.15u l=0.3u             $ small load on the input pin, long rather than stacked, so no inner node floats over vdd
XMN1 d_b d mn1_s1 vss sg13_lv_nmos w=0.15u l=0.13u          $ small load on the input pin, stacked pull-down
XMN1S mn1_s1 d vss vss sg13_lv_nmos w=0.15u l=0.13u         $ stacked
XMP2 d_late d_b vdd vdd sg13_lv_pmos w=0.3u l=0.4u          $ long, slows the data
XMN2 d_late d_b mn2_s1 vss sg13_lv_nmos w=0.15u l=0.13u     $ stacked, slows the data
XMN2S mn2_s1 d_b vss vss sg13_lv_nmos w=0.15u l=0.13u       $ stacked

* LOCAL CLOCK
XMP3 clk_p clk_n vdd vdd sg13_lv_pmos w=0.3u l=0.6u         $ drives two gates, long to cut leakage
XMN3 clk_p clk_n vss vss sg13_lv_nmos w=0.15u l=0.13u       $ drives two gates

* INPUT STAGE
XMP4 in_p d_late vdd vdd sg13_lv_pmos w=0.45u l=0.25u       $ series pair, long because it is off with the input high
XMP5 store clk_p in_p vdd sg13_lv_pmos w=0.3u l=0.13u       $ series pair
XMN4 store clk_n in_n vss sg13_lv_nmos w=0.3u l=0.13u       $ series pair
XMN5 in_n d_late mn5_s1 vss sg13_lv_nmos w=0.3u l=0.13u     $ stacked, off with the input low
XMN5S mn5_s1 d_late vss vss sg13_lv_nmos w=0.3u l=0.13u     $ stacked

* FEEDBACK
XMP6 fb_p q vdd vdd sg13_lv_pmos w=0.15u l=0.4u             $ clocked, long so that it yields to the input stage
XMP7 store clk_n fb_p vdd sg13_lv_pmos w=0.15u l=0.4u       $ clocked, long
XMN6 store clk_p fb_n vss sg13_lv_nmos w=0.15u l=0.13u      $ clocked, so minimum
XMN7 fb_n q vss vss sg13_lv_nmos w=0.15u l=0.13u            $ clocked, so minimum

* OUTPUT
XMP8 q store vdd vdd sg13_lv_pmos w=0.45u l=0.25u           $ decoder or read_ctrl input and wire, settles in the low phase, long to cut leakage
XMN8 q store mn8_s1 vss sg13_lv_nmos w=0.15u l=0.13u        $ stacked, off with the input high
XMN8S mn8_s1 store vss vss sg13_lv_nmos w=0.15u l=0.13u     $ stacked

.ends
