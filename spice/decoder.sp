.subckt decoder a0 a1 a2 a3 en phase wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 far vdd vss

* ADDRESS COMPLEMENTS
XMP_a0 a0_b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.2u              $ three predecoder inputs, long to cut leakage with the address high
XMN_a0 a0_b a0 a0_s vss sg13_lv_nmos w=0.3u l=0.13u            $ stacked, a short NMOS alone leaks four times as much
XMN_a0s a0_s a0 vss vss sg13_lv_nmos w=0.3u l=0.13u            $ stacked
XMP_a1 a1_b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u              $ three predecoder inputs, long to cut leakage with the address high
XMN_a1 a1_b a1 a1_s vss sg13_lv_nmos w=0.3u l=0.13u            $ stacked, a short NMOS alone leaks four times as much
XMN_a1s a1_s a1 vss vss sg13_lv_nmos w=0.3u l=0.13u            $ stacked
XMP_a2 a2_b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.2u              $ three predecoder inputs, long to cut leakage with the address high
XMN_a2 a2_b a2 a2_s vss sg13_lv_nmos w=0.3u l=0.13u            $ stacked, a short NMOS alone leaks four times as much
XMN_a2s a2_s a2 vss vss sg13_lv_nmos w=0.3u l=0.13u            $ stacked
XMP_a3 a3_b a3 vdd vdd sg13_lv_pmos w=0.6u l=0.2u              $ three predecoder inputs, long to cut leakage with the address high
XMN_a3 a3_b a3 a3_s vss sg13_lv_nmos w=0.3u l=0.13u            $ stacked, a short NMOS alone leaks four times as much
XMN_a3s a3_s a3 vss vss sg13_lv_nmos w=0.3u l=0.13u            $ stacked

* PREDECODER A1 A0 WITH ENABLE
XMP_low0_0 low0_b a1_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u      $ parallel pull-up, long because the address path only sets the setup time
XMP_low0_1 low0_b a0_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u      $ parallel pull-up, long because the address path only sets the setup time
XMP_low0_2 low0_b en vdd vdd sg13_lv_pmos w=0.6u l=0.2u     $ a late falling enable must still end the row select, long to cut leakage with the enable high
XMN_low0_0 low0_b a1_b low0_s1 vss sg13_lv_nmos w=0.4u l=0.13u   $ three in series
XMN_low0_1 low0_s1 a0_b low0_s2 vss sg13_lv_nmos w=0.4u l=0.13u  $ three in series
XMN_low0_2 low0_s2 en vss vss sg13_lv_nmos w=0.4u l=0.13u        $ three in series
XMP_low0 low0 low0_b vdd vdd sg13_lv_pmos w=1.5u l=0.3u          $ four row gates, settles in the low phase, long to cut leakage
XMN_low0 low0 low0_b vss vss sg13_lv_nmos w=0.6u l=0.13u         $ half the PMOS width
XMP_low1_0 low1_b a1_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u      $ parallel pull-up, long because the address path only sets the setup time
XMP_low1_1 low1_b a0 vdd vdd sg13_lv_pmos w=0.3u l=0.2u        $ parallel pull-up, long because the address path only sets the setup time
XMP_low1_2 low1_b en vdd vdd sg13_lv_pmos w=0.6u l=0.2u     $ a late falling enable must still end the row select, long to cut leakage with the enable high
XMN_low1_0 low1_b a1_b low1_s1 vss sg13_lv_nmos w=0.4u l=0.13u   $ three in series
XMN_low1_1 low1_s1 a0 low1_s2 vss sg13_lv_nmos w=0.4u l=0.13u    $ three in series
XMN_low1_2 low1_s2 en vss vss sg13_lv_nmos w=0.4u l=0.13u        $ three in series
XMP_low1 low1 low1_b vdd vdd sg13_lv_pmos w=1.5u l=0.3u          $ four row gates, settles in the low phase, long to cut leakage
XMN_low1 low1 low1_b vss vss sg13_lv_nmos w=0.6u l=0.13u         $ half the PMOS width
XMP_low2_0 low2_b a1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u        $ parallel pull-up, long because the address path only sets the setup time
XMP_low2_1 low2_b a0_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u      $ parallel pull-up, long because the address path only sets the setup time
XMP_low2_2 low2_b en vdd vdd sg13_lv_pmos w=0.6u l=0.2u     $ a late falling enable must still end the row select, long to cut leakage with the enable high
XMN_low2_0 low2_b a1 low2_s1 vss sg13_lv_nmos w=0.4u l=0.13u     $ three in series
XMN_low2_1 low2_s1 a0_b low2_s2 vss sg13_lv_nmos w=0.4u l=0.13u  $ three in series
XMN_low2_2 low2_s2 en vss vss sg13_lv_nmos w=0.4u l=0.13u        $ three in series
XMP_low2 low2 low2_b vdd vdd sg13_lv_pmos w=1.5u l=0.3u          $ four row gates, settles in the low phase, long to cut leakage
XMN_low2 low2 low2_b vss vss sg13_lv_nmos w=0.6u l=0.13u         $ half the PMOS width
XMP_low3_0 low3_b a1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u        $ parallel pull-up, long because the address path only sets the setup time
XMP_low3_1 low3_b a0 vdd vdd sg13_lv_pmos w=0.3u l=0.2u        $ parallel pull-up, long because the address path only sets the setup time
XMP_low3_2 low3_b en vdd vdd sg13_lv_pmos w=0.6u l=0.2u     $ a late falling enable must still end the row select, long to cut leakage with the enable high
XMN_low3_0 low3_b a1 low3_s1 vss sg13_lv_nmos w=0.4u l=0.13u     $ three in series
XMN_low3_1 low3_s1 a0 low3_s2 vss sg13_lv_nmos w=0.4u l=0.13u    $ three in series
XMN_low3_2 low3_s2 en vss vss sg13_lv_nmos w=0.4u l=0.13u        $ three in series
XMP_low3 low3 low3_b vdd vdd sg13_lv_pmos w=1.5u l=0.3u          $ four row gates, settles in the low phase, long to cut leakage
XMN_low3 low3 low3_b vss vss sg13_lv_nmos w=0.6u l=0.13u         $ half the PMOS width

