sequencer phases through reset release and a power-down pulse

.include $ROOT/spice/sequencer.spice
.param vdd=1.8
.param release=100n

* supplies and controls
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 12n 1n 1n 11.5n 25n)
vrst rst_n 0 pwl(0 0 {release} 0 {release+1n} {vdd})
vpd pd 0 pwl(0 0 {release+3u} 0 {release+3u+1n} {vdd} {release+4u} {vdd} {release+4u+1n} 0)

xsequencer clk rst_n pd power_down reset clamp precharge track init transfer strobe valid vdd vss
+ sequencer_model

* phase line loads, wire-load estimate
cpower_down power_down vss 100f
creset reset vss 100f
cclamp clamp vss 100f
cprecharge precharge vss 100f
ctrack track vss 100f
cinit init vss 100f
ctransfer transfer vss 100f
cstrobe strobe vss 100f
cvalid valid vss 100f

.control
set num_threads=1
save clk rst_n pd power_down reset clamp precharge track init transfer strobe valid
tran 1n 6.1u
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata sequencer_phases.txt clk rst_n pd power_down reset clamp precharge track init transfer strobe valid
.endc

.end
