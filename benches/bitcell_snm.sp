* The bitcell with its cross-coupled loop opened by two series noise sources, for the hold margin.
* Devices and sizes equal spice/bitcell.sp, which tests/test_margins.py checks.
.subckt bitcell_snm wwl wbl wblb rwla rwlb rbla rblb fa fb noise vdd vss

* NOISE SOURCES
* The first inverter sees qb raised by the noise and the second sees q lowered by it, so a positive
* noise voltage pushes a stored one towards zero and a negative one pushes a stored zero up.
eqb qb_gate qb noise vss 1
eq  q_gate  q  vss noise 1

* STORAGE
XMPQ   q   qb_gate vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMNQ   q   qb_gate nq  vss sg13_lv_nmos w=0.15u l=0.13u
XMNQS  nq  qb_gate vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPQB  qb  q_gate  vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMNQB  qb  q_gate  nqb vss sg13_lv_nmos w=0.15u l=0.13u
XMNQBS nqb q_gate  vss vss sg13_lv_nmos w=0.15u l=0.13u

* WRITE ACCESS
XMWA  wbl  wwl wa  vss sg13_lv_nmos w=0.3u l=0.13u
XMWAS wa   wwl q   vss sg13_lv_nmos w=0.3u l=0.13u
XMWB  wblb wwl wb  vss sg13_lv_nmos w=0.3u l=0.13u
XMWBS wb   wwl qb  vss sg13_lv_nmos w=0.3u l=0.13u

* READ STACKS
XMDA rbla q    sa vss sg13_lv_nmos w=0.3u l=0.13u
XMRA sa   rwla fa vss sg13_lv_nmos w=0.3u l=0.13u
XMDB rblb q    sb vss sg13_lv_nmos w=0.3u l=0.13u
XMRB sb   rwlb fb vss sg13_lv_nmos w=0.3u l=0.13u
.ends bitcell_snm
