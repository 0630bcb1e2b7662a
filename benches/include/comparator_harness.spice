* The bias and the comparator's controls and sources, without the blocks themselves. The including
* deck sets level, loop_on, clock_on and az_clocks, and drives ramp_src.

* PHASE EDGES
* Controls change just after a clock edge, as the sequencer's flip-flops switch them.
.param tclk = 20n
.param tq = 0.3n  $ flip-flop clock to output
.param tedge = 100p
.param t_preset_off = {9*tclk + tq}
.param t_loop_on = {10*tclk + tq}
.param t_loop_off = {(9 + az_clocks)*tclk + tq}
.param t_plate_off = {(10 + az_clocks)*tclk + tq}
.param t_plate_sig = {(11 + az_clocks)*tclk + tq}
.param t_ramp = {(19 + az_clocks)*tclk}
.param t_hold_release = {loop_on > 0.5 ? t_preset_off : t_loop_off}
.param ramp_slope = {(vdd - 40m)/(256*tclk)}
.param high = {dvdd}

* SUPPLIES
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* BIAS
Xbias vdd vss bias_en bias_en_n nbias pbias vpre vaz bias

* CONTROL SOURCES
* Time zero is the idle state. The dc values give the auto-zero state instead, which is the
* operating point that an ac run needs.
Vbias_en bias_en_d 0 dc {high} pwl(0 {high})
Vbias_en_n bias_en_n_d 0 dc 0 pwl(0 0)
Vpreset_n preset_n_d 0 dc {high} pwl(0 0 {t_preset_off} 0 {t_preset_off + tedge} {high})
Vplate_az plate_az_d 0 dc {high} pwl(0 {high} {t_plate_off} {high} {t_plate_off + tedge} 0)
Vplate_az_n plate_az_n_d 0 dc 0 pwl(0 0 {t_plate_off} 0 {t_plate_off + tedge} {high})
Vplate_sig plate_sig_d 0 dc 0 pwl(0 0 {t_plate_sig} 0 {t_plate_sig + tedge} {high})
Vplate_sig_n plate_sig_n_d 0 dc {high} pwl(0 {high} {t_plate_sig} {high} {t_plate_sig + tedge} 0)
Vhold_pre hold_pre_d 0 dc 0 pwl(0 {high} {t_hold_release} {high} {t_hold_release + tedge} 0)
Vhold_pre_n hold_pre_n_d 0 dc {high} pwl(0 0 {t_hold_release} 0 {t_hold_release + tedge} {high})
Vhold_ref_az hold_ref_az_d 0 dc {high} pwl(0 {high} {t_loop_off} {high} {t_loop_off + tedge} 0)
Vhold_ref_az_n hold_ref_az_n_d 0 dc 0 pwl(0 0 {t_loop_off} 0 {t_loop_off + tedge} {high})
Vloop_closed loop_closed_d 0 dc {high}
+ pwl(0 0 {t_loop_on} 0 {t_loop_on + tedge} {high*loop_on} {t_loop_off} {high*loop_on} {t_loop_off + tedge} 0)
Vloop_closed_n loop_closed_n_d 0 dc 0
+ pwl(0 {high} {t_loop_on} {high} {t_loop_on + tedge} {high*(1 - loop_on)} {t_loop_off} {high*(1 - loop_on)}
+ {t_loop_off + tedge} {high})
* A stopped clock gets a period of 1 s, because every edge of a pulse is a breakpoint even at zero
* amplitude, and its 50 breakpoints a microsecond held the slow offset ramps to steps of about 1 ns.
Vlatch_clk latch_clk_d 0 dc 0 pulse(0 {high*clock_on} {tq} {tedge} {tedge} {tclk/2 - tedge} {clock_on > 0.5 ? tclk : 1})

* CONTROL BUFFERS
Xbuf1 bias_en_d vss vss dvdd dvdd bias_en sky130_fd_sc_hd__buf_2
Xbuf2 bias_en_n_d vss vss dvdd dvdd bias_en_n sky130_fd_sc_hd__buf_2
Xbuf3 preset_n_d vss vss dvdd dvdd preset_n sky130_fd_sc_hd__buf_2
Xbuf4 plate_az_d vss vss dvdd dvdd plate_az sky130_fd_sc_hd__buf_2
Xbuf5 plate_az_n_d vss vss dvdd dvdd plate_az_n sky130_fd_sc_hd__buf_2
Xbuf6 plate_sig_d vss vss dvdd dvdd plate_sig sky130_fd_sc_hd__buf_2
Xbuf7 plate_sig_n_d vss vss dvdd dvdd plate_sig_n sky130_fd_sc_hd__buf_2
Xbuf8 hold_pre_d vss vss dvdd dvdd hold_pre sky130_fd_sc_hd__buf_2
Xbuf9 hold_pre_n_d vss vss dvdd dvdd hold_pre_n sky130_fd_sc_hd__buf_2
Xbuf10 hold_ref_az_d vss vss dvdd dvdd hold_ref_az sky130_fd_sc_hd__buf_2
Xbuf11 hold_ref_az_n_d vss vss dvdd dvdd hold_ref_az_n sky130_fd_sc_hd__buf_2
Xbuf12 loop_closed_d vss vss dvdd dvdd loop_closed sky130_fd_sc_hd__buf_2
Xbuf13 loop_closed_n_d vss vss dvdd dvdd loop_closed_n sky130_fd_sc_hd__buf_2
Xbuf14 latch_clk_d vss vss dvdd dvdd latch_clk sky130_fd_sc_hd__buf_2

* INPUT SOURCES
Vvin vin_src 0 {level}
Rvin vin_src vin 10k
Cvin vin 0 1p
Rramp ramp_src ramp 1k
Cramp ramp 0 0.5p

* OUTPUT LOAD
* A sequencer flip-flop input
Xload cmp vss vss dvdd dvdd cmp_load sky130_fd_sc_hd__buf_2
