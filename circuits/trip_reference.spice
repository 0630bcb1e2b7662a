.subckt trip_reference vdd vss nbias pbias bias_en vtrip

* REPLICA OF INVERTER 2
* Input tied to output, so vtrip sits at inverter 2's trip point at every corner. In power-down only the
* pfet bypass and the stage's own pull-up turn on, so sp and vtrip sit at vdd and sn follows vtrip through
* the switch nfet. The nfet bypass stays off, because with the input on the output it would conduct from
* vdd to vss.
Xstage vdd vss vtrip vtrip nbias pbias vss bias_en second_stage

* estimated wire load
Cw1 vtrip vss 5f

.ends trip_reference
