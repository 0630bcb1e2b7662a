* Comparator delay at the ramp's slope at the centres of codes 0, 64, 128, 192 and 253.
* scripts/model.py includes this after the kit header, the leaf cells and parents.spice, and takes
* off the time that the ramp needs to cover the offset.

.param code = 128
.param level = {20m + (code + 0.5)*(vdd - 40m)/256}
.param loop_on = 1
.param clock_on = 1
.param az_clocks = 48
.include ../include/comparator_harness.spice

Xcmp vdd vss vin ramp vpre vaz nbias pbias bias_en bias_en_n preset_n plate_az plate_az_n
+ plate_sig plate_sig_n hold_pre hold_pre_n hold_ref_az hold_ref_az_n loop_closed loop_closed_n
+ latch_clk cmp comparator

* The ramp source is a straight line through every crossing, so the static decision point lies
* offset/slope after the sources cross.
Vramp ramp_src 0 pwl(0 20m {t_ramp} 20m {t_ramp + 256*tclk} {vdd - 20m})
.csparam slope = {ramp_slope}
.csparam ramp_begin = {t_ramp}
.csparam stop = {t_ramp + (code + 0.5)*tclk + 2u}  $ room for a decision on the static overdrive at the top

.control
set num_threads=1
save vdd xcmp.o3 ramp_src vin_src

* LEVELS
let index = 0
foreach code 0 64 128 192 253
  let index = index + 1
  alterparam code = $code
  reset
  tran 0.2n $&stop 0 2n
  let gap = v(ramp_src) - v(vin_src)
  let half = v(vdd)[0]/2
  let t_source = -1
  let t_out = -1
  let column = -1
  meas tran t_source when gap=0 rise=1 td=$&ramp_begin
  meas tran t_out when v(xcmp.o3)=$&half fall=1 td=$&ramp_begin
  meas tran column find v(vin_src) at=t_out
  let from_source = t_out - t_source
  echo "level_$&index = $&column"
  echo "t_source_$&index = $&t_source"
  echo "t_out_$&index = $&t_out"
  echo "from_source_$&index = $&from_source"
  echo "slope_$&index = $&slope"
end
.endc
