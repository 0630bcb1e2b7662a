* The whole column: the sequencer in d_cosim, the kit's control buffers and every analog block.
* The including deck includes stimulus.spice, which instantiates the sequencer and drives its inputs.

.include sequencer.spice
.include circuits.spice
.include adc_instance.spice
