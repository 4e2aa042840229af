.subckt code_buffer code0 code1 code2 done kn0 kn1 kn2 keeper_code0 keeper_code1 keeper_code2 cal_done vdd vss

* KEEPER LEG ENABLES
* The leg switches are PMOS, so kn is the inverted code.
* Each line carries 33 switch gates and its wire, about 50 fF. The code moves once per calibration step, so edges near 0.5 ns are ample.
XMP0 kn0 code0 vdd vdd sg13_lv_pmos w=1.5u l=0.3u $ about 0.1 mA into 50 fF, long because it is off at every odd code
XMN0 kn0 code0 kn0_stack vss sg13_lv_nmos w=0.5u l=0.13u $ stacked, off while bit 0 is low
XMN0S kn0_stack code0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ stacked
XMP1 kn1 code1 vdd vdd sg13_lv_pmos w=1.5u l=0.3u $ as kn0
XMN1 kn1 code1 kn1_stack vss sg13_lv_nmos w=0.5u l=0.13u $ as kn0
XMN1S kn1_stack code1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ as kn0
XMP2 kn2 code2 vdd vdd sg13_lv_pmos w=1.5u l=0.3u $ as kn0
XMN2 kn2 code2 kn2_stack vss sg13_lv_nmos w=0.5u l=0.13u $ as kn0
XMN2S kn2_stack code2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ as kn0

* PIN DRIVERS
* Two inverters per pin: a minimum first stage keeps the logic's bridge load small, the second drives a 10 fF pin load.
XMPC0A code0_n code0 vdd vdd sg13_lv_pmos w=0.3u l=0.3u $ minimum width, long because it is off while the code bit is low
XMNC0A code0_n code0 code0_stack vss sg13_lv_nmos w=0.15u l=0.13u $ stacked, off while the code bit is low
XMNC0AS code0_stack code0 vss vss sg13_lv_nmos w=0.15u l=0.13u $ stacked
XMPC0B keeper_code0 code0_n vdd vdd sg13_lv_pmos w=0.6u l=0.3u $ drives the static pin, long because it is off while the code bit is low
XMNC0B keeper_code0 code0_n pin0_stack vss sg13_lv_nmos w=0.3u l=0.13u $ stacked, off while the code bit is high
XMNC0BS pin0_stack code0_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ stacked
XMPC1A code1_n code1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u $ as bit 0
XMNC1A code1_n code1 code1_stack vss sg13_lv_nmos w=0.15u l=0.13u $ as bit 0
XMNC1AS code1_stack code1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as bit 0
XMPC1B keeper_code1 code1_n vdd vdd sg13_lv_pmos w=0.6u l=0.3u $ as bit 0
XMNC1B keeper_code1 code1_n pin1_stack vss sg13_lv_nmos w=0.3u l=0.13u $ as bit 0
XMNC1BS pin1_stack code1_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ as bit 0
XMPC2A code2_n code2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u $ as bit 0
XMNC2A code2_n code2 code2_stack vss sg13_lv_nmos w=0.15u l=0.13u $ as bit 0
XMNC2AS code2_stack code2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as bit 0
XMPC2B keeper_code2 code2_n vdd vdd sg13_lv_pmos w=0.6u l=0.3u $ as bit 0
XMNC2B keeper_code2 code2_n pin2_stack vss sg13_lv_nmos w=0.3u l=0.13u $ as bit 0
XMNC2BS pin2_stack code2_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ as bit 0

* CAL_DONE
* cal_done also gates the 32 read_ctrl port enables and the output latches' hold, about 40 fF with wire.
XMPDA done_n done vdd vdd sg13_lv_pmos w=0.3u l=0.3u $ minimum width, long because it is off once calibration is done
XMNDA done_n done vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, on in standby
XMPDB cal_done done_n vdd vdd sg13_lv_pmos w=1.5u l=0.3u $ 40 fF in about 0.4 ns, rises once after reset
XMNDB cal_done done_n done_stack vss sg13_lv_nmos w=0.5u l=0.13u $ stacked, off once calibration is done
XMNDBS done_stack done_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ stacked
.ends code_buffer
