comparator loads on the column and the shared ramp, and the column's settling

.param position = 0.5
.param level = {20m + position*(vdd - 40m)}
.param loop_on = 1
.param clock_on = 1
.param az_clocks = 48
.include include/comparator_bench.spice

Xcmp vdd vss vin ramp vpre vaz nbias pbias bias_en bias_en_n preset_n plate_az plate_az_n
+ plate_sig plate_sig_n hold_pre hold_pre_n hold_ref_az hold_ref_az_n loop_closed loop_closed_n
+ latch_clk cmp comparator

Vramp ramp_src 0 pwl(0 20m {t_ramp} 20m {t_ramp + 256*tclk} {vdd - 20m})

* WINDOWS
* The column's charge is summed from the plates' switch to the signal until just before the ramp
* starts. The ramp's current is averaged from 20 to 60 clocks into the ramp, well below the
* crossings of both levels.
.csparam plate_edge = {t_plate_sig}
.csparam charge_stop = {t_ramp - 5n}
.csparam ramp_from = {t_ramp + 20*tclk}
.csparam ramp_to = {t_ramp + 60*tclk}
.csparam slope = {ramp_slope}
.csparam band = {0.25*(vdd - 40m)/256}
.csparam ramp_line = 0.5p          $ Cramp of the harness, charged by the same source

.control
set num_threads=1
save vdd vin_src xcmp.plate_col i(vvin) i(vramp)

* COLUMN LOAD
* The charge that the column source delivers once the plates leave vaz is C*(level - vaz) plus
* the switches' injection. Two levels give C from the difference, so the injection drops out.
* The settling time is the last time the plate is further than a quarter LSB from the source.
let index = 0
foreach position 0.125 0.875
  let index = index + 1
  alterparam position = $position
  reset
  tran 0.2n $&charge_stop 0 1n
  let error = abs(v(xcmp.plate_col) - v(vin_src))
  meas tran charge_$&index integ i(vvin) from=$&plate_edge to=$&charge_stop
  meas tran source_$&index find v(vin_src) at=$&charge_stop
  let last_outside = -1
  meas tran last_outside when error=$&band fall=last from=$&plate_edge
  if last_outside > 0
    let settle = last_outside - plate_edge
    echo "settle_$&index = $&settle"
  else
    echo "settle_$&index = failed"
  end
end

* RAMP LOAD
alterparam position = 0.875
reset
let stop = ramp_to + 20n
tran 0.2n $&stop 0 1n
meas tran ramp_current integ i(vramp) from=$&ramp_from to=$&ramp_to
let window = ramp_to - ramp_from
let ramp_load = -ramp_current/(window*slope) - ramp_line
echo "ramp_load_f = $&ramp_load"
echo "ramp_slope_v_per_s = $&slope"
.endc

.end