* PREDECODER A3 A2
XMP_high0_0 high0_b a3_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u    $ parallel pull-up, long because the address path only sets the setup time
XMP_high0_1 high0_b a2_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u    $ parallel pull-up, long because the address path only sets the setup time
XMN_high0_0 high0_b a3_b high0_s1 vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
XMN_high0_1 high0_s1 a2_b vss vss sg13_lv_nmos w=0.4u l=0.13u    $ two in series
XMP_high0 high0 high0_b vdd vdd sg13_lv_pmos w=1.5u l=0.3u       $ four row gates, settles in the low phase, long to cut leakage
XMN_high0 high0 high0_b vss vss sg13_lv_nmos w=0.6u l=0.13u      $ half the PMOS width
XMP_high1_0 high1_b a3_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u    $ parallel pull-up, long because the address path only sets the setup time
XMP_high1_1 high1_b a2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u      $ parallel pull-up, long because the address path only sets the setup time
XMN_high1_0 high1_b a3_b high1_s1 vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
XMN_high1_1 high1_s1 a2 vss vss sg13_lv_nmos w=0.4u l=0.13u      $ two in series
XMP_high1 high1 high1_b vdd vdd sg13_lv_pmos w=1.5u l=0.3u       $ four row gates, settles in the low phase, long to cut leakage
XMN_high1 high1 high1_b vss vss sg13_lv_nmos w=0.6u l=0.13u      $ half the PMOS width
XMP_high2_0 high2_b a3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u      $ parallel pull-up, long because the address path only sets the setup time
XMP_high2_1 high2_b a2_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u    $ parallel pull-up, long because the address path only sets the setup time
XMN_high2_0 high2_b a3 high2_s1 vss sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XMN_high2_1 high2_s1 a2_b vss vss sg13_lv_nmos w=0.4u l=0.13u    $ two in series
XMP_high2 high2 high2_b vdd vdd sg13_lv_pmos w=1.5u l=0.3u       $ four row gates, settles in the low phase, long to cut leakage
XMN_high2 high2 high2_b vss vss sg13_lv_nmos w=0.6u l=0.13u      $ half the PMOS width
XMP_high3_0 high3_b a3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u      $ parallel pull-up, long because the address path only sets the setup time
XMP_high3_1 high3_b a2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u      $ parallel pull-up, long because the address path only sets the setup time
XMN_high3_0 high3_b a3 high3_s1 vss sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XMN_high3_1 high3_s1 a2 vss vss sg13_lv_nmos w=0.4u l=0.13u      $ two in series
XMP_high3 high3 high3_b vdd vdd sg13_lv_pmos w=1.5u l=0.3u       $ four row gates, settles in the low phase, long to cut leakage
XMN_high3 high3 high3_b vss vss sg13_lv_nmos w=0.6u l=0.13u      $ half the PMOS width

* FAR SEGMENT FLAG
XMP_far0 far a3_b vdd vdd sg13_lv_pmos w=0.8u l=0.2u             $ read_ctrl inputs and wire, long to cut leakage
XMP_far1 far a2_b vdd vdd sg13_lv_pmos w=0.8u l=0.2u             $ read_ctrl inputs and wire, long to cut leakage
XMN_far0 far a3_b far_s vss sg13_lv_nmos w=0.6u l=0.13u          $ two in series
XMN_far1 far_s a2_b vss vss sg13_lv_nmos w=0.6u l=0.13u          $ two in series

