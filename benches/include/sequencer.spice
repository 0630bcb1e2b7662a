.subckt sequencer dvdd vss clk rst_n pd start cmp code0 code1 code2 code3 code4 code5 code6 code7
+ valid ready bias_en bias_en_n preset preset_n plate_az plate_az_n plate_sig plate_sig_n
+ hold_pre hold_pre_n hold_ref_az hold_ref_az_n loop_closed loop_closed_n latch_clk

* INPUT BRIDGES
* Thresholds are taken against vss, which every bench ties to ground.
Ain [clk rst_n pd start cmp] [d_clk d_rst_n d_pd d_start d_cmp] sequencer_in

* LOGIC
Alogic [d_clk d_rst_n d_pd d_start d_cmp]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_ready
+ d_bias_en d_bias_en_n d_preset d_preset_n d_plate_az d_plate_az_n d_plate_sig d_plate_sig_n
+ d_hold_pre d_hold_pre_n d_hold_ref_az d_hold_ref_az_n d_loop_closed d_loop_closed_n d_latch_clk]
+ sequencer_logic

* OUTPUT BRIDGES
Aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_ready
+ d_bias_en d_bias_en_n d_preset d_preset_n d_plate_az d_plate_az_n d_plate_sig d_plate_sig_n
+ d_hold_pre d_hold_pre_n d_hold_ref_az d_hold_ref_az_n d_loop_closed d_loop_closed_n d_latch_clk]
+ [code0 code1 code2 code3 code4 code5 code6 code7 valid ready
+ bias_en bias_en_n preset preset_n plate_az plate_az_n plate_sig plate_sig_n
+ hold_pre hold_pre_n hold_ref_az hold_ref_az_n loop_closed loop_closed_n latch_clk] sequencer_out

* The bridges default to 1 ns delays. The logic's delay stands for clock to Q of
* the flip-flops and the output edges for their slew into the column's buffers.
.model sequencer_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
* make cosim builds the vvp file. signoff refuses a deck whose sim_args names a missing file.
.model sequencer_logic d_cosim delay=200p simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/sequencer.vvp"]
.model sequencer_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=100p t_fall=100p

.ends sequencer
