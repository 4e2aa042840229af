.subckt code_buffer code0 code1 code2 kn0 kn1 kn2 vdd vss

* KEEPER LEG ENABLES
* Each line carries 33 switch gates and its wire, about 50 fF. The code moves once per calibration step, so edges near 0.2 ns are ample.
XMP0 kn0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u    $ about 0.2 mA into 50 fF
XMN0 kn0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ half the PMOS, balanced edges
XMP1 kn1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN1 kn1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP2 kn2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN2 kn2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends code_buffer
