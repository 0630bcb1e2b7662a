* The including deck sets level, loop_on, clock_on and az_clocks, and drives ramp_src.

.include circuits.spice
.include comparator_harness.spice
