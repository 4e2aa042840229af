.subckt read_ctrl ph_eval ph_pre ph_latch en far cal_done act pren_n pref_n footn footf split latch_clk vdd vss

* Every line idles low in standby, so each output pull-up is off and uses a long channel to cut its leakage.

* PORT ACTIVE
XMP1 act_b en vdd vdd sg13_lv_pmos w=1u l=0.13u               $ a late falling enable still ends act before the edge, on in standby
XMP2 act_b cal_done vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ minimum, off in standby
XMN1 act_b en act_s vss sg13_lv_nmos w=1u l=0.13u             $ two in series, drives the wide act inverter
XMN2 act_s cal_done vss vss sg13_lv_nmos w=1u l=0.13u         $ two in series
XMP3 act act_b vdd vdd sg13_lv_pmos w=4u l=0.3u               $ decoder enable and 15 um of gates here, a late enable must still reach the decoder header, long to cut leakage
XMN3 act act_b vss vss sg13_lv_nmos w=3u l=0.13u              $ a late falling enable must still end the wordline, on in standby
XMP4 far_b far vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ one gate
XMN4 far_b far vss vss sg13_lv_nmos w=0.15u l=0.13u           $ one gate

* NEAR PRECHARGE
XMP5 pren_b ph_pre vdd vdd sg13_lv_pmos w=1.2u l=0.13u        $ parallel pull-up, on in standby
XMP6 pren_b act vdd vdd sg13_lv_pmos w=1.2u l=0.13u           $ parallel pull-up, on in standby
XMN5 pren_b ph_pre pren_s vss sg13_lv_nmos w=1.5u l=0.13u     $ two in series, fast release
XMN6 pren_s act vss vss sg13_lv_nmos w=1.5u l=0.13u           $ two in series, fast release
XMP7 pren_n pren_b vdd vdd sg13_lv_pmos w=6u l=0.25u          $ 16 precharge gates and wire, off before the wordline rises, 0.25 um long for leakage
XMN7 pren_n pren_b vss vss sg13_lv_nmos w=1u l=0.13u          $ precharge start is not critical

* FAR PRECHARGE
XMP8 pref_b ph_pre vdd vdd sg13_lv_pmos w=1.2u l=0.13u        $ parallel pull-up, on in standby
XMP9 pref_b act vdd vdd sg13_lv_pmos w=1.2u l=0.13u           $ parallel pull-up, on in standby
XMP10 pref_b far vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ parallel pull-up, on in standby
XMN8 pref_b ph_pre pref_s1 vss sg13_lv_nmos w=1.8u l=0.13u    $ three in series, fast release
XMN9 pref_s1 act pref_s2 vss sg13_lv_nmos w=1.8u l=0.13u      $ three in series, fast release
XMN10 pref_s2 far vss vss sg13_lv_nmos w=1.8u l=0.13u         $ three in series, fast release
XMP11 pref_n pref_b vdd vdd sg13_lv_pmos w=6u l=0.25u         $ 16 precharge gates and wire, off before the wordline rises, 0.25 um long for leakage
XMN11 pref_n pref_b vss vss sg13_lv_nmos w=1u l=0.13u         $ precharge start is not critical

* NEAR FOOT
XMP12 footn_b ph_eval vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ parallel pull-up, on in standby
XMP13 footn_b act vdd vdd sg13_lv_pmos w=1.2u l=0.13u         $ parallel pull-up, on in standby
XMP14 footn_b far_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u       $ parallel pull-up, on in standby
XMN12 footn_b ph_eval footn_s1 vss sg13_lv_nmos w=1.2u l=0.13u $ three in series
XMN13 footn_s1 act footn_s2 vss sg13_lv_nmos w=1.2u l=0.13u   $ three in series
XMN14 footn_s2 far_b vss vss sg13_lv_nmos w=1.2u l=0.13u      $ three in series
XMP15 footn footn_b vdd vdd sg13_lv_pmos w=4u l=0.3u          $ 16 foot gates and wire
XMN15 footn footn_b vss vss sg13_lv_nmos w=1.5u l=0.13u       $ off before precharge

* FAR FOOT AND SPLIT
XMP16 far_on_b ph_eval vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ parallel pull-up, on in standby
XMP17 far_on_b act vdd vdd sg13_lv_pmos w=1.2u l=0.13u        $ parallel pull-up, on in standby
XMP18 far_on_b far vdd vdd sg13_lv_pmos w=1.2u l=0.13u        $ parallel pull-up, on in standby
XMN16 far_on_b ph_eval far_on_s1 vss sg13_lv_nmos w=2.4u l=0.13u $ three in series, two drivers
XMN17 far_on_s1 act far_on_s2 vss sg13_lv_nmos w=2.4u l=0.13u $ three in series, two drivers
XMN18 far_on_s2 far vss vss sg13_lv_nmos w=2.4u l=0.13u       $ three in series, two drivers
XMP19 footf far_on_b vdd vdd sg13_lv_pmos w=8u l=0.3u         $ 16 foot gates of 1.2 um and wire, on before the wordline
XMN19 footf far_on_b vss vss sg13_lv_nmos w=1.5u l=0.13u      $ off before precharge
XMP20 split far_on_b vdd vdd sg13_lv_pmos w=8u l=0.3u         $ 16 split gates of 1.2 um and wire
XMN20 split far_on_b vss vss sg13_lv_nmos w=1.5u l=0.13u      $ off before precharge

* OUTPUT LATCH CLOCK
XMP21 latch_b ph_latch vdd vdd sg13_lv_pmos w=2.5u l=0.13u    $ fast rise closes the latches
XMP22 latch_b act vdd vdd sg13_lv_pmos w=1.2u l=0.13u         $ parallel pull-up, on in standby
XMN21 latch_b ph_latch latch_s vss sg13_lv_nmos w=1u l=0.13u  $ two in series, fast close
XMN22 latch_s act vss vss sg13_lv_nmos w=1u l=0.13u           $ two in series, fast close
XMP23 latch_clk latch_b vdd vdd sg13_lv_pmos w=2u l=0.3u      $ 16 read_out latches and wire, opens well ahead of the data
XMN23 latch_clk latch_b vss vss sg13_lv_nmos w=3u l=0.13u     $ closes before precharge starts

.ends
