Bias block noise sets the random jitter
=======================================

The noise budget of the model bench at tt gives 8.4 ps rms from 10 kHz to 40 MHz, against the specification's
1.5 ps, and the oscillator reads -80 dBc/Hz at 1 MHz, against the plan's -112 dBc/Hz. The bias block's share
is 8.38 ps. Oscillator, pump and detector, regulator, filter and dividers together give 0.45 ps. Runs of
benches/noise.py alone with the plan's band table gave 5.8 ps at ss and 9.7 ps at ff, the bias block's share
again nearly all of it.
The bias block's current into ib_vco carries 120 pA/rtHz at 10 kHz and 35 pA/rtHz at 1 MHz, most of it from
its diode xm3, its mirror xm1 and xm2, xm4 and R1. The vco mirrors that current 90 to 1 into its tail, through a
gate filter (about 10 kOhm and 1.8 pF) whose corner is near 9 MHz, and the oscillator moves by -3.9 MHz for
each microampere drawn from ib_vco. The loop removes this only below its crossover, 1.5 to 1.8 MHz over the bands.
Not fixed. The bias block's share must fall by about 15 dB between 100 kHz and 3 MHz to meet the row: the tail's
reference needs far less noise current at ib_vco, a gate filter with its corner well below 100 kHz, a smaller
mirror ratio, or a smaller frequency sensitivity to the tail current. Applied to the same run's current noise and
sensitivity, a first-order filter at 100 kHz leaves 1.6 ps for this share, at 30 kHz 0.6 ps and at 10 kHz 0.2 ps,
before the noise of the filter itself.
