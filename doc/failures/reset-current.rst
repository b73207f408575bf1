A-side reset current above its design value
===========================================

The cta block testbench (schematic, tt) measured 10.1 uA into A during reset against the 8 uA design value, and the cell drew 6.2 uA from vdd on average against the 3.2 uA budgeted for the reset currents. VPRE took in 1.1 uA net, because the A currents exceed the B currents.

Cause: the pfet mirror holds its gate between resets. When reset rises, charge sharing pulls the held gate down, and it has not recovered within the 100 ns of reset.

This is not fixed and costs active power. The column testbench prints the supply powers separately (power_vdd_uw, power_vpre_uw).
