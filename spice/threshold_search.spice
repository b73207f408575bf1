.subckt threshold_search_model clk rst_n valid strobe dout
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss

* inputs
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(valid vss) %vd(strobe vss) %vd(dout vss)]
+ [clk_d rst_n_d valid_d strobe_d dout_d] search_adc
.model search_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
* irreversible place 2 follows the sequencer, which holds place 1
asearch [clk_d rst_n_d valid_d strobe_d dout_d]
+ [code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ search_logic
.model search_logic d_cosim(simulation="$ROOT/build/rtl/threshold_search_cosim.so" delay=0.5n irreversible=2)

* outputs
* The bridge levels come from the vdd parameter because a dac_bridge cannot
* follow the vdd pin, so the including deck must set .param vdd.
aoutputs [code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [%vd(code8 vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss)
+ %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(done vss)]
+ search_dac
.model search_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.ends threshold_search_model
