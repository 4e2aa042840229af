.subckt bitcell wwl wbl wblb rwla rwlb rbla rblb fa fb vdd vss

* STORAGE
* The pull-downs are stacks of two minimum devices, because a longer NMOS leaks more in this kit.
XMPQ   q   qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ long, leaks a quarter of a 0.2 um device and eases the write
XMNQ   q   qb nq  vss sg13_lv_nmos w=0.15u l=0.13u $ stacked, a quarter of the leakage of one device
XMNQS  nq  qb vss vss sg13_lv_nmos w=0.15u l=0.13u $ stacked
XMPQB  qb  q  vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ matches XMPQ
XMNQB  qb  q  nqb vss sg13_lv_nmos w=0.15u l=0.13u $ matches XMNQ
XMNQBS nqb q  vss vss sg13_lv_nmos w=0.15u l=0.13u $ matches XMNQS

* WRITE ACCESS
* A stacked pair still overpowers the long pull-up, and one side of every cell storing one leaks
* into a write bitline in standby.
XMWA  wbl  wwl wa  vss sg13_lv_nmos w=0.3u l=0.13u $ stacked, 0.3 um so the pair wins the write at ss_cold
XMWAS wa   wwl q   vss sg13_lv_nmos w=0.3u l=0.13u $ stacked
XMWB  wblb wwl wb  vss sg13_lv_nmos w=0.3u l=0.13u $ matches XMWA
XMWBS wb   wwl qb  vss sg13_lv_nmos w=0.3u l=0.13u $ matches XMWAS

* READ STACKS
* The data device sits on the bitline side, so a zero read shares no charge with the stack's middle node.
XMDA rbla q   sa vss sg13_lv_nmos w=0.3u l=0.13u $ with the wordline device, about 60 uA at tt
XMRA sa   rwla fa vss sg13_lv_nmos w=0.3u l=0.13u $ same width as the data device
XMDB rblb q   sb vss sg13_lv_nmos w=0.3u l=0.13u $ port B matches port A
XMRB sb   rwlb fb vss sg13_lv_nmos w=0.3u l=0.13u $ port B matches port A
.ends bitcell
