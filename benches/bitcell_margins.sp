MBAK bitcell write margin, hold static noise margin and retention voltage over ten cells a run

* CELLS
.include $ROOT/spice/bitcell.sp
.include $ROOT/spice/write_driver.sp
.include $ROOT/benches/bitcell_snm.sp

* SWEEP AND ITS SOURCES
* Every source below follows the one swept voltage. Its negative part sets each cell's state, and
* each setting source is exactly zero over the measured part (sweep 0 and up), so a failed step
* that restarts from a fresh operating point shows as a wrong state at sweep 0.
vsweep sweep 0 0
vdd vdd 0 {vdd}

* WRITE CELLS
* A current into q sets the state opposite to the data below -0.3 V and is exactly zero from there
* on. The wordline follows the sweep from 0 V. The data is held for the whole sweep, because the
* driver's gain turns a data step into a failed sweep point.
vwriting writing 0 1
vdata data 0 {vdd}
vpreset preset 0 1
bwwl wwl 0 v = v(writing)*max(v(sweep), 0)
xdriver0 data wbl0 wblb0 vdd 0 write_driver
xwrite0 wwl wbl0 wblb0 0 0 vdd vdd 0 0 vdd 0 bitcell
bset0 xwrite0.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver1 data wbl1 wblb1 vdd 0 write_driver
xwrite1 wwl wbl1 wblb1 0 0 vdd vdd 0 0 vdd 0 bitcell
bset1 xwrite1.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver2 data wbl2 wblb2 vdd 0 write_driver
xwrite2 wwl wbl2 wblb2 0 0 vdd vdd 0 0 vdd 0 bitcell
bset2 xwrite2.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver3 data wbl3 wblb3 vdd 0 write_driver
xwrite3 wwl wbl3 wblb3 0 0 vdd vdd 0 0 vdd 0 bitcell
bset3 xwrite3.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver4 data wbl4 wblb4 vdd 0 write_driver
xwrite4 wwl wbl4 wblb4 0 0 vdd vdd 0 0 vdd 0 bitcell
bset4 xwrite4.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver5 data wbl5 wblb5 vdd 0 write_driver
xwrite5 wwl wbl5 wblb5 0 0 vdd vdd 0 0 vdd 0 bitcell
bset5 xwrite5.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver6 data wbl6 wblb6 vdd 0 write_driver
xwrite6 wwl wbl6 wblb6 0 0 vdd vdd 0 0 vdd 0 bitcell
bset6 xwrite6.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver7 data wbl7 wblb7 vdd 0 write_driver
xwrite7 wwl wbl7 wblb7 0 0 vdd vdd 0 0 vdd 0 bitcell
bset7 xwrite7.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver8 data wbl8 wblb8 vdd 0 write_driver
xwrite8 wwl wbl8 wblb8 0 0 vdd vdd 0 0 vdd 0 bitcell
bset8 xwrite8.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)
xdriver9 data wbl9 wblb9 vdd 0 write_driver
xwrite9 wwl wbl9 wblb9 0 0 vdd vdd 0 0 vdd 0 bitcell
bset9 xwrite9.q 0 i = v(writing)*v(preset)*100u*min(max((-0.3 - v(sweep))/0.1, 0), 1)

* HOLD CELLS
* Standby: every wordline low, the write driver's rest levels on the write bitlines. vpolarity
* picks the state, vretention turns the sweep from noise into supply.
* Each group rests while the other is swept, because a cell that flips can fail a sweep point, and
* the restart from a fresh operating point sets every latch in the deck afresh.
vholding holding 0 0
vpolarity polarity 0 1
vretention retention 0 0
bnoise noise 0 v = v(holding)*v(polarity)*(min(v(sweep), 0) + (1 - v(retention))*max(v(sweep), 0))
bcell cell 0 v = {vdd} - v(holding)*v(retention)*max(v(sweep), 0)

xhold0 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold1 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold2 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold3 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold4 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold5 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold6 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold7 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold8 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm
xhold9 0 0 cell 0 0 cell cell 0 0 noise cell 0 bitcell_snm

.csparam supply = {vdd}

