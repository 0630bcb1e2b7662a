.subckt trip_reference vdd vss nbias pbias bias_en vtrip

* REPLICA OF INVERTER 2
* Input tied to output, so vtrip sits at inverter 2's trip point at every corner. The bypass inputs
* are tied off, because a bypassed stage with its input on its output would conduct from vdd to vss
* in power-down.
Xstage vdd vss vtrip vtrip nbias pbias vss vdd second_stage

* POWER-DOWN PULL-UP
XM1 vtrip bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
Cw1 vtrip vss 5f

.ends trip_reference
