latch decisions, kickback and input capacitance at three input common modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/latch.spice
.option num_threads=1

* input difference per conversion, the first one presets dout
.param step0=-20m step1=1m step2=-1m step3=5m step4=-5m step5=20m step6=-20m
.param common=0.75

Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe in slots 17 to 19 through the sequencer's 1 kOhm
Vstrobe strobe_source 0 pulse(0 {vdd} 425n 1n 1n 74n 500n)
Rstrobe strobe_source strobe 1k

* inputs change at the start of each conversion
Vinp inp_source 0 pwl(0 {common+step0/2} 500n {common+step0/2} 501n {common+step1/2} 1000n {common+step1/2}
+ 1001n {common+step2/2} 1500n {common+step2/2} 1501n {common+step3/2} 2000n {common+step3/2}
+ 2001n {common+step4/2} 2500n {common+step4/2} 2501n {common+step5/2} 3000n {common+step5/2}
+ 3001n {common+step6/2})
Vinn inn_source 0 pwl(0 {common-step0/2} 500n {common-step0/2} 501n {common-step1/2} 1000n {common-step1/2}
+ 1001n {common-step2/2} 1500n {common-step2/2} 1501n {common-step3/2} 2000n {common-step3/2}
+ 2001n {common-step4/2} 2500n {common-step4/2} 2501n {common-step5/2} 3000n {common-step5/2}
+ 3001n {common-step6/2})

* cta output model: 60 fF (CO and wiring) driven until slot 12, then floating
* through the strobe as out and outr are
Vfloat float 0 pulse(1 0 300n 1n 1n 198n 500n)
Sinp inp_source inp_node float 0 output_switch
Sinn inn_source inn_node float 0 output_switch
.model output_switch sw vt=0.5 vh=0 ron=1k roff=1e15
Cinp inp_node 0 60f
Cinn inn_node 0 60f

* next stage and wire, estimate
Cdout dout 0 10f

X1 inp_node inn_node strobe dout vdd vss latch

* a second latch with the strobe low, for the input capacitance that the cta output sees
Vprobe probe_p 0 dc {common} ac 1
Vprobe_n probe_n 0 dc {common}
Cprobe_dout probe_dout 0 10f
X2 probe_p probe_n vss probe_dout vdd vss latch

.control
let errors = 0
let worst = 0
let kick_difference_worst = 0
let kick_common_worst = 0
let capacitance_worst = 0
let case = 0
foreach level 0.55 0.75 1.1
  alterparam common = $level
  reset

  * strobe low, switches closed: the latch as the cta output sees it
  ac lin 1 1meg 1meg
  let capacitance = imag(i(vprobe))/(2*pi*1e6)*1e15
  let capacitance_ff = abs(capacitance)
  if capacitance_ff gt capacitance_worst
    let capacitance_worst = capacitance_ff
  end
  echo "input_capacitance_ff_$&case = $&capacitance_ff"

  tran 0.1n 3.5u
  let half = v(vdd)[0]/2
  compose expected values 0 1 0 1 0 1 0
  let k = 0
  while k lt 7
    let read_time = k*500n + 495n
    let search_time = k*500n + 420n
    meas tran level find v(dout) at=$&read_time
    let bit = level gt half
    if bit ne expected[k]
      let errors = errors + 1
    end
    if k gt 0
      meas tran edge when v(strobe)=$&half rise=1 td=$&search_time
      meas tran settled when v(dout)=$&half cross=1 td=$&search_time
      let delay = settled - edge
      if delay gt worst
        let worst = delay
      end
    end
    let k = k + 1
  end

  * kickback of the +1 mV and -1 mV decisions, 2 ns either side of the strobe edge
  let k = 1
  while k lt 3
    let search_time = k*500n + 420n
    meas tran edge when v(strobe)=$&half rise=1 td=$&search_time
    let before_time = edge - 2n
    let after_time = edge + 2n
    meas tran inp_before find v(inp_node) at=$&before_time
    meas tran inn_before find v(inn_node) at=$&before_time
    meas tran inp_after find v(inp_node) at=$&after_time
    meas tran inn_after find v(inn_node) at=$&after_time
    let kick_difference = ((inp_after - inn_after) - (inp_before - inn_before))*1e3
    let kick_common = ((inp_after + inn_after) - (inp_before + inn_before))/2*1e3
    if abs(kick_difference) gt kick_difference_worst
      let kick_difference_worst = abs(kick_difference)
    end
    if abs(kick_common) gt kick_common_worst
      let kick_common_worst = abs(kick_common)
    end
    echo "kick_difference_mv_$&case$&k = $&kick_difference"
    echo "kick_common_mv_$&case$&k = $&kick_common"
    let k = k + 1
  end
  let case = case + 1
end

let worst_ns = worst*1e9
echo "errors = $&errors"
echo "worst_delay_ns = $&worst_ns"
echo "kick_difference_mv = $&kick_difference_worst"
echo "kick_common_mv = $&kick_common_worst"
echo "input_capacitance_ff = $&capacitance_worst"
.endc
.end