* SOLVER
* A sweep point that fails its iteration limit restarts by gmin stepping, which sets every latch
* afresh. More iterations keep most points on the path from the one before. A restart can still
* set a cell early into the state that the sweep drives it to, which lowers a margin found and
* raises a retention voltage, never the other way.
.option itl2=500

.control
set num_threads=1
set numdgt=8
set wr_singlescale
set wr_vecnames
set wr_ascii
let last = supply - 0.02

* WRITE MARGIN, BOTH DIRECTIONS
dc vsweep -0.6 $&supply 0.004
wrdata margins_write1.dat v(wwl) v(xwrite0.q) v(xwrite0.qb) v(xwrite1.q) v(xwrite1.qb) v(xwrite2.q) v(xwrite2.qb) v(xwrite3.q) v(xwrite3.qb) v(xwrite4.q) v(xwrite4.qb) v(xwrite5.q) v(xwrite5.qb) v(xwrite6.q) v(xwrite6.qb) v(xwrite7.q) v(xwrite7.qb) v(xwrite8.q) v(xwrite8.qb) v(xwrite9.q) v(xwrite9.qb)
alter vdata dc = 0
alter vpreset dc = -1
dc vsweep -0.6 $&supply 0.004
wrdata margins_write0.dat v(wwl) v(xwrite0.q) v(xwrite0.qb) v(xwrite1.q) v(xwrite1.qb) v(xwrite2.q) v(xwrite2.qb) v(xwrite3.q) v(xwrite3.qb) v(xwrite4.q) v(xwrite4.qb) v(xwrite5.q) v(xwrite5.qb) v(xwrite6.q) v(xwrite6.qb) v(xwrite7.q) v(xwrite7.qb) v(xwrite8.q) v(xwrite8.qb) v(xwrite9.q) v(xwrite9.qb)

* HOLD MARGIN, BOTH LOBES
alter vwriting dc = 0
alter vholding dc = 1
dc vsweep -$&supply $&supply 0.004
wrdata margins_hold1.dat v(noise) v(xhold0.q) v(xhold0.qb) v(xhold1.q) v(xhold1.qb) v(xhold2.q) v(xhold2.qb) v(xhold3.q) v(xhold3.qb) v(xhold4.q) v(xhold4.qb) v(xhold5.q) v(xhold5.qb) v(xhold6.q) v(xhold6.qb) v(xhold7.q) v(xhold7.qb) v(xhold8.q) v(xhold8.qb) v(xhold9.q) v(xhold9.qb)
alter vpolarity dc = -1
dc vsweep -$&supply $&supply 0.004
wrdata margins_hold0.dat v(noise) v(xhold0.q) v(xhold0.qb) v(xhold1.q) v(xhold1.qb) v(xhold2.q) v(xhold2.qb) v(xhold3.q) v(xhold3.qb) v(xhold4.q) v(xhold4.qb) v(xhold5.q) v(xhold5.qb) v(xhold6.q) v(xhold6.qb) v(xhold7.q) v(xhold7.qb) v(xhold8.q) v(xhold8.qb) v(xhold9.q) v(xhold9.qb)

* RETENTION, BOTH STATES
alter vretention dc = 1
dc vsweep -$&supply $&last 0.004
wrdata margins_retention0.dat v(cell) v(xhold0.q) v(xhold0.qb) v(xhold1.q) v(xhold1.qb) v(xhold2.q) v(xhold2.qb) v(xhold3.q) v(xhold3.qb) v(xhold4.q) v(xhold4.qb) v(xhold5.q) v(xhold5.qb) v(xhold6.q) v(xhold6.qb) v(xhold7.q) v(xhold7.qb) v(xhold8.q) v(xhold8.qb) v(xhold9.q) v(xhold9.qb)
alter vpolarity dc = 1
dc vsweep -$&supply $&last 0.004
wrdata margins_retention1.dat v(cell) v(xhold0.q) v(xhold0.qb) v(xhold1.q) v(xhold1.qb) v(xhold2.q) v(xhold2.qb) v(xhold3.q) v(xhold3.qb) v(xhold4.q) v(xhold4.qb) v(xhold5.q) v(xhold5.qb) v(xhold6.q) v(xhold6.qb) v(xhold7.q) v(xhold7.qb) v(xhold8.q) v(xhold8.qb) v(xhold9.q) v(xhold9.qb)
.endc
.end
