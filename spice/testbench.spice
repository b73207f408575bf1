* column testbench
* supplies
vdd vdd 0 {vdd}
vjot vjot 0 {vdd}
vbias vbias 0 {vdd}

* phases
xsequencer clk rst_n pd power_down reset clamp precharge track init transfer strobe valid vdd 0 sequencer_model

* sources of the macro
xvpre vpre_drive vpre_source
vmeter_vpre vpre_drive vpre 0
xibias ibias power_down vbias ibias_source
xref ref_drive transfer ref_source
vmeter_ref ref_drive ref 0

* column line and two alternating jots
xline col far column_line
xjot_a far gate_a select_b_a vjot 0 jot
xjot_b far gate_b select_b_b vjot 0 jot

xcolumn col ibias vpre ref power_down reset clamp precharge track strobe dout vdd 0 column
