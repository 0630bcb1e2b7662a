* The five conversions of the levels bench on transistors, for the comparison with the model.
* scripts/model.py includes this after the kit header, the leaf cells, parents.spice and the
* sequencer.

.include ../include/stimulus.spice
.include ../include/adc_instance.spice
.include ../include/five_levels.spice

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(pd) v(ready)
.tran 1n {stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(pd) v(ready)
wrdata digital.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(pd) v(ready)
.endc
