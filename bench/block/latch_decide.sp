latch decisions and delay at 0.75 V with 1, 5 and 20 mV steps in both orders
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/latch.spice
.param vdd=1.8
.temp 27
.option num_threads=1

* input difference per conversion, the first one presets dout
.param step0=-20m step1=1m step2=-1m step3=5m step4=-5m step5=20m step6=-20m
.param vpre=0.75

Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe in slots 17 to 19 through the sequencer's 1 kOhm
Vstrobe strobe_source 0 pulse(0 {vdd} 425n 1n 1n 74n 500n)
Rstrobe strobe_source strobe 1k

* inputs change at the start of each conversion
Vinp inp_source 0 pwl(0 {vpre+step0/2} 500n {vpre+step0/2} 501n {vpre+step1/2} 1000n {vpre+step1/2}
+ 1001n {vpre+step2/2} 1500n {vpre+step2/2} 1501n {vpre+step3/2} 2000n {vpre+step3/2}
+ 2001n {vpre+step4/2} 2500n {vpre+step4/2} 2501n {vpre+step5/2} 3000n {vpre+step5/2}
+ 3001n {vpre+step6/2})
Vinn inn_source 0 pwl(0 {vpre-step0/2} 500n {vpre-step0/2} 501n {vpre-step1/2} 1000n {vpre-step1/2}
+ 1001n {vpre-step2/2} 1500n {vpre-step2/2} 1501n {vpre-step3/2} 2000n {vpre-step3/2}
+ 2001n {vpre-step4/2} 2500n {vpre-step4/2} 2501n {vpre-step5/2} 3000n {vpre-step5/2}
+ 3001n {vpre-step6/2})

* 1 MOhm leaves each 50 fF node floating through the decision, as the cta output is,
* and still settles it (50 ns) long before the next strobe
Rinp inp_source inp 1meg
Rinn inn_source inn 1meg
Cinp inp 0 50f
Cinn inn 0 50f

* next stage and wire, estimate
Cdout dout 0 10f

X1 inp inn strobe dout vdd vss latch

.control
tran 0.05n 3.5u

let half = v(vdd)[0]/2
compose expected values 0 1 0 1 0 1 0
let errors = 0
let worst = 0
let k = 0
while k lt 7
  let strobe_time = k*500n + 425n
  let read_time = k*500n + 495n
  let search_time = strobe_time - 2n
  let level = -1
  meas tran level find v(dout) at=$&read_time
  let bit = level gt half
  if level lt 0
    let bit = -1
  end
  if bit ne expected[k]
    let errors = errors + 1
  end
  let delay = -1
  if k gt 0
    meas tran delay trig v(strobe) val=$&half td=$&search_time rise=1 targ v(dout) val=$&half td=$&search_time cross=1
  end
  if delay gt 75n
    let delay = -1
  end
  if delay gt worst
    let worst = delay
  end
  let delay_ns = delay*1e9
  if delay lt 0
    let delay_ns = -1
  end
  echo "decision$&k = $&bit"
  if k gt 0
    echo "delay_ns$&k = $&delay_ns"
  end
  let k = k + 1
end
let worst_ns = worst*1e9
echo "errors = $&errors"
echo "worst_delay_ns = $&worst_ns"

* kickback of the +1 mV decision: common mode at its low point within 10 ns,
* difference 10 ns after the strobe
let before_time = 925n - 1n
let after_time = 925n + 10n
meas tran inp_before find v(inp) at=$&before_time
meas tran inn_before find v(inn) at=$&before_time
meas tran inp_after find v(inp) at=$&after_time
meas tran inn_after find v(inn) at=$&after_time
let common = (v(inp) + v(inn))/2
meas tran common_low min common from=925n to=935n
let kick_common_mv = ((inp_before + inn_before)/2 - common_low)*1e3
let kick_difference_mv = ((inp_after - inn_after) - (inp_before - inn_before))*1e3
echo "kick_common_mv = $&kick_common_mv"
echo "kick_difference_mv = $&kick_difference_mv"
.endc
.end
