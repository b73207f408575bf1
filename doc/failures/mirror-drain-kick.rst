Mirror drain kicks on the reset currents
========================================

The reset sources are switched at their drains. When a switch closes, the drain of its mirror device jumps from the rail to A or B, and while open the device sits in triode with its channel coupled to the drain. Each reset edge kicked the A-side gate node (bias) by -45 mV and the B-side gate node (vbn_local) by +70 mV at tt, so the reset currents overshot to two or three times their value (probe of the column testbench, schematic, tt). The overshooting B current came back through VOUT and cost 1.5 to 2.6 uW of active power. The kicks on bias also reached the column sink through its bias copy and moved the column at ss_cold.

Fixes: a MIM capacitor of 2.5 um x 2.5 um from bias to reset and another from vbn_local to reset_b cancel most of each kick from the opposite edge. Power at tt fell from 19.93 uW to 17.96 uW (column testbench, schematic). Sized at 3 um and 3.5 um the capacitors over-corrected, the B current collapsed and the gain fell to 4. The overshoot had also helped the reset to finish, so the threshold shares of the reset sources rose from 213 uV to 349 uV per kit sigma at tt.

The capacitors also push both mirrors off when reset rises at the end of power-down, which held back the wake-up: at ss_cold the first valid conversion then saw a 0.32 mV column disturbance and wakeup printed nothing. The settling phase after power-down is therefore 28 slots instead of 20. Wake-up at ss_cold then reads 1.70 us (wakeup testbench, schematic).
