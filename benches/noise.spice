comparator noise during evaluation, from .noise

* ngspice has no periodic noise analysis, so this is an estimate: the preamp's output noise at
* the crossing, with the switches in their evaluation state, divided by the gain from the column.
* Auto-zero repeats every conversion and cancels what lies below about 1/(2 pi 6.56 us), so the
* noise is also integrated from 25 kHz. The post script adds the kT/C that auto-zero samples onto
* the two hold capacitors, referred to the column through Cos/C.

.param position = 0.5
.param level = {20m + position*(vdd - 40m)}
.param high = {dvdd}
.include include/circuits.spice

* CAPACITORS FOR kT/C
* Chold is 5 units of 10 x 10 um (about 1 pF), Cos is 1 unit and C 4 units of 5 x 5 um.
.csparam hold_f = 1p
.csparam cos_ratio = 0.25
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1k

* SUPPLIES AND BIAS
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Xbias vdd vss bias_en bias_en_n nbias pbias vpre vaz bias

* EVALUATION STATE
* Plates on the column and the ramp, loop and presets open, latch clock low.
Vbias_en bias_en_d 0 {high}
Vbias_en_n bias_en_n_d 0 0
Vpreset_n preset_n_d 0 {high}
Vplate_az plate_az_d 0 0
Vplate_az_n plate_az_n_d 0 {high}
Vplate_sig plate_sig_d 0 {high}
Vplate_sig_n plate_sig_n_d 0 0
Vhold_pre hold_pre_d 0 0
Vhold_pre_n hold_pre_n_d 0 {high}
Vhold_ref_az hold_ref_az_d 0 0
Vhold_ref_az_n hold_ref_az_n_d 0 {high}
Vloop_closed loop_closed_d 0 0
Vloop_closed_n loop_closed_n_d 0 {high}
Vlatch_clk latch_clk_d 0 0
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

* SOURCES
* Column and ramp sit at the same level, the crossing. Their resistors stand for the pixel and
* the ramp buffer, whose noise is not the comparator's, so they are noiseless here.
Vvin vin_src 0 dc {level} ac 1
Rvin vin_src vin 10k noisy=0
Cvin vin 0 1p
Vramp ramp_src 0 dc {level}
Rramp ramp_src ramp 1k noisy=0
Cramp ramp 0 0.5p

Xcmp vdd vss vin ramp vpre vaz nbias pbias bias_en bias_en_n preset_n plate_az plate_az_n
+ plate_sig plate_sig_n hold_pre hold_pre_n hold_ref_az hold_ref_az_n loop_closed loop_closed_n
+ latch_clk cmp comparator

* FLOATING NODES
* The gates and the hold nodes float during evaluation. Each is held at dc by a servo of 1 mS
* behind a 1e6 s filter, as in the loop bench, which is noiseless and inert above a few hertz.
* The gates sit at vpre and both hold nodes at vtrip, the auto-zero's starting point.
Eerror_col error_col 0 vpre xcmp.xpreamp.g_col 1
Rfilter_col error_col filter_col 1e6 noisy=0
Cfilter_col filter_col 0 1
Gpin_col 0 xcmp.xpreamp.g_col filter_col 0 1m
Eerror_ramp error_ramp 0 vpre xcmp.xpreamp.g_ramp 1
Rfilter_ramp error_ramp filter_ramp 1e6 noisy=0
Cfilter_ramp filter_ramp 0 1
Gpin_ramp 0 xcmp.xpreamp.g_ramp filter_ramp 0 1m
Eerror_hold error_hold 0 xcmp.vtrip xcmp.hold 1
Rfilter_hold error_hold filter_hold 1e6 noisy=0
Cfilter_hold filter_hold 0 1
Gpin_hold 0 xcmp.hold filter_hold 0 1m
Eerror_hold_ref error_hold_ref 0 xcmp.vtrip xcmp.hold_ref 1
Rfilter_hold_ref error_hold_ref filter_hold_ref 1e6 noisy=0
Cfilter_hold_ref filter_hold_ref 0 1
Gpin_hold_ref 0 xcmp.hold_ref filter_hold_ref 0 1m

.control
set num_threads=1

* GAIN AND NOISE
op
print v(xcmp.o1) v(xcmp.xpreamp.g_col) v(xcmp.xpreamp.g_ramp) v(xcmp.hold)
let temperature_c = v(temperature)
echo "temperature_c = $&temperature_c"
ac dec 10 1k 10k
let gain = abs(v(xcmp.o1))
meas ac gain_low find gain at=1k
echo "hold_f = $&hold_f"
echo "cos_ratio = $&cos_ratio"
noise v(xcmp.o1) vvin dec 20 1k 10g
setplot noise2
let output_noise_v = onoise_total
echo "output_noise_wide_v = $&output_noise_v"
noise v(xcmp.o1) vvin dec 20 25k 10g
setplot noise4
let output_noise_v = onoise_total
echo "output_noise_v = $&output_noise_v"
.endc

.end
