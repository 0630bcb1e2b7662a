preamp headroom over the input range

.param plate_rest = 0.7  $ replaced by the settled vaz of a first run
.param t_open = 3u
.param t_bottom = 3.3u
.param t_start = 3.6u
.param t_sweep = 10u
.param t_stop = {t_start + t_sweep}
.csparam t_start = {t_start}
.csparam t_stop = {t_stop}
.csparam t_end = {t_stop + 200n}
.param tedge = 100p
.param high = {dvdd}

.include ../circuits/bias.spice
.include ../circuits/preamp.spice
.include ../circuits/gain_stage.spice

* SUPPLIES
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* BLOCKS
Xbias vdd vss bias_en bias_en_n nbias pbias vpre vaz bias
Xpre vdd vss plate_col plate_ramp hold hold_ref vpre preset_n nbias bias_en o1 preamp
Xinv1 vdd vss o1 o2 nbias pbias bias_en_n bias_en gain_stage

* CONTROLS
Vbias_en bias_en_d 0 {high}
Vbias_en_n bias_en_n_d 0 0
Vpreset_n preset_n_d 0 pwl(0 0 {t_open} 0 {t_open + tedge} {high})
Xbuf1 bias_en_d vss vss dvdd dvdd bias_en sky130_fd_sc_hd__buf_2
Xbuf2 bias_en_n_d vss vss dvdd dvdd bias_en_n sky130_fd_sc_hd__buf_2
Xbuf3 preset_n_d vss vss dvdd dvdd preset_n sky130_fd_sc_hd__buf_2

* PLATES AND HOLD NODES
* Both plates follow one source through their own 10 kOhm. The hold nodes stay on vaz through
* resistors in place of the closed hold switches.
Vplate plate_src 0 pwl(0 {plate_rest} {t_bottom} {plate_rest} {t_bottom + 100n} 20m {t_start} 20m
+ {t_stop} {vdd - 20m})
Rplate_col plate_src plate_col 10k
Rplate_ramp plate_src plate_ramp 10k
Cplate_col plate_col 0 1p
Cplate_ramp plate_ramp 0 1p
Rhold vaz hold 10k
Rhold_ref vaz hold_ref 10k

* REPLICAS
.include include/preamp_replicas.spice
Xreplicas xpre.g_col xpre.g_ramp xpre.tail xpre.d1 o1 nbias vss preamp_replicas

.control
set num_threads=1
save vdd vaz plate_col xpre.d1 xpre.tail o1
save @m.xreplicas.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xreplicas.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplicas.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* SETTLED VAZ
tran 10n 3u 0 20n
meas tran vaz_rest find v(vaz) at=2.99u
alterparam plate_rest = $&vaz_rest
reset

* SWEEP
tran 10n $&t_end 0 20n
let margin_m1 = v(xpre.d1) - v(xpre.tail) - @m.xreplicas.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_m2 = v(o1) - v(xpre.tail) - @m.xreplicas.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_tail = v(xpre.tail) - @m.xreplicas.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_least = (margin_m1 + margin_m2 - abs(margin_m1 - margin_m2))/2
let least = (pair_least + margin_tail - abs(pair_least - margin_tail))/2
meas tran least_m1 min margin_m1 from=$&t_start to=$&t_stop
meas tran least_m2 min margin_m2 from=$&t_start to=$&t_stop
meas tran least_tail min margin_tail from=$&t_start to=$&t_stop
meas tran least_all min least from=$&t_start to=$&t_stop
meas tran t_least min_at least from=$&t_start to=$&t_stop
meas tran plate_least find v(plate_col) at=$&t_least
let min_margin_mv = 1000*least_all
let m1_margin_mv = 1000*least_m1
let m2_margin_mv = 1000*least_m2
let tail_margin_mv = 1000*least_tail
let worst_plate_mv = 1000*plate_least
print min_margin_mv m1_margin_mv m2_margin_mv tail_margin_mv worst_plate_mv
.endc

.end
