* The ramp runs at its conversion slope to level - window, then at slow_slope (V/s) up to
* level + window. The including deck sets window and slow_slope and includes comparator_harness.spice.

.param t_window = {t_ramp + abs(level - window - 20m)/ramp_slope}
.param t_window_end = {t_window + 2*window/slow_slope}
.csparam window_start = {t_window}
.csparam window_stop = {t_window_end}
Vramp ramp_src 0 pwl(0 20m {t_ramp} 20m {t_window} {level - window} {t_window_end} {level + window})
