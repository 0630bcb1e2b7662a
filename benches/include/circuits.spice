* The comparator's blocks, for every bench that simulates them.

.include ../../circuits/bias.spice
.include ../../circuits/preamp.spice
.include ../../circuits/gain_stage.spice
.include ../../circuits/second_stage.spice
.include ../../circuits/az_switches.spice
.include ../../circuits/latch.spice
.include parents.spice