* CLOCK AWAKE
* Every high phase charges awake and a deliberately off NMOS drains it, so the
* header stays on through a running low phase and turns off once the clock has
* stopped: after about 0.3 us at ff_hot, 0.5 us at fs_hot, 10 us at tt and
* under a millisecond at the cold corners.
XMP_phase phase_b phase vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ one gate
XMN_phase phase_b phase vss vss sg13_lv_nmos w=0.15u l=0.13u         $ one gate
XMP_set awake phase_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u            $ charges awake within a phase, long so that its off current stays far under the leaker's at sf_cold
XMN_leak awake vss vss vss sg13_lv_nmos w=1u l=1u                    $ the leaker, 1 um long leaks six times as much per micron as 0.13 um at ff_hot

* WORDLINE SUPPLY HEADER
* The drivers draw from a header that follows the enable while the clock runs
* and is off after a stop, so their 16 off pull-ups leak through one stacked
* device in standby at any enable. The phase turns it on again at the first
* edge, which is why a bench that starts from an operating point sees the
* wordlines of that edge a little late.
XMP_en head_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u                 $ header gate only
XMP_awake head_b awake head_p vdd sg13_lv_pmos w=0.3u l=0.13u        $ series pair, turns the header off after a stop, not timed
XMP_wake head_p phase vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ series pair
XMN_en head_b en head_s vss sg13_lv_nmos w=3u l=0.13u                $ turns the header on within 0.2 ns of a late enable
XMN_awake head_s awake vss vss sg13_lv_nmos w=0.6u l=0.13u           $ holds the header on through a low phase, narrow because it is off in standby
XMN_wake head_s phase vss vss sg13_lv_nmos w=3u l=0.13u              $ wakes the header in time for the write wordline at ss_cold
XMP_head wl_vdd head_b vdd vdd sg13_lv_pmos w=25u l=0.2u             $ holds wl_vdd within 0.1 V while a 5 um driver charges its wordline, 0.2 um long to halve the gate that the phase pulls after a stop

* WORDLINE GATES AND DRIVERS
* The phase input sits next to the output, so the lower nodes of a selected
* stack are already discharged when the phase rises.
XMP_wl0_0 wl0_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl0_1 wl0_b low0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl0_2 wl0_b high0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl0_0 wl0_b phase wl0_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl0_1 wl0_s1 low0 wl0_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl0_2 wl0_s2 high0 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl0 wl0 wl0_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl0 wl0 wl0_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl1_0 wl1_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl1_1 wl1_b low1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl1_2 wl1_b high0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl1_0 wl1_b phase wl1_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl1_1 wl1_s1 low1 wl1_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl1_2 wl1_s2 high0 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl1 wl1 wl1_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl1 wl1 wl1_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl2_0 wl2_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl2_1 wl2_b low2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl2_2 wl2_b high0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl2_0 wl2_b phase wl2_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl2_1 wl2_s1 low2 wl2_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl2_2 wl2_s2 high0 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl2 wl2 wl2_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl2 wl2 wl2_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl3_0 wl3_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl3_1 wl3_b low3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl3_2 wl3_b high0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl3_0 wl3_b phase wl3_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl3_1 wl3_s1 low3 wl3_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl3_2 wl3_s2 high0 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl3 wl3 wl3_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl3 wl3 wl3_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl4_0 wl4_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl4_1 wl4_b low0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl4_2 wl4_b high1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl4_0 wl4_b phase wl4_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl4_1 wl4_s1 low0 wl4_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl4_2 wl4_s2 high1 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl4 wl4 wl4_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl4 wl4 wl4_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl5_0 wl5_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl5_1 wl5_b low1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl5_2 wl5_b high1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl5_0 wl5_b phase wl5_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl5_1 wl5_s1 low1 wl5_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl5_2 wl5_s2 high1 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl5 wl5 wl5_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl5 wl5 wl5_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl6_0 wl6_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl6_1 wl6_b low2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl6_2 wl6_b high1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl6_0 wl6_b phase wl6_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl6_1 wl6_s1 low2 wl6_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl6_2 wl6_s2 high1 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl6 wl6 wl6_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl6 wl6 wl6_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl7_0 wl7_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl7_1 wl7_b low3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl7_2 wl7_b high1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl7_0 wl7_b phase wl7_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl7_1 wl7_s1 low3 wl7_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl7_2 wl7_s2 high1 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl7 wl7 wl7_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl7 wl7 wl7_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl8_0 wl8_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl8_1 wl8_b low0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl8_2 wl8_b high2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl8_0 wl8_b phase wl8_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl8_1 wl8_s1 low0 wl8_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl8_2 wl8_s2 high2 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl8 wl8 wl8_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl8 wl8 wl8_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl9_0 wl9_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends the wordline quickly
XMP_wl9_1 wl9_b low1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ parallel pull-up, minimum ratio
XMP_wl9_2 wl9_b high2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ parallel pull-up, minimum ratio
XMN_wl9_0 wl9_b phase wl9_s1 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl9_1 wl9_s1 low1 wl9_s2 vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMN_wl9_2 wl9_s2 high2 vss vss sg13_lv_nmos w=0.7u l=0.13u       $ three in series, sized to the 5 um driver
XMP_wl9 wl9 wl9_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl9 wl9 wl9_b vss vss sg13_lv_nmos w=1u l=0.13u            $ falls before precharge

