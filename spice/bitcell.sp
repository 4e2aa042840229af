.subckt bitcell wwl wbl wblb rwla rwlb rbla rblb fa fb vdd vss

* STORAGE
XMPQ  q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.2u $ longer than minimum, cuts PMOS leakage and eases the write
XMNQ  q  qb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, no read current flows through it
XMPQB qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.2u
XMNQB qb q  vss vss sg13_lv_nmos w=0.15u l=0.13u

* WRITE ACCESS
XMWA wbl  wwl q  vss sg13_lv_nmos w=0.3u l=0.13u $ 2x the pull-up width with twice its mobility wins the write
XMWB wblb wwl qb vss sg13_lv_nmos w=0.3u l=0.13u

* READ STACKS
* The data device sits on the bitline side, so a zero read shares no charge with the stack's middle node.
XMDA rbla q   sa vss sg13_lv_nmos w=0.3u l=0.13u $ with the wordline device, about 60 uA at tt
XMRA sa   rwla fa vss sg13_lv_nmos w=0.3u l=0.13u
XMDB rblb q   sb vss sg13_lv_nmos w=0.3u l=0.13u
XMRB sb   rwlb fb vss sg13_lv_nmos w=0.3u l=0.13u
.ends bitcell
