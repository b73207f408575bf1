* hatchreadout column

.subckt column col ibias vpre ref power_down reset clamp precharge track strobe dout vdd vss
xsink col ibias power_down bias vdd vss sink
xsampler col top in vpre track clamp vdd vss sampler
xcta top in ref out outr vpre bias reset clamp precharge power_down vdd vss cta
xlatch out outr strobe dout vdd vss latch

* wire-load estimates between the blocks
cw_bias bias vss 15f
cw_vpre vpre vss 40f
cw_col col vss 10f
.ends
