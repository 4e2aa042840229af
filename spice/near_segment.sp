.subckt near_segment wwl0 wwl1 wwl2 wwl3 rwla0 rwla1 rwla2 rwla3 rwlb0 rwlb1 rwlb2 rwlb3
+ wbl wblb rbla rblb fna fnb prena_n prenb_n footna footnb senseda sensedb vdd vss

* CELLS, REGISTERS 0 TO 3
xcell0 wwl0 wbl wblb rwla0 rwlb0 rbla rblb fna fnb vdd vss bitcell
xcell1 wwl1 wbl wblb rwla1 rwlb1 rbla rblb fna fnb vdd vss bitcell
xcell2 wwl2 wbl wblb rwla2 rwlb2 rbla rblb fna fnb vdd vss bitcell
xcell3 wwl3 wbl wblb rwla3 rwlb3 rbla rblb fna fnb vdd vss bitcell

* PORT A
XMPCA rbla prena_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores about 10 fF well inside the low phase
XMFTA fna  footna  vss vss sg13_lv_nmos w=0.6u l=0.13u $ twice a stack device, so the foot costs little of the read current
XMKPA rbla senseda vdd vdd sg13_lv_pmos w=0.15u l=4u $ one keeper unit, about 1 uA against a 60 uA stack

* PORT B
XMPCB rblb prenb_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMFTB fnb  footnb  vss vss sg13_lv_nmos w=0.6u l=0.13u
XMKPB rblb sensedb vdd vdd sg13_lv_pmos w=0.15u l=4u
.ends near_segment
