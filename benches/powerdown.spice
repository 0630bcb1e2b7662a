havenslope powerdown: supply current and clamped nodes in power-down

.include include/stimulus.spice
.include include/column.spice

* TIMING
* pd is high from the start. The current keeps falling for microseconds, so it is averaged over
* each 1 us window up to stop_time and the nodes are read over the last window.
.param window = 1u
.param window_count = 40
.param stop_time = {window*window_count}

* STIMULUS
* The clock keeps running, so the latch clock gate is exercised as well.
Vpd pd_source 0 {dvdd}
Vstart start_source 0 0
Vvin vin_source 0 {ramp_low + 128.5*lsb}
Vramp ramp_source 0 {ramp_low}

* FIGURES
.meas tran supply param='vdd'
.meas tran window_s param='window'
.csparam window_length = {window}
.csparam windows = {window_count}
.csparam average_from = {stop_time - window}
.csparam average_to = {stop_time}

.save i(vvdd)
.save v(xadc.xcomparator.o1) v(xadc.xcomparator.o2) v(xadc.xcomparator.o3)
.save v(xadc.xcomparator.xinv1.sp) v(xadc.xcomparator.xinv1.sn)
.save v(xadc.xcomparator.xinv2.sp) v(xadc.xcomparator.xinv2.sn)
.save v(xadc.xcomparator.xpreamp.g_col) v(xadc.xcomparator.xpreamp.g_ramp)
.save v(xadc.xcomparator.plate_col) v(xadc.xcomparator.plate_ramp)
.save v(xadc.xcomparator.hold) v(xadc.xcomparator.hold_ref)
.save v(xadc.vpre) v(xadc.vaz) v(xadc.nbias) v(xadc.pbias)
.tran 1n {stop_time}

.control
set num_threads=1
run

* WINDOWS
* Only the analog supply is averaged. The control buffers draw from dvdd. A failed measure keeps
* its old value, so each window starts from a positive value that a supply sourcing current
* never reaches.
let index = 0
while index < windows
  let from = index*window_length
  let to = from + window_length
  let index = index + 1
  let window_average = 1
  meas tran window_average avg i(vvdd) from=$&from to=$&to
  if window_average > 0.5
    echo "current_$&index = failed"
  else
    echo "current_$&index = $&window_average"
  end
end

* CLAMPED NODES
meas tran high_o1 avg v(xadc.xcomparator.o1) from=$&average_from to=$&average_to
meas tran low_o2 avg v(xadc.xcomparator.o2) from=$&average_from to=$&average_to
meas tran high_o3 avg v(xadc.xcomparator.o3) from=$&average_from to=$&average_to
meas tran high_sp1 avg v(xadc.xcomparator.xinv1.sp) from=$&average_from to=$&average_to
meas tran low_sn1 avg v(xadc.xcomparator.xinv1.sn) from=$&average_from to=$&average_to
meas tran high_sp2 avg v(xadc.xcomparator.xinv2.sp) from=$&average_from to=$&average_to
meas tran low_sn2 avg v(xadc.xcomparator.xinv2.sn) from=$&average_from to=$&average_to
meas tran high_g_col avg v(xadc.xcomparator.xpreamp.g_col) from=$&average_from to=$&average_to
meas tran high_g_ramp avg v(xadc.xcomparator.xpreamp.g_ramp) from=$&average_from to=$&average_to
meas tran high_plate_col avg v(xadc.xcomparator.plate_col) from=$&average_from to=$&average_to
meas tran high_plate_ramp avg v(xadc.xcomparator.plate_ramp) from=$&average_from to=$&average_to
meas tran high_hold avg v(xadc.xcomparator.hold) from=$&average_from to=$&average_to
meas tran high_hold_ref avg v(xadc.xcomparator.hold_ref) from=$&average_from to=$&average_to
meas tran high_vpre avg v(xadc.vpre) from=$&average_from to=$&average_to
meas tran high_vaz avg v(xadc.vaz) from=$&average_from to=$&average_to
meas tran low_nbias avg v(xadc.nbias) from=$&average_from to=$&average_to
meas tran high_pbias avg v(xadc.pbias) from=$&average_from to=$&average_to
.endc

.end
