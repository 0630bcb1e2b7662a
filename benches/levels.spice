havenslope levels: five back-to-back conversions across the range

* Besides the codes, the deck prints Vds - Vdsat of the input pair and the tail of the preamp
* (headroom_m1_N, headroom_m2_N, headroom_tail_N) at each conversion's ideal crossing, and the
* same at the last auto-zero clock of the first conversion (headroom_*_az).

.include include/stimulus.spice
.include include/column.spice

* HEADROOM REPLICAS
.include include/preamp_replicas.spice
Xreplicas xadc.xcomparator.xpreamp.g_col xadc.xcomparator.xpreamp.g_ramp xadc.xcomparator.xpreamp.tail
+ xadc.xcomparator.xpreamp.d1 xadc.xcomparator.o1 xadc.nbias 0 preamp_replicas

* CONVERSIONS
.include include/five_levels.spice

* FIGURES
* ideal crossing of each ramp, and the clock before the loop opens
.csparam az_time = {start_1 + 56*tclk}
.csparam cross_1 = {start_1 + (67 + code_1 + 0.5)*tclk}
.csparam cross_2 = {start_2 + (67 + code_2 + 0.5)*tclk}
.csparam cross_3 = {start_3 + (67 + code_3 + 0.5)*tclk}
.csparam cross_4 = {start_4 + (67 + code_4 + 0.5)*tclk}
.csparam cross_5 = {start_5 + (67 + code_5 + 0.5)*tclk}

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(pd) v(ready)
.save v(xadc.xcomparator.xpreamp.d1) v(xadc.xcomparator.xpreamp.tail) v(xadc.xcomparator.o1)
.save @m.xreplicas.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xreplicas.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xreplicas.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.tran 1n {stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* PAIR AND TAIL HEADROOM
let m1 = v(xadc.xcomparator.xpreamp.d1) - v(xadc.xcomparator.xpreamp.tail) - @m.xreplicas.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2 = v(xadc.xcomparator.o1) - v(xadc.xcomparator.xpreamp.tail) - @m.xreplicas.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail = v(xadc.xcomparator.xpreamp.tail) - @m.xreplicas.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran headroom_m1_az find m1 at=$&az_time
meas tran headroom_m2_az find m2 at=$&az_time
meas tran headroom_tail_az find tail at=$&az_time
meas tran headroom_m1_1 find m1 at=$&cross_1
meas tran headroom_m2_1 find m2 at=$&cross_1
meas tran headroom_tail_1 find tail at=$&cross_1
meas tran headroom_m1_2 find m1 at=$&cross_2
meas tran headroom_m2_2 find m2 at=$&cross_2
meas tran headroom_tail_2 find tail at=$&cross_2
meas tran headroom_m1_3 find m1 at=$&cross_3
meas tran headroom_m2_3 find m2 at=$&cross_3
meas tran headroom_tail_3 find tail at=$&cross_3
meas tran headroom_m1_4 find m1 at=$&cross_4
meas tran headroom_m2_4 find m2 at=$&cross_4
meas tran headroom_tail_4 find tail at=$&cross_4
meas tran headroom_m1_5 find m1 at=$&cross_5
meas tran headroom_m2_5 find m2 at=$&cross_5
meas tran headroom_tail_5 find tail at=$&cross_5

* The table is resampled at 1 ns to keep it small. The code bits settle with valid, well before
* they are read 2 ns after its edge.
linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(pd) v(ready)
wrdata digital.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(pd) v(ready)
.endc

.end
