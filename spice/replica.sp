.subckt replica ph_eval ph_pre replica_en kn0 kn1 kn2 replica_fail far_node vdd vss

* PHASE GATING
XMPN1 precharge_b ph_pre     vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small gates, each drives one minimum device
XMPN2 precharge_b replica_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNN1 precharge_b ph_pre     precharge_stack vss sg13_lv_nmos w=0.3u l=0.13u $ 2x minimum for the two-high stack
XMNN2 precharge_stack replica_en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPPI precharge_n precharge_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u $ off in standby, long to cut leakage, the evaluate is 500 ns
XMNPI precharge_n precharge_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPE1 evaluate_b ph_eval    vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPE2 evaluate_b replica_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNE1 evaluate_b ph_eval    evaluate_stack vss sg13_lv_nmos w=0.3u l=0.13u
XMNE2 evaluate_stack replica_en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPEI evaluate evaluate_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u $ as the precharge inverter
XMNEI evaluate evaluate_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* FAR NODE COPY
XMPRE  far_node precharge_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ far precharge size
XMFOOT foot     evaluate    vss vss sg13_lv_nmos w=1.2u l=0.13u $ far foot size

* LEAKING STACKS
* Bitcell read stack sizes, data one and wordline off. Every device is its own instance, so each draws its own mismatch.
XMD1 far_node vdd stack1 vss sg13_lv_nmos w=0.3u l=0.13u $ bitcell data device, storing one
XMR1 stack1 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u $ bitcell wordline device, off
XMD2 far_node vdd stack2 vss sg13_lv_nmos w=0.3u l=0.13u
XMR2 stack2 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD3 far_node vdd stack3 vss sg13_lv_nmos w=0.3u l=0.13u
XMR3 stack3 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD4 far_node vdd stack4 vss sg13_lv_nmos w=0.3u l=0.13u
XMR4 stack4 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD5 far_node vdd stack5 vss sg13_lv_nmos w=0.3u l=0.13u
XMR5 stack5 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD6 far_node vdd stack6 vss sg13_lv_nmos w=0.3u l=0.13u
XMR6 stack6 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD7 far_node vdd stack7 vss sg13_lv_nmos w=0.3u l=0.13u
XMR7 stack7 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD8 far_node vdd stack8 vss sg13_lv_nmos w=0.3u l=0.13u
XMR8 stack8 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD9 far_node vdd stack9 vss sg13_lv_nmos w=0.3u l=0.13u
XMR9 stack9 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD10 far_node vdd stack10 vss sg13_lv_nmos w=0.3u l=0.13u
XMR10 stack10 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD11 far_node vdd stack11 vss sg13_lv_nmos w=0.3u l=0.13u
XMR11 stack11 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD12 far_node vdd stack12 vss sg13_lv_nmos w=0.3u l=0.13u
XMR12 stack12 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD13 far_node vdd stack13 vss sg13_lv_nmos w=0.3u l=0.13u
XMR13 stack13 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD14 far_node vdd stack14 vss sg13_lv_nmos w=0.3u l=0.13u
XMR14 stack14 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD15 far_node vdd stack15 vss sg13_lv_nmos w=0.3u l=0.13u
XMR15 stack15 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD16 far_node vdd stack16 vss sg13_lv_nmos w=0.3u l=0.13u
XMR16 stack16 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD17 far_node vdd stack17 vss sg13_lv_nmos w=0.3u l=0.13u
XMR17 stack17 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD18 far_node vdd stack18 vss sg13_lv_nmos w=0.3u l=0.13u
XMR18 stack18 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD19 far_node vdd stack19 vss sg13_lv_nmos w=0.3u l=0.13u
XMR19 stack19 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD20 far_node vdd stack20 vss sg13_lv_nmos w=0.3u l=0.13u
XMR20 stack20 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD21 far_node vdd stack21 vss sg13_lv_nmos w=0.3u l=0.13u
XMR21 stack21 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD22 far_node vdd stack22 vss sg13_lv_nmos w=0.3u l=0.13u
XMR22 stack22 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD23 far_node vdd stack23 vss sg13_lv_nmos w=0.3u l=0.13u
XMR23 stack23 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD24 far_node vdd stack24 vss sg13_lv_nmos w=0.3u l=0.13u
XMR24 stack24 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD25 far_node vdd stack25 vss sg13_lv_nmos w=0.3u l=0.13u
XMR25 stack25 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD26 far_node vdd stack26 vss sg13_lv_nmos w=0.3u l=0.13u
XMR26 stack26 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD27 far_node vdd stack27 vss sg13_lv_nmos w=0.3u l=0.13u
XMR27 stack27 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD28 far_node vdd stack28 vss sg13_lv_nmos w=0.3u l=0.13u
XMR28 stack28 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD29 far_node vdd stack29 vss sg13_lv_nmos w=0.3u l=0.13u
XMR29 stack29 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD30 far_node vdd stack30 vss sg13_lv_nmos w=0.3u l=0.13u
XMR30 stack30 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD31 far_node vdd stack31 vss sg13_lv_nmos w=0.3u l=0.13u
XMR31 stack31 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD32 far_node vdd stack32 vss sg13_lv_nmos w=0.3u l=0.13u
XMR32 stack32 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD33 far_node vdd stack33 vss sg13_lv_nmos w=0.3u l=0.13u
XMR33 stack33 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD34 far_node vdd stack34 vss sg13_lv_nmos w=0.3u l=0.13u
XMR34 stack34 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD35 far_node vdd stack35 vss sg13_lv_nmos w=0.3u l=0.13u
XMR35 stack35 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u
XMD36 far_node vdd stack36 vss sg13_lv_nmos w=0.3u l=0.13u
XMR36 stack36 vss foot    vss sg13_lv_nmos w=0.3u l=0.13u

