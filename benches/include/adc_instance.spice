* The column's wiring and the kit's control buffers, without the leaf blocks, which the including deck
* brings. The sequencer and its stimulus come from sequencer.spice and stimulus.spice.

.include ../../circuits/adc.spice

Xadc vdd dvdd 0 vin ramp bias_en bias_en_n preset preset_n plate_az plate_az_n
+ plate_sig plate_sig_n hold_pre hold_pre_n hold_ref_az hold_ref_az_n loop_closed loop_closed_n
+ latch_clk cmp adc
