* The blocks above the leaf cells that signoff lists. A command bench includes this after
* $SIGNOFF_NETLIST, which holds the leaves.

.include ../../circuits/trip_reference.spice
.include ../../circuits/comparator.spice
