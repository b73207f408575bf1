* hatchreadout column

.subckt column col ibias vpre_p vpre_n vout ref power_down reset clamp precharge track strobe dout vdd vss
xsink col ibias power_down bias vdd vss sink
xsampler col top track vdd vss sampler
xcta top ref out outr vpre_p vpre_n vout bias reset clamp precharge power_down vdd vss cta
xlatch out outr strobe dout vdd vss latch

* wire-load estimates between the blocks
cw_bias bias vss 15f
cw_vpre_p vpre_p vss 40f
cw_vpre_n vpre_n vss 40f
cw_vout vout vss 40f
cw_col col vss 10f
cw_out out vss 5f
cw_outr outr vss 5f
.ends
