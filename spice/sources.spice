* bench sources for the column

* clamp and precharge levels: shared buffers with 100 ohm output resistance, supplied from vdd,
* so that they come up with it
.subckt level_source level vdd level=0.75
bsource drive 0 v = {level} * v(vdd) / {vdd}
rout drive level 100
.ends

* bias generator: 1 uA from vdd, off while power_down is high
.subckt ibias_source ibias power_down vdd
bgen vdd ibias i = 1u * max(0, min(1, 1 - v(power_down) / {vdd}))
rout vdd ibias 1g
.ends

* reference step: follows transfer, through 1 kOhm; 21 mV through 10 fF and its 1 fF of wiring on
* 0.5 pF is 0.45 mV at the column, and the cta's own offset adds about 0.1 mV
.subckt ref_source ref transfer vdd vref=0.75 vstep=0.021
bstep drive 0 v = ({vref} + {vstep} * max(0, min(1, v(transfer) / {vdd}))) * v(vdd) / {vdd}
rout drive ref 1k
.ends
