Bias block noise sets the random jitter
=======================================

The first noise budget of the model bench at tt gave 8.4 ps rms from 10 kHz to 40 MHz, against the
specification's 1.5 ps, almost all of it the bias block's share. That figure was too high. The budget applied the
oscillator's step response to a current drawn from ib_vco (-3.9 MHz for each microampere) at every offset, and
took the tail gate's filter to be R1 with the 1.8 pF MIM alone, with a corner near 9 MHz. The gate capacitance of
the tail device M2 (90 units of 80 um by 2 um) sits across the same node, so the filter's real corner is near
300 kHz. An AC run of the oscillator from a current at ib_vco to the tail gate (tt) reads 2.35 kOhm at 1 kHz,
2.0 kOhm at 100 kHz, 380 Ohm at 1 MHz and 38 Ohm at 10 MHz.

The budget now measures that response in the same run as its .noise points and shapes the bias share with it.
``python3 benches/noise.py --corner tt`` then gives 2.40 ps rms at the lowest gain over the codes (2.05 ps at
the locking band 7), with the bias block's share at 2.35 ps and everything else together under 0.5 ps
(oscillator 0.17, pump and detector 0.36, regulator 0.19, filter 0.09, dividers 0.01 ps). The oscillator
reads -95.9 dBc/Hz at 1 MHz. The row is still missed.

The bias block's current into ib_vco carries 120 pA/rtHz at 10 kHz and 35 pA/rtHz at 1 MHz, most of it from its
diode xm3, its mirror xm1 and xm2, xm4 and R1, and the vco mirrors it 90 to 1 into its tail. Not fixed. A gate
filter with its corner near 30 kHz leaves about 0.6 ps for this share, but its time constant of 5 us is as long
as the sequencer's POWER_UP state, so the band search would count a tail current that is still settling. The
candidate fix is a larger filter resistor that a switch bypasses while hold is asserted (POWER_UP and SEARCH), so
that the tail settles fast for the counts and is filtered once the loop closes. That gives the vco a hold input
and changes every deck that instantiates the oscillator.
