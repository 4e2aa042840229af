.subckt clock_gen clk ph_eval ph_pre ph_latch wpulse clk_in_n vdd vss

* INPUT BUFFER
XMP1 clk_b clk vdd vdd sg13_lv_pmos w=3u l=0.13u         $ small load on the clk pin
XMN1 clk_b clk vss vss sg13_lv_nmos w=1.5u l=0.13u         $ half the PMOS width
XMP2 clk_buf clk_b vdd vdd sg13_lv_pmos w=4.7u l=0.2u    $ drives four branches, 0.2 um long leaks half as much as 0.15 um
XMN2 clk_buf clk_b vss vss sg13_lv_nmos w=2u l=0.13u     $ ends the phases

* EVALUATE PHASE
XMP3 eval_b clk_buf vdd vdd sg13_lv_pmos w=3u l=0.13u    $ fan-out three into the drivers
XMN3 eval_b clk_buf vss vss sg13_lv_nmos w=2u l=0.13u    $ pulls the long ph_eval driver gate
XMP4 ph_eval eval_b vdd vdd sg13_lv_pmos w=11u l=0.18u   $ two decoders, two read_ctrl, replica and wire, long to cut leakage
XMN4 ph_eval eval_b vss vss sg13_lv_nmos w=4u l=0.13u    $ fast fall ends the wordlines
XMP5 ph_latch eval_b vdd vdd sg13_lv_pmos w=2.4u l=0.3u  $ two read_ctrl gates and wire, opens the latches well ahead of the data, long to cut leakage
XMN5 ph_latch eval_b vss vss sg13_lv_nmos w=1u l=0.13u   $ falls with ph_eval

* INPUT LATCH CLOCK
XMP6 clk_in_n clk_buf vdd vdd sg13_lv_pmos w=6u l=0.13u  $ 31 latches and wire
XMN6 clk_in_n clk_buf in_stack vss sg13_lv_nmos w=5u l=0.13u $ closes the latches, stacked because clk_in_n rests high
XMN6S in_stack clk_buf vss vss sg13_lv_nmos w=5u l=0.13u $ stacked

* PRECHARGE RELEASE DELAY
* The delay lines use long channels because their delay then moves little
* across corners.
XMP7 pre_delay clk_b vdd vdd sg13_lv_pmos w=0.3u l=1.3u          $ sets the precharge lag
XMN7 pre_delay clk_b vss vss sg13_lv_nmos w=0.15u l=1.3u         $ sets the precharge lag
XMP8 clk_b_late pre_delay vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ restores the edge
XMN8 clk_b_late pre_delay vss vss sg13_lv_nmos w=0.3u l=0.13u    $ restores the edge

* PRECHARGE PHASE
* ph_pre is clk or its delayed copy, so it rises two stages ahead of ph_eval
* and falls a delay line after it.
XMP10 ph_pre clk_b vdd vdd sg13_lv_pmos w=7u l=0.2u         $ two read_ctrl, replica and wire, 0.2 um long leaks half as much as 0.15 um
XMP11 ph_pre clk_b_late vdd vdd sg13_lv_pmos w=2u l=0.3u    $ only holds ph_pre through the precharge lag, long to cut leakage
XMN10 ph_pre clk_b pre_stack vss sg13_lv_nmos w=5u l=0.13u  $ series pair, twice the inverter width
XMN11 pre_stack clk_b_late vss vss sg13_lv_nmos w=5u l=0.13u $ series pair, twice the inverter width

* WRITE PULSE DELAY
* The two stages that are off in standby pull down through one long device. A
* stack of three short ones leaked less, but its inner nodes floated below
* ground while the stage was off, and the macro bench stopped with a timestep
* too small as clk_b_end rose after a falling edge at the cold corners.
XMP12 write_delay_a clk_b_late vdd vdd sg13_lv_pmos w=0.3u l=1u $ sets the pulse width
XMN12 write_delay_a clk_b_late vss vss sg13_lv_nmos w=0.15u l=1u $ sets the pulse width
XMP13 write_delay_b write_delay_a vdd vdd sg13_lv_pmos w=0.3u l=1u $ sets the pulse width
XMN13 write_delay_b write_delay_a vss vss sg13_lv_nmos w=0.15u l=0.75u $ sets the pulse width, as long as three 0.25 um devices in series
XMP14 write_delay_c write_delay_b vdd vdd sg13_lv_pmos w=0.3u l=1u $ sets the pulse width
XMN14 write_delay_c write_delay_b vss vss sg13_lv_nmos w=0.15u l=1u $ sets the pulse width
XMP15 clk_b_end write_delay_c vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ returns clk_b_end after a falling edge, on in standby; 0.5 um halves its gate on write_delay_c, which ends the pulse 0.19 ns sooner at ss_cold
XMN15 clk_b_end write_delay_c vss vss sg13_lv_nmos w=0.15u l=0.75u $ sets the pulse width, as long as three 0.25 um devices in series

* WRITE PULSE
* Gating with clk_buf ends the pulse at the falling edge at the latest.
XMP16 write_b clk_buf vdd vdd sg13_lv_pmos w=1u l=0.13u     $ drives the pulse inverter
XMP17 write_b clk_b_end vdd vdd sg13_lv_pmos w=1u l=0.13u   $ drives the pulse inverter
XMN16 write_b clk_buf write_stack vss sg13_lv_nmos w=1u l=0.13u $ series pair
XMN17 write_stack clk_b_end vss vss sg13_lv_nmos w=1u l=0.13u   $ series pair
XMP18 wpulse write_b vdd vdd sg13_lv_pmos w=5u l=0.2u       $ write decoder phase input and wire, long to cut leakage
XMN18 wpulse write_b vss vss sg13_lv_nmos w=2u l=0.13u      $ half the PMOS width

.ends
