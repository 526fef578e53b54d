VREG droops when the oscillator starts in the loop
==================================================

In the all-transistor loop run at tt, VREG falls from 1.499 V to 1.356 V in the first 30 ns and recovers in
about 0.3 us. At the operating point the dividers and buffers are still, and once the oscillator starts they
draw about 4 mA more from VREG within a few nanoseconds. The ldo's gate node has to slew its 250 pF lag
capacitor, so the output capacitor carries the step alone. This is the load-step weakness of the first-cut ldo
and is not fixed yet. It moves the feedback path's delay by about 0.18 ns early in the run, which the loop
absorbs.
