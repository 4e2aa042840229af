.subckt write_driver d wbl wblb vdd vss

* Both rails go through two stages, so wbl and wblb switch together.
XMP1 d_n d vdd vdd sg13_lv_pmos w=0.3u l=0.2u $ long, off while a one is held
XMN1 d_n d n1_stack vss sg13_lv_nmos w=0.3u l=0.13u $ drives the stacked wbl pull-down, stacked because d rests low
XMN1S n1_stack d vss vss sg13_lv_nmos w=0.3u l=0.13u $ stacked
XMP2 d_p d_n vdd vdd sg13_lv_pmos w=0.4u l=0.3u $ long, off while a zero is held, 0.4 um for the write of one's margin at ss_cold
XMN2 d_p d_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the stacked wblb pull-down
XMP3 wbl d_n vdd vdd sg13_lv_pmos w=0.8u l=0.3u $ 16 access drains and 13 fF of wire, 0.3 um long because wbl rests low, 0.8 um pays XMP2's leakage and lightens d_n
XMN3A wbl d_n wbl_s vss sg13_lv_nmos w=1u l=0.13u $ stacked, sinks the cell pull-up through the access device
XMN3B wbl_s d_n vss vss sg13_lv_nmos w=1u l=0.13u $ stacked
XMP4 wblb d_p vdd vdd sg13_lv_pmos w=1u l=0.3u $ raises wblb for a write of zero, on while wblb rests high so its width costs no leakage
XMN4A wblb d_p wblb_s vss sg13_lv_nmos w=1u l=0.13u $ matches the wbl pull-down
XMN4B wblb_s d_p vss vss sg13_lv_nmos w=1u l=0.13u $ stacked
.ends write_driver
