Secant search read numerical noise as slope
===========================================

The first mismatch run of the pfdcp testbench (20 samples at tt) gave no static phase in 4 of the 20 samples at
vctrl 0.85 V. In each of them the third and fourth trial skews lay about 0.2 ps apart, and their net charges
(-0.07 and +0.09 fC, for example) differed by little more than the numerical noise of the charge, about 0.1 fC
at a 5 ps step. The secant through those two points gave a slope near twice the pump current, which the deck's
check refused, so the run printed no figure.

Every later trial now steps along the chord through the -20 and +20 ps trials, whose 40 ps span keeps the noise
out of the slope, and the search stops once a step is under 0.25 ps. The chord is still checked against the
pump's up current.
