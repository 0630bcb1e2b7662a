comparator delay at the ramp's slope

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

.control
set num_threads=1
save vdd xcmp.o3 xcmp.plate_ramp xcmp.plate_col ramp_src vin_src

* LEVELS
* Code centres 0, 64, 128, 192 and 253. The top level is the highest code centre whose crossing
* leaves the ramp moving for 2.5 clocks (50 ns), longer than the 40 ns the timing budget allows
* a decision. At the centre of code 255 the ramp stops 2.9 mV above the column, so the
* comparator decides on a static overdrive and no longer at the ramp's slope.
let index = 0
foreach position 0.001953125 0.251953125 0.501953125 0.751953125 0.990234375
  let index = index + 1
  alterparam position = $position
  reset
  let stop = 1.34e-6 + $position*5.12e-6 + 0.8e-6
  tran 0.2n $&stop 0 2n
  let gap = v(xcmp.plate_ramp) - v(xcmp.plate_col)
  let source_gap = v(ramp_src) - v(vin_src)
  let half = v(vdd)[0]/2
  let t_cross = -1
  let t_source = -1
  let t_out = -1
  meas tran t_cross when gap=0 rise=1 td=1.3e-6
  meas tran t_source when source_gap=0 rise=1 td=1.3e-6
  meas tran t_out when v(xcmp.o3)=$&half fall=1 td=1.3e-6
  if t_cross > 0 & t_out > 0
    let delay = t_out - t_cross
    echo "delay_$&index = $&delay"
  else
    echo "delay_$&index = failed"
  end
  * A code sees the delay from the sources' crossing, which adds the ramp's lag through its source
  * impedance and the offset to the delay from the plates.
  if t_source > 0 & t_out > 0
    let from_source = t_out - t_source
    echo "from_source_$&index = $&from_source"
  else
    echo "from_source_$&index = failed"
  end
end
.endc

.end
