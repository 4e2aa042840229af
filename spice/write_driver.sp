.subckt write_driver d wbl wblb vdd vss

* Both rails go through two stages, so wbl and wblb switch together.
XMP1 d_n d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN1 d_n d vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP2 d_p d_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN2 d_p d_n vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP3 wbl d_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ 16 access drains and 13 fF of wire
XMN3 wbl d_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ sinks the cell pull-up through the access device
XMP4 wblb d_p vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN4 wblb d_p vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends write_driver
