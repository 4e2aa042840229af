.subckt input_latch d clk_n q vdd vss

* HOLD DELAY
* The latch closes one clock buffer delay after the clk pin rises, so the data
* path carries a matching delay to keep the hold time near zero.
XMP1 d_b d vdd vdd sg13_lv_pmos w=0.3u l=0.13u             $ small load on the input pin
XMN1 d_b d d_s vss sg13_lv_nmos w=0.15u l=0.13u            $ small load on the input pin, stacked because inputs rest low
XMN1S d_s d vss vss sg13_lv_nmos w=0.15u l=0.13u            $ stacked
XMP2 d_late d_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u         $ long, slows the data
XMN2 d_late d_b vss vss sg13_lv_nmos w=0.15u l=0.5u        $ long, slows the data

* LOCAL CLOCK
XMP3 clk_p clk_n vdd vdd sg13_lv_pmos w=0.45u l=0.3u       $ drives two gates, long to cut leakage
XMN3 clk_p clk_n vss vss sg13_lv_nmos w=0.15u l=0.13u      $ drives two gates

* INPUT STAGE
XMP4 in_p d_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ series pair, twice unit
XMP5 store clk_p in_p vdd sg13_lv_pmos w=0.6u l=0.13u      $ series pair, twice unit
XMN4 store clk_n in_n vss sg13_lv_nmos w=0.3u l=0.13u      $ series pair, twice unit
XMN5 in_n d_late vss vss sg13_lv_nmos w=0.3u l=0.13u       $ series pair, twice unit

* FEEDBACK
XMP6 fb_p q vdd vdd sg13_lv_pmos w=0.15u l=0.13u           $ clocked, so minimum
XMP7 store clk_n fb_p vdd sg13_lv_pmos w=0.15u l=0.13u     $ clocked, so minimum
XMN6 store clk_p fb_n vss sg13_lv_nmos w=0.15u l=0.13u     $ clocked, so minimum
XMN7 fb_n q vss vss sg13_lv_nmos w=0.15u l=0.13u           $ clocked, so minimum

* OUTPUT
XMP8 q store vdd vdd sg13_lv_pmos w=0.6u l=0.3u            $ decoder or read_ctrl input and wire, settles in the low phase, long to cut leakage
XMN8 q store vss vss sg13_lv_nmos w=0.4u l=0.13u           $ half the PMOS width

.ends