* KEEPER BANK AND SENSE INVERTER
xkeep far_node kn0 kn1 kn2 vdd vss keeper_bank
xsense far_node sense vdd vss sense_inverter

* FALLING-EDGE FLOP
* The master closes two inverter delays after ph_eval falls, well before ph_pre releases the precharge.
XMPCK1 clock_n ph_eval vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, local clock only
XMNCK1 clock_n ph_eval vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPCK2 clock_p clock_n vdd vdd sg13_lv_pmos w=0.3u l=0.2u $ rises at the rising edge, away from the capture, long to cut leakage
XMNCK2 clock_p clock_n vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNMI sense clock_p master vss sg13_lv_nmos w=0.15u l=0.13u $ minimum transmission gates and latch inverters
XMPMI sense clock_n master vdd sg13_lv_pmos w=0.15u l=0.13u
XMPMA master_b master vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNMA master_b master vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPMB master_f master_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u $ feedback only, long to cut leakage
XMNMB master_f master_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNMF master_f clock_n master vss sg13_lv_nmos w=0.15u l=0.13u
XMPMF master_f clock_p master vdd sg13_lv_pmos w=0.15u l=0.13u
XMNSI master_b clock_n slave vss sg13_lv_nmos w=0.15u l=0.13u
XMPSI master_b clock_p slave vdd sg13_lv_pmos w=0.15u l=0.13u
XMPSA slave_b slave vdd vdd sg13_lv_pmos w=0.3u l=0.2u $ one flop edge a microsecond, long to cut leakage
XMNSA slave_b slave vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPSB slave_f slave_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSB slave_f slave_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNSF slave_f clock_p slave vss sg13_lv_nmos w=0.15u l=0.13u
XMPSF slave_f clock_n slave vdd sg13_lv_pmos w=0.15u l=0.13u

* FAIL OUTPUT
* slave_f holds the captured sense output inverted, so the NAND forces a fail while the replica is disabled.
XMPF1 replica_fail slave_f    vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the logic's input and a few fF of wire
XMPF2 replica_fail replica_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNF1 replica_fail slave_f    fail_stack vss sg13_lv_nmos w=0.6u l=0.13u $ two-high stack, matches the pull-up
XMNF2 fail_stack   replica_en vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends replica
