Differential kicks miss the bias block's low-frequency path
===========================================================

The budget first turned every low-frequency noise current into phase through the mean of the differential ISF,
with the varactor gates' voltage noise added through the oscillator gain. For a 1 uA step drawn from ib_vco at
tt, band 7, that predicts -1.47 MHz through the tank currents and -0.58 MHz through the varactor gates, -2.05 MHz
in all. Two transients of the oscillator, alike but for that current, read -3.85 MHz.
The bias current sets the tail current through the 90 to 1 mirror. Besides the swing, the tail current moves
the tank's common mode and with it the pair's junction capacitances, which a differential kick leaves alone.
That path is the likely rest of the difference; it was not simulated apart.
The bias block's low-frequency noise is now counted through the oscillator's measured sensitivity to a 0.5 uA
step at ib_vco, from a second short transient that starts like the kicked run, and its differential-ISF and
varactor-gate terms are left out. The oscillator's own devices still go through the differential ISF alone.
