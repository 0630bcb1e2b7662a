auto-zero loop gain about its settled point

.param position = 0.5
.param level = {20m + position*(vdd - 40m)}
.param loop_on = 1
.param clock_on = 1
.param az_clocks = 148
.param step = 0.2m
.param t_settled = {57*tclk}
.param t_step = {t_settled + 100n}
.csparam step_start = {t_step}
.csparam step_size = {step}
.include include/comparator_bench.spice

* COMPARATOR
* Wired as in the comparator's own file, with the probe between o2 and the loop switch and the
* step source between Chold_ref and Cos. The loop stays closed past the usual 48 clocks so the
* step response can be observed.
Xswitches vdd vss vin ramp vaz vtrip plate_col plate_ramp o2_loop hold hold_ref_switch
+ plate_az plate_az_n plate_sig plate_sig_n hold_pre hold_pre_n hold_ref_az hold_ref_az_n
+ loop_closed loop_closed_n az_switches
Xreference vdd vss nbias pbias bias_en vtrip trip_reference
Xpreamp vdd vss plate_col plate_ramp hold hold_ref vpre preset_n nbias bias_en o1 preamp
Xinv1 vdd vss o1 o2 nbias pbias bias_en_n bias_en gain_stage
Xinv2 vdd vss o2 o3 nbias pbias bias_en_n bias_en second_stage
Xlatch vdd vss o3 latch_clk cmp latch

Vramp ramp_src 0 20m

* MIDDLEBROOK PROBE
Vinject o2_probe o2 dc 0 ac 1
Vsense o2_probe o2_loop dc 0
Iinject 0 o2_probe dc 0 ac 0

* HOLD_REF STEP
Vstep hold_ref hold_ref_switch dc 0 pwl(0 0 {t_step} 0 {t_step + tedge} {step})

* OPERATING-POINT GUESS
* The pin offsets and these guesses stay at their defaults in the transient. Before the
* operating point they are set to the settled transient's values and the deck is read again,
* because at slow_cold Newton's method fails without them and ngspice's transient fallback
* leaves the slow servos below inert, so the gates would rest at vpre.
.param pin_col_offset = 0
.param pin_ramp_offset = 0
.param guess_g_col = 1
.param guess_g_ramp = 1
.param guess_o1 = 0.8
.param guess_o2 = 0.7
.nodeset v(xpreamp.g_col)={guess_g_col} v(xpreamp.g_ramp)={guess_g_ramp} v(o1)={guess_o1}
+ v(o2)={guess_o2} v(o2_probe)={guess_o2} v(o2_loop)={guess_o2} v(hold)={guess_o2}

* GATE PINS
* A 1e15 Ohm pin loses to gmin (1e-12 S) on the preset pfet's junction, and a large inductor
* stalls the transient, so each gate is held by a servo instead. The 1e6 s filter makes it
* a dc pin of 1 mS that is inert above a few hertz. Its target stays at vpre until the ac
* run, so it carries no current in the transient.
Vpin_col pin_col vpre dc {pin_col_offset}
Eerror_col error_col 0 pin_col xpreamp.g_col 1
Rfilter_col error_col filter_col 1e6
Cfilter_col filter_col 0 1
Gpin_col 0 xpreamp.g_col filter_col 0 1m
Vpin_ramp pin_ramp vpre dc {pin_ramp_offset}
Eerror_ramp error_ramp 0 pin_ramp xpreamp.g_ramp 1
Rfilter_ramp error_ramp filter_ramp 1e6
Cfilter_ramp filter_ramp 0 1
Gpin_ramp 0 xpreamp.g_ramp filter_ramp 0 1m

.control
set num_threads=1
save vpre xpreamp.g_col xpreamp.g_ramp o1 o2 hold

* AUTO-ZERO AND STEP
tran 0.2n 3u 0 2n
meas tran settled_vpre find v(vpre) at=1.14u
meas tran settled_g_col find v(xpreamp.g_col) at=1.14u
meas tran settled_g_ramp find v(xpreamp.g_ramp) at=1.14u
meas tran settled_o1 find v(o1) at=1.14u
meas tran settled_o2 find v(o2) at=1.14u
print step_start step_size
set step_plot = $curplot

* REFERENCE WITHOUT THE STEP
* The same transient without the step is subtracted from the stepped one, which removes the
* auto-zero's own settling and the clock ripple. The step is small because larger ones settle
* with a slow tail that grows with their size, which the fit reads as extra damping.
alterparam step = 0
reset
tran 0.2n 3u 0 2n
set reference_plot = $curplot
setplot $step_plot

* OPERATING POINT
let delta_col = settled_g_col - settled_vpre
let delta_ramp = settled_g_ramp - settled_vpre
let guess_g_col = settled_g_col
let guess_g_ramp = settled_g_ramp
let guess_o1 = settled_o1
let guess_o2 = settled_o2
alterparam pin_col_offset = $&delta_col
alterparam pin_ramp_offset = $&delta_ramp
alterparam guess_g_col = $&guess_g_col
alterparam guess_g_ramp = $&guess_g_ramp
alterparam guess_o1 = $&guess_o1
alterparam guess_o2 = $&guess_o2
reset
op
let op_g_col = v(xpreamp.g_col)
let op_g_ramp = v(xpreamp.g_ramp)
let op_o1 = v(o1)
let op_o2 = v(o2)
print op_g_col op_g_ramp op_o1 op_o2

* LOOP GAIN
save o2 o2_probe vinject#branch vsense#branch
ac dec 20 1k 1g
set voltage_plot = $curplot
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1k 1g
let tv = -{$voltage_plot}.v(o2)/{$voltage_plot}.v(o2_probe)
let ti = i(vinject)/i(vsense)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.txt tv_re tv_im ti_re ti_im

* STEP RESPONSE
* hold is resampled onto one uniform grid for both runs because a table must rise strictly in time.
setplot $step_plot
linearize v(hold)
wrdata step.txt v(hold)
setplot $reference_plot
linearize v(hold)
wrdata step_reference.txt v(hold)
.endc

.end
