.subckt keeper_bank node kn0 kn1 kn2 vdd vss

* FEEDBACK INVERTER
XMFBP feedback node vdd vdd sg13_lv_pmos w=0.3u l=0.3u $ long, off in standby with the node precharged
XMFBN feedback node vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds the keepers on

* LEGS
* Every leg is the same 0.15/4 um unit in the same orientation, so the code steps stay equal.
XMK0 node feedback vdd vdd sg13_lv_pmos w=0.15u l=4u $ fixed leg, one unit, about 1 uA at 340 mV across it
XMS1 leg1 kn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ leg switch, negligible drop under a 1 uA unit
XMK1 node feedback leg1 vdd sg13_lv_pmos w=0.15u l=4u $ one unit
XMS2 leg2 kn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ leg switch
XMK2A node feedback leg2 vdd sg13_lv_pmos w=0.15u l=4u $ one unit
XMK2B node feedback leg2 vdd sg13_lv_pmos w=0.15u l=4u $ one unit
XMS4 leg4 kn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ leg switch
XMK4A node feedback leg4 vdd sg13_lv_pmos w=0.15u l=4u $ one unit
XMK4B node feedback leg4 vdd sg13_lv_pmos w=0.15u l=4u $ one unit
XMK4C node feedback leg4 vdd sg13_lv_pmos w=0.15u l=4u $ one unit
XMK4D node feedback leg4 vdd sg13_lv_pmos w=0.15u l=4u $ one unit
.ends keeper_bank
