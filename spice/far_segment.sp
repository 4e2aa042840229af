.subckt far_segment wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wbl wblb rbla rblb fara farb ffa ffb prefa_n prefb_n footfa footfb splita splitb kn0 kn1 kn2 vdd vss

* CELLS, REGISTERS 4 TO 15
xcell4 wwl4 wbl wblb rwla4 rwlb4 fara farb ffa ffb vdd vss bitcell
xcell5 wwl5 wbl wblb rwla5 rwlb5 fara farb ffa ffb vdd vss bitcell
xcell6 wwl6 wbl wblb rwla6 rwlb6 fara farb ffa ffb vdd vss bitcell
xcell7 wwl7 wbl wblb rwla7 rwlb7 fara farb ffa ffb vdd vss bitcell
xcell8 wwl8 wbl wblb rwla8 rwlb8 fara farb ffa ffb vdd vss bitcell
xcell9 wwl9 wbl wblb rwla9 rwlb9 fara farb ffa ffb vdd vss bitcell
xcell10 wwl10 wbl wblb rwla10 rwlb10 fara farb ffa ffb vdd vss bitcell
xcell11 wwl11 wbl wblb rwla11 rwlb11 fara farb ffa ffb vdd vss bitcell
xcell12 wwl12 wbl wblb rwla12 rwlb12 fara farb ffa ffb vdd vss bitcell
xcell13 wwl13 wbl wblb rwla13 rwlb13 fara farb ffa ffb vdd vss bitcell
xcell14 wwl14 wbl wblb rwla14 rwlb14 fara farb ffa ffb vdd vss bitcell
xcell15 wwl15 wbl wblb rwla15 rwlb15 fara farb ffa ffb vdd vss bitcell

* PORT A
XMPCA fara prefa_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores about 20 fF well inside the low phase
XMFTA ffa  footfa  vss vss sg13_lv_nmos w=1.2u l=0.13u $ four times a stack device, so the foot costs little of the read current
XMSPA fara splita rbla vss sg13_lv_nmos w=1.2u l=0.13u $ passes the far discharge to the sense node once fara is a threshold down, blocks the near one
xkeepa fara kn0 kn1 kn2 vdd vss keeper_bank

* PORT B
XMPCB farb prefb_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ matches port A
XMFTB ffb  footfb  vss vss sg13_lv_nmos w=1.2u l=0.13u $ matches port A
XMSPB farb splitb rblb vss sg13_lv_nmos w=1.2u l=0.13u $ matches port A
xkeepb farb kn0 kn1 kn2 vdd vss keeper_bank
.ends far_segment
