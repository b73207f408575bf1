.subckt sequencer_model clk rst_n pd power_down reset clamp precharge track init transfer strobe valid vdd vss

* inputs
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(pd vss)] [clk_d rst_n_d pd_d] sequencer_adc
.model sequencer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
* Every d_cosim instance in one deck needs its own irreversible place, since
* ngspice crashes on a repeated one. The sequencer takes 1 and runs first.
asequencer [clk_d rst_n_d pd_d]
+ [power_down_d reset_d clamp_d precharge_d track_d init_d transfer_d strobe_d valid_d]
+ sequencer_logic
.model sequencer_logic d_cosim(simulation="$ROOT/build/rtl/sequencer_cosim.so" delay=0.5n irreversible=1)

* outputs
* The bridge levels come from the vdd parameter because a dac_bridge cannot
* follow the vdd pin, so the including deck must set .param vdd.
aoutputs [power_down_d reset_d clamp_d precharge_d track_d init_d transfer_d strobe_d valid_d]
+ [%vd(power_down_a vss) %vd(reset_a vss) %vd(clamp_a vss) %vd(precharge_a vss) %vd(track_a vss)
+ %vd(init_a vss) %vd(transfer_a vss) %vd(strobe_a vss) %vd(valid_a vss)]
+ sequencer_dac
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* driver resistance
rpower_down power_down_a power_down 1k
rreset reset_a reset 1k
rclamp clamp_a clamp 1k
rprecharge precharge_a precharge 1k
rtrack track_a track 1k
rinit init_a init 1k
rtransfer transfer_a transfer 1k
rstrobe strobe_a strobe 1k
rvalid valid_a valid 1k

.ends sequencer_model
