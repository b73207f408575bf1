Column settling after a change of jot
=====================================

The column testbench alternates two jot followers whose thresholds differ by 30 mV, with a further row-to-row level change of 10 mV. With a follower of W = 4 um, L = 0.15 um the column was still moving by 0.1 to 0.3 mV when the clamp opened (column testbench by hand, schematic, tt), which the CTA reads as a false step.

Causes, each measured in the same run:

- The follower's gm at 4 uA sets the column time constant with 2 pF of line and 1 pF of CS. A follower in moderate inversion gave about 40 ns.
- With L = 0.15 um the follower's gain was only 0.94 because of its drain conductance, so a 1 mV jot step gave 0.94 mV on the column.
- The idle jot's level was changed in the middle of the other jot's conversion. Its gate still couples into the column through its gate-source capacitance, which moved the column by about 0.1 mV at slot 10.
- Turning the track gate on through slots 18 and 19 did not help, because closing the clamp at slot 0 then kicked the column instead.

Fixes: the bench follower is W = 60 um, L = 0.5 um in its own well, which runs in weak inversion at 4 uA and has a gain near 0.98. The idle jot's level and step change in slot 19 after its last use, while the track gate is open. The column steps then measured within 0.05 mV of their intended size at tt.

The plan's column-residual line in the threshold budget (0.02 mV) is not shown to hold yet for the 30 mV jump at every corner. The threshold testbench alternates the same two jots, so any residual appears there.
