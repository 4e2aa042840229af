.subckt far_segment wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wbl wblb rbla rblb fara farb ffa ffb prefa_n prefb_n footfa footfb splita splitb kn0 kn1 kn2 vdd vss

* CELLS, REGISTERS 4 TO 15
xcell4 wwl4 wbl wblb rwla4 rwlb4 rbla rblb ffa ffb vdd vss bitcell
xcell5 wwl5 wbl wblb rwla5 rwlb5 rbla rblb ffa ffb vdd vss bitcell
xcell6 wwl6 wbl wblb rwla6 rwlb6 rbla rblb ffa ffb vdd vss bitcell
xcell7 wwl7 wbl wblb rwla7 rwlb7 rbla rblb ffa ffb vdd vss bitcell
xcell8 wwl8 wbl wblb rwla8 rwlb8 rbla rblb ffa ffb vdd vss bitcell
xcell9 wwl9 wbl wblb rwla9 rwlb9 rbla rblb ffa ffb vdd vss bitcell
xcell10 wwl10 wbl wblb rwla10 rwlb10 rbla rblb ffa ffb vdd vss bitcell
xcell11 wwl11 wbl wblb rwla11 rwlb11 rbla rblb ffa ffb vdd vss bitcell
xcell12 wwl12 wbl wblb rwla12 rwlb12 rbla rblb ffa ffb vdd vss bitcell
xcell13 wwl13 wbl wblb rwla13 rwlb13 rbla rblb ffa ffb vdd vss bitcell
xcell14 wwl14 wbl wblb rwla14 rwlb14 rbla rblb ffa ffb vdd vss bitcell
xcell15 wwl15 wbl wblb rwla15 rwlb15 rbla rblb ffa ffb vdd vss bitcell

* PORT A
XMPCA fara prefa_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores about 20 fF well inside the low phase
XMFTA ffa  footfa  vss vss sg13_lv_nmos w=0.6u l=0.13u
XMSPA fara splita rbla vss sg13_lv_nmos w=0.6u l=0.13u $ passes the far discharge to the sense node, blocks the near one
XMCPA vss fara vss vss sg13_lv_nmos w=0.5u l=0.8u $ about 5 fF, brings the far node up to the replica node
XMFBPA fba fara vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper feedback, trips near mid-rail
XMFBNA fba fara vss vss sg13_lv_nmos w=0.15u l=0.13u
XMK0A fara fba vdd vdd sg13_lv_pmos w=0.15u l=4u $ fixed leg, one unit
XMS1A k1a kn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ leg switch, negligible drop under a 1 uA unit
XMK1A fara fba k1a vdd sg13_lv_pmos w=0.15u l=4u
XMS2A k2a kn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMK2Aa fara fba k2a vdd sg13_lv_pmos w=0.15u l=4u
XMK2Ab fara fba k2a vdd sg13_lv_pmos w=0.15u l=4u
XMS4A k4a kn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMK4Aa fara fba k4a vdd sg13_lv_pmos w=0.15u l=4u
XMK4Ab fara fba k4a vdd sg13_lv_pmos w=0.15u l=4u
XMK4Ac fara fba k4a vdd sg13_lv_pmos w=0.15u l=4u
XMK4Ad fara fba k4a vdd sg13_lv_pmos w=0.15u l=4u

* PORT B
XMPCB farb prefb_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMFTB ffb  footfb  vss vss sg13_lv_nmos w=0.6u l=0.13u
XMSPB farb splitb rblb vss sg13_lv_nmos w=0.6u l=0.13u
XMCPB vss farb vss vss sg13_lv_nmos w=0.5u l=0.8u
XMFBPB fbb farb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMFBNB fbb farb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMK0B farb fbb vdd vdd sg13_lv_pmos w=0.15u l=4u
XMS1B k1b kn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMK1B farb fbb k1b vdd sg13_lv_pmos w=0.15u l=4u
XMS2B k2b kn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMK2Ba farb fbb k2b vdd sg13_lv_pmos w=0.15u l=4u
XMK2Bb farb fbb k2b vdd sg13_lv_pmos w=0.15u l=4u
XMS4B k4b kn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMK4Ba farb fbb k4b vdd sg13_lv_pmos w=0.15u l=4u
XMK4Bb farb fbb k4b vdd sg13_lv_pmos w=0.15u l=4u
XMK4Bc farb fbb k4b vdd sg13_lv_pmos w=0.15u l=4u
XMK4Bd farb fbb k4b vdd sg13_lv_pmos w=0.15u l=4u
.ends far_segment
