latch supply current over seven conversions and leakage with the strobe held low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/latch.spice
.option num_threads=1
.param vpre=0.75 step=5m

Vdd vdd 0 {vdd}
Vss vss 0 0

* eight conversions, strobe low from 4 us, one more decision at 9 us, strobe low again
Vconversions strobe_pulses 0 pulse(0 {vdd} 425n 1n 1n 74n 500n 8)
Vlast strobe_source strobe_pulses pulse(0 {vdd} 9425n 1n 1n 74n 500n 1)
Rstrobe strobe_source strobe 1k

* the sign alternates for the first eight conversions, so dout toggles at every decision
Vinp inp_source 0 pulse({vpre+step/2} {vpre-step/2} 500n 1n 1n 499n 1000n 4)
Vinn inn_source 0 pulse({vpre-step/2} {vpre+step/2} 500n 1n 1n 499n 1000n 4)
Rinp inp_source inp 1meg
Rinn inn_source inn 1meg
Cinp inp 0 60f
Cinn inn 0 60f

* next stage and wire, estimate
Cdout dout 0 10f

X1 inp inn strobe dout vdd vss latch

.control
tran 0.1n 14.5u

let supply = v(vdd)[0]
meas tran active_current avg i(vdd) from=500n to=4u
meas tran idle_current_low avg i(vdd) from=8u to=9u
meas tran idle_current_high avg i(vdd) from=13.5u to=14.5u
meas tran dout_low find v(dout) at=9u
meas tran dout_high find v(dout) at=14.5u

let power_uw = -active_current*supply*1e6
let leakage_dout_low_na = abs(idle_current_low)*1e9
let leakage_dout_high_na = abs(idle_current_high)*1e9
echo "power_uw = $&power_uw"
echo "dout_low = $&dout_low"
echo "leakage_dout_low_na = $&leakage_dout_low_na"
echo "dout_high = $&dout_high"
echo "leakage_dout_high_na = $&leakage_dout_high_na"
.endc
.end
