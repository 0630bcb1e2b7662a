preamp headroom over the input range

* Vdsat comes from bench replicas of M1, M2 and the tail, because the extracted netlist renumbers
* the core's devices and their operating points cannot be probed there. Each replica has its
* device's W and L, and its gate, source and drain follow the core's labelled nodes through
* voltage-controlled sources that only sense, so it sits at the core's bias while its current
* comes from those sources. Vds is read from the same nodes.

.param pair_w = 16  $ M1 and M2
.param pair_l = 1
.param tail_w = 8  $ M5
.param tail_l = 2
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
Egate1 replica_g1 0 xpre.g_col 0 1
Egate2 replica_g2 0 xpre.g_ramp 0 1
Esource replica_s 0 xpre.tail 0 1
Edrain1 replica_d1 0 xpre.d1 0 1
Edrain2 replica_d2 0 o1 0 1
Xreplica1 replica_d1 replica_g1 replica_s vss sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l}
+ ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w + 0.58} ps={2*pair_w + 0.58}
Xreplica2 replica_d2 replica_g2 replica_s vss sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l}
+ ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w + 0.58} ps={2*pair_w + 0.58}
Xreplica_tail replica_s nbias vss vss sky130_fd_pr__nfet_01v8_lvt w={tail_w} l={tail_l}
+ ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w + 0.58} ps={2*tail_w + 0.58}

.control
set num_threads=1
save vdd vaz plate_col xpre.d1 xpre.tail o1
save @m.xreplica1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xreplica2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_tail.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* SETTLED VAZ
tran 10n 3u 0 20n
meas tran vaz_rest find v(vaz) at=2.99u
alterparam plate_rest = $&vaz_rest
reset

* SWEEP
tran 10n $&t_end 0 20n
let margin_m1 = v(xpre.d1) - v(xpre.tail) - @m.xreplica1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_m2 = v(o1) - v(xpre.tail) - @m.xreplica2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_tail = v(xpre.tail) - @m.xreplica_tail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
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
