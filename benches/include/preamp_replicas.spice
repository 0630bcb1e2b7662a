* Vdsat of the preamp's pair and tail comes from bench replicas, because the extracted netlist
* renumbers the core's devices and their operating points cannot be probed there. Each replica
* has its device's W and L, and its gate, source and drain follow the core's nodes through
* voltage-controlled sources that only sense, so it sits at the core's bias while its current
* comes from those sources. Vds is read from the same nodes.

.param pair_w = 16  $ M1 and M2
.param pair_l = 1
.param tail_w = 32  $ M5
.param tail_l = 2

.subckt preamp_replicas g_col g_ramp tail d1 o1 nbias vss
Egate1 gate1 0 g_col 0 1
Egate2 gate2 0 g_ramp 0 1
Esource source 0 tail 0 1
Edrain1 drain1 0 d1 0 1
Edrain2 drain2 0 o1 0 1
Xm1 drain1 gate1 source vss sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l}
+ ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w + 0.58} ps={2*pair_w + 0.58}
Xm2 drain2 gate2 source vss sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l}
+ ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w + 0.58} ps={2*pair_w + 0.58}
Xm5 source nbias vss vss sky130_fd_pr__nfet_01v8_lvt w={tail_w} l={tail_l}
+ ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w + 0.58} ps={2*tail_w + 0.58}
.ends preamp_replicas
