.subckt code_buffer code0 code1 code2 done kn0 kn1 kn2 keeper_code0 keeper_code1 keeper_code2 cal_done vdd vss

* KEEPER LEG ENABLES
* The leg switches are PMOS, so kn is the inverted code.
* Each line carries 33 switch gates and its wire, about 50 fF. The code moves once per calibration step, so edges near 0.2 ns are ample.
XMP0 kn0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u    $ about 0.2 mA into 50 fF
XMN0 kn0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ half the PMOS, balanced edges
XMP1 kn1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN1 kn1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP2 kn2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN2 kn2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* PIN DRIVERS
* Two inverters per pin: a minimum first stage keeps the logic's bridge load small, the second drives a 10 fF pin load.
XMPC0A code0_n code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ minimum first stage
XMNC0A code0_n code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPC0B keeper_code0 code0_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the pin
XMNC0B keeper_code0 code0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPC1A code1_n code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNC1A code1_n code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPC1B keeper_code1 code1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNC1B keeper_code1 code1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPC2A code2_n code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNC2A code2_n code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPC2B keeper_code2 code2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNC2B keeper_code2 code2_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* CAL_DONE
* cal_done also gates the 32 read_ctrl port enables and the output latches' hold, about 40 fF with wire.
XMPDA done_n done vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ minimum first stage
XMNDA done_n done vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPDB cal_done done_n vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 40 fF in about 0.2 ns
XMNDB cal_done done_n vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends code_buffer
