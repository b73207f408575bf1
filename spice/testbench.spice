* column testbench; vdd, vjot and vbias come from the stimulus

* phases
xsequencer clk rst_n pd power_down reset clamp precharge track init transfer strobe valid vdd 0 sequencer_model

* sources of the macro
xvpre_p vpre_p_drive vdd level_source level=0.20
vmeter_vpre_p vpre_p_drive vpre_p 0
xvpre_n vpre_n_drive vdd level_source level=0.97
vmeter_vpre_n vpre_n_drive vpre_n 0
xvout vout_drive vdd level_source level=0.78
vmeter_vout vout_drive vout 0
xibias ibias power_down vbias ibias_source
xref ref_drive transfer vdd ref_source
vmeter_ref ref_drive ref 0

* column line and two alternating jots
xline col far column_line
xjot_a far gate_a select_b_a vjot 0 jot
xjot_b far gate_b select_b_b vjot 0 jot

xcolumn col ibias vpre_p vpre_n vout ref power_down reset clamp precharge track strobe dout vdd vss column
vmeter_vss vss 0 0