XMP_wl10_0 wl10_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ ends the wordline quickly
XMP_wl10_1 wl10_b low2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ parallel pull-up, minimum ratio
XMP_wl10_2 wl10_b high2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ parallel pull-up, minimum ratio
XMN_wl10_0 wl10_b phase wl10_s1 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl10_1 wl10_s1 low2 wl10_s2 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl10_2 wl10_s2 high2 vss vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMP_wl10 wl10 wl10_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl10 wl10 wl10_b vss vss sg13_lv_nmos w=1u l=0.13u         $ falls before precharge

XMP_wl11_0 wl11_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ ends the wordline quickly
XMP_wl11_1 wl11_b low3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ parallel pull-up, minimum ratio
XMP_wl11_2 wl11_b high2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ parallel pull-up, minimum ratio
XMN_wl11_0 wl11_b phase wl11_s1 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl11_1 wl11_s1 low3 wl11_s2 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl11_2 wl11_s2 high2 vss vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMP_wl11 wl11 wl11_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl11 wl11 wl11_b vss vss sg13_lv_nmos w=1u l=0.13u         $ falls before precharge

XMP_wl12_0 wl12_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ ends the wordline quickly
XMP_wl12_1 wl12_b low0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ parallel pull-up, minimum ratio
XMP_wl12_2 wl12_b high3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ parallel pull-up, minimum ratio
XMN_wl12_0 wl12_b phase wl12_s1 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl12_1 wl12_s1 low0 wl12_s2 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl12_2 wl12_s2 high3 vss vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMP_wl12 wl12 wl12_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl12 wl12 wl12_b vss vss sg13_lv_nmos w=1u l=0.13u         $ falls before precharge

XMP_wl13_0 wl13_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ ends the wordline quickly
XMP_wl13_1 wl13_b low1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ parallel pull-up, minimum ratio
XMP_wl13_2 wl13_b high3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ parallel pull-up, minimum ratio
XMN_wl13_0 wl13_b phase wl13_s1 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl13_1 wl13_s1 low1 wl13_s2 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl13_2 wl13_s2 high3 vss vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMP_wl13 wl13 wl13_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl13 wl13 wl13_b vss vss sg13_lv_nmos w=1u l=0.13u         $ falls before precharge

XMP_wl14_0 wl14_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ ends the wordline quickly
XMP_wl14_1 wl14_b low2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ parallel pull-up, minimum ratio
XMP_wl14_2 wl14_b high3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ parallel pull-up, minimum ratio
XMN_wl14_0 wl14_b phase wl14_s1 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl14_1 wl14_s1 low2 wl14_s2 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl14_2 wl14_s2 high3 vss vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMP_wl14 wl14 wl14_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl14 wl14 wl14_b vss vss sg13_lv_nmos w=1u l=0.13u         $ falls before precharge

XMP_wl15_0 wl15_b phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ ends the wordline quickly
XMP_wl15_1 wl15_b low3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ parallel pull-up, minimum ratio
XMP_wl15_2 wl15_b high3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ parallel pull-up, minimum ratio
XMN_wl15_0 wl15_b phase wl15_s1 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl15_1 wl15_s1 low3 wl15_s2 vss sg13_lv_nmos w=0.7u l=0.13u  $ three in series, sized to the 5 um driver
XMN_wl15_2 wl15_s2 high3 vss vss sg13_lv_nmos w=0.7u l=0.13u     $ three in series, sized to the 5 um driver
XMP_wl15 wl15 wl15_b wl_vdd vdd sg13_lv_pmos w=5u l=0.13u $ 32 access gates and 28 fF of drawn wire, 90% within 0.2 ns of midswing
XMN_wl15 wl15 wl15_b vss vss sg13_lv_nmos w=1u l=0.13u         $ falls before precharge

.ends
