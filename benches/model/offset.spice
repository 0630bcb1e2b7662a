* Input-referred offset after auto-zero at the centres of codes 0, 64, 128, 192 and 253, by the method
* of the offset bench. scripts/model.py includes this after the kit header, the leaf cells and
* parents.spice.

.param code = 128
.param level = {20m + (code + 0.5)*(vdd - 40m)/256}
.param loop_on = 1
.param clock_on = 0
.param az_clocks = 48
.param window = 10m
.param slow_slope = 1e3
.include ../include/comparator_harness.spice
.include ../include/slow_ramp.spice

Xcmp vdd vss vin ramp vpre vaz nbias pbias bias_en bias_en_n preset_n plate_az plate_az_n
+ plate_sig plate_sig_n hold_pre hold_pre_n hold_ref_az hold_ref_az_n loop_closed loop_closed_n
+ latch_clk cmp comparator

.control
set num_threads=1
save vdd xcmp.o3 ramp_src vin_src

* LEVELS
* Each offset is the ramp source less the column source at the last fall of o3. A failed measure
* keeps its old value, so each is preset to -1, which lies outside every window.
let index = 0
foreach code 0 64 128 192 253
  let index = index + 1
  alterparam code = $code
  reset
  let stop = window_stop + 100n
  tran 10n $&stop 0 20n
  let half = v(vdd)[0]/2
  let t_fall = -1
  let cross = -1
  let column = -1
  meas tran t_fall when v(xcmp.o3)=$&half fall=last
  meas tran cross find v(ramp_src) at=t_fall
  meas tran column find v(vin_src) at=t_fall
  let offset = cross - column
  echo "level_$&index = $&column"
  echo "offset_$&index = $&offset"
  echo "t_$&index = $&t_fall"
  echo "window_start_$&index = $&window_start"
  echo "window_stop_$&index = $&window_stop"
end
.endc
