comparator offset before and after auto-zero

.param position = 0.5
.param level = {20m + position*(vdd - 40m)}
.param loop_on = 1
.param clock_on = 0
.param az_clocks = 48
.param window = 5m
.param slow_slope = 1e3
.include include/comparator_bench.spice

Xcmp vdd vss vin ramp vpre vaz nbias pbias bias_en bias_en_n preset_n plate_az plate_az_n
+ plate_sig plate_sig_n hold_pre hold_pre_n hold_ref_az hold_ref_az_n loop_closed loop_closed_n
+ latch_clk cmp comparator

* SLOW RAMP
* o3 lags the static transfer by about 60 ns at tt, so 1 mV/us leaves 0.06 mV of error on the
* residuals and 20 mV/us leaves about 1.2 mV on the raw offset. The residual window of +/-5 mV still
* holds every residual that could pass, and a larger one fails as no crossing. The raw window is
* +/-100 mV because the raw offset of one tt sample in 30 lay beyond 40 mV.
.include include/slow_ramp.spice

.control
set num_threads=1
save vdd xcmp.o3 ramp_src vin_src

* AFTER AUTO-ZERO
* The latch clock is held low, so the slow ramp runs with long time steps. Steps of 5 ns keep each
* residual within 0.02 mV of a run with 2 ns steps at slow_cold, where 20 ns steps moved it by
* 0.05 mV. The latch still loads o3. Each residual is the ramp source less the column source at the
* last fall of o3, so leakage into the source impedances counts. A fall outside the slow window,
* whose bounds are printed, is no crossing (the preset edge, or an offset beyond the window).
alterparam position = 0
reset
let stop = window_stop + 100n
tran 5n $&stop 0 5n
let half = v(vdd)[0]/2
meas tran t_low when v(xcmp.o3)=$&half fall=last
meas tran cross_low find v(ramp_src) at=t_low
meas tran level_low find v(vin_src) at=t_low
echo "window_start_low = $&window_start"
echo "window_stop_low = $&window_stop"

alterparam position = 0.5
reset
let stop = window_stop + 100n
tran 5n $&stop 0 5n
let half = v(vdd)[0]/2
meas tran t_mid when v(xcmp.o3)=$&half fall=last
meas tran cross_mid find v(ramp_src) at=t_mid
meas tran level_mid find v(vin_src) at=t_mid
echo "window_start_mid = $&window_start"
echo "window_stop_mid = $&window_stop"

alterparam position = 1
reset
let stop = window_stop + 100n
tran 5n $&stop 0 5n
let half = v(vdd)[0]/2
meas tran t_high when v(xcmp.o3)=$&half fall=last
meas tran cross_high find v(ramp_src) at=t_high
meas tran level_high find v(vin_src) at=t_high
echo "window_start_high = $&window_start"
echo "window_stop_high = $&window_stop"

* BEFORE AUTO-ZERO
* The loop never closes and hold stays on vaz until hold_ref opens, so the gates carry only
* their preset charge.
alterparam position = 0.5
alterparam loop_on = 0
alterparam window = 100m
alterparam slow_slope = 20e3
reset
let stop = window_stop + 100n
tran 5n $&stop 0 5n
let half = v(vdd)[0]/2
meas tran t_raw when v(xcmp.o3)=$&half fall=last
meas tran raw_cross find v(ramp_src) at=t_raw
meas tran raw_level find v(vin_src) at=t_raw
echo "window_start_raw = $&window_start"
echo "window_stop_raw = $&window_stop"
.endc

.end
