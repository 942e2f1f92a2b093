.subckt sequencer_cosim dvdd dvss clk rst_n en trip pre dump rst
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ovf

* input buffers
* the clock goes straight to its bridge: a buffer there doubles every run's newton iterations and reaches
* no analog node, since the clock drives only the sequencer
xbuffer_rst_n rst_n_in rst_n dvdd dvss sg13g2_buf_1
xbuffer_en en_in en dvdd dvss sg13g2_buf_1
xbuffer_trip trip_in trip dvdd dvss sg13g2_buf_1

abridge_in [clk rst_n_in en_in trip_in] [clk_d rst_n_d en_d trip_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p

* ivlng takes the inputs of the top module in declaration order, then its outputs, with each bus msb first
asequencer [clk_d rst_n_d en_d trip_d]
+ [pre_raw_d dump_raw_d rst_raw_d count11_d count10_d count9_d count8_d count7_d count6_d
+ count5_d count4_d count3_d count2_d count1_d count0_d ovf_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

* icarus cannot run before the operating point, so the asynchronous path of rst_n is repeated here:
* pre and rst are high and dump is low while rst_n is low, as the reset flops give in silicon
ainvert_reset rst_n_d reset_d sequencer_inverter
aor_pre [pre_raw_d reset_d] pre_d sequencer_or
aor_rst [rst_raw_d reset_d] rst_d sequencer_or
aand_dump [dump_raw_d rst_n_d] dump_d sequencer_and
.model sequencer_inverter d_inverter rise_delay=1p fall_delay=1p
.model sequencer_or d_or rise_delay=1p fall_delay=1p
.model sequencer_and d_and rise_delay=1p fall_delay=1p

* the bridges hold each output at its reset level until icarus has evaluated, so the operating point
* sees the integrator reset closed and precharge closed
abridge_high [pre_d rst_d] [pre_a rst_a] sequencer_dac_high
abridge_low [dump_d count11_d count10_d count9_d count8_d count7_d count6_d
+ count5_d count4_d count3_d count2_d count1_d count0_d ovf_d]
+ [dump_a count11_a count10_a count9_a count8_a count7_a count6_a
+ count5_a count4_a count3_a count2_a count1_a count0_a ovf_a] sequencer_dac_low
.model sequencer_dac_high dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd} t_rise=100p t_fall=100p
.model sequencer_dac_low dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p

* output buffers
xbuffer_pre pre pre_a dvdd dvss sg13g2_buf_1
xbuffer_dump dump dump_a dvdd dvss sg13g2_buf_1
xbuffer_rst rst rst_a dvdd dvss sg13g2_buf_1
xbuffer_count11 count11 count11_a dvdd dvss sg13g2_buf_1
xbuffer_count10 count10 count10_a dvdd dvss sg13g2_buf_1
xbuffer_count9 count9 count9_a dvdd dvss sg13g2_buf_1
xbuffer_count8 count8 count8_a dvdd dvss sg13g2_buf_1
xbuffer_count7 count7 count7_a dvdd dvss sg13g2_buf_1
xbuffer_count6 count6 count6_a dvdd dvss sg13g2_buf_1
xbuffer_count5 count5 count5_a dvdd dvss sg13g2_buf_1
xbuffer_count4 count4 count4_a dvdd dvss sg13g2_buf_1
xbuffer_count3 count3 count3_a dvdd dvss sg13g2_buf_1
xbuffer_count2 count2 count2_a dvdd dvss sg13g2_buf_1
xbuffer_count1 count1 count1_a dvdd dvss sg13g2_buf_1
xbuffer_count0 count0 count0_a dvdd dvss sg13g2_buf_1
xbuffer_ovf ovf ovf_a dvdd dvss sg13g2_buf_1
.ends sequencer_cosim
