.subckt cal_header rst_n logic_code0 logic_code1 logic_code2 logic_done logic_replica_en
+ code0 code1 code2 done replica_en vdd_logic vdd vss

* SLEEP LATCH
* Set by the logic's done, cleared while rst_n is low, and reset wins. Once set it holds
* without the logic, whose outputs fall when the header turns off.
XMPS1 sleep_b rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u             $ clears during reset, long because it is off once calibrated
XMPS2 sleep_b logic_done set_p vdd sg13_lv_pmos w=0.15u l=0.3u      $ series pair
XMPS3 set_p done vdd vdd sg13_lv_pmos w=0.15u l=0.3u                $ series pair
XMNS1 sleep_b rst_n set_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNS2 set_n logic_done vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNS3 set_n done vss vss sg13_lv_nmos w=0.3u l=0.13u                $ holds the latch
XMPD done sleep_b vdd vdd sg13_lv_pmos w=1u l=0.13u                $ header gate and latch clocks, about 60 fF, on in standby
XMND done sleep_b done_stack vss sg13_lv_nmos w=0.3u l=0.13u        $ stacked, off once calibrated
XMNDS done_stack sleep_b vss vss sg13_lv_nmos w=0.3u l=0.13u        $ stacked

* LOGIC SUPPLY HEADER
* Each clock edge dips the logic's rail by about 0.17 V at tt. A wider header buys little there,
* because the cells take each edge's charge from their own capacitance first.
XMHEAD vdd_logic done vdd vdd sg13_lv_pmos w=12u l=0.3u             $ about 0.35 kohm on, long for about 5 nA off at ff_hot

* CODE LATCHES
* Transparent while the logic runs, closed from calibration on. The pass gate is the only device
* that sees the falling logic output.
XMT0N logic_code0 sleep_b code0 vss sg13_lv_nmos w=0.15u l=0.13u
XMT0P logic_code0 done code0 vdd sg13_lv_pmos w=0.15u l=0.13u
XMI0P code0_b code0 vdd vdd sg13_lv_pmos w=0.15u l=0.3u
XMI0N code0_b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMF0P fb0_p code0_b vdd vdd sg13_lv_pmos w=0.15u l=0.3u             $ feedback, on while closed
XMF0PC code0 sleep_b fb0_p vdd sg13_lv_pmos w=0.15u l=0.3u
XMF0NC code0 done fb0_n vss sg13_lv_nmos w=0.15u l=0.13u
XMF0N fb0_n code0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMT1N logic_code1 sleep_b code1 vss sg13_lv_nmos w=0.15u l=0.13u    $ as bit 0
XMT1P logic_code1 done code1 vdd sg13_lv_pmos w=0.15u l=0.13u
XMI1P code1_b code1 vdd vdd sg13_lv_pmos w=0.15u l=0.3u
XMI1N code1_b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMF1P fb1_p code1_b vdd vdd sg13_lv_pmos w=0.15u l=0.3u
XMF1PC code1 sleep_b fb1_p vdd sg13_lv_pmos w=0.15u l=0.3u
XMF1NC code1 done fb1_n vss sg13_lv_nmos w=0.15u l=0.13u
XMF1N fb1_n code1_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMT2N logic_code2 sleep_b code2 vss sg13_lv_nmos w=0.15u l=0.13u    $ as bit 0
XMT2P logic_code2 done code2 vdd sg13_lv_pmos w=0.15u l=0.13u
XMI2P code2_b code2 vdd vdd sg13_lv_pmos w=0.15u l=0.3u
XMI2N code2_b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMF2P fb2_p code2_b vdd vdd sg13_lv_pmos w=0.15u l=0.3u
XMF2PC code2 sleep_b fb2_p vdd sg13_lv_pmos w=0.15u l=0.3u
XMF2NC code2 done fb2_n vss sg13_lv_nmos w=0.15u l=0.13u
XMF2N fb2_n code2_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* REPLICA ENABLE
* Forced low once calibrated, so the falling logic output reaches no always-on gate.
XMRP1 replica_en_b logic_replica_en vdd vdd sg13_lv_pmos w=0.15u l=0.3u
XMRP2 replica_en_b sleep_b vdd vdd sg13_lv_pmos w=0.15u l=0.3u
XMRN1 replica_en_b logic_replica_en replica_stack vss sg13_lv_nmos w=0.3u l=0.13u
XMRN2 replica_stack sleep_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMRI replica_en replica_en_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u     $ drives the replica's enable, long because it is off once calibrated
XMRIN replica_en replica_en_b vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends cal_header
