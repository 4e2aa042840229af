.subckt sense_inverter input output vdd vss

* Strong skew puts the trip point within about 0.47 V of vdd, so a far read is seen early.
XMSP output input vdd vdd sg13_lv_pmos w=3.4u l=0.3u $ sets the high trip point, 0.3u long leaks an eighth as much per micron as minimum length
XMSN output input vss vss sg13_lv_nmos w=0.15u l=1u $ narrow and long, only has to hold the output low
.ends sense_inverter
