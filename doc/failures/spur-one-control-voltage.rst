Reference spur at one control voltage
=====================================

The spur bench ran its ripple deck only at the lock point that its counts give at ss (band 2, vctrl about
0.83 V). There the pump's up and down pulses nearly cancel at zero net charge, the fref ripple on vctrl is about
63 uV and the spur -86.2 dBc. The loop can lock anywhere from 0.43 to 1.26 V on its band, and the whole transistor
loop at ss, with the regulator's own VREG near 1.50 V, locks on band 1 near 0.65 V. Toward the window's ends the
pump's zero-charge waveform grows (its static phase at ss reaches -18 ps at 0.45 V), and so does the ripple:
1.42 mV and -61.4 dBc at 0.45 V, 1.15 mV and -65.8 dBc at 1.25 V. The bench also set the detector where the
third reference cycle alone carried zero net charge, 0.2 ps from the zero over the cycles that its Fourier sum
reads.

The bench now runs the ripple deck at 0.45 V, at the lock point and at 1.25 V, each with the band's gain at that
voltage from two counts 0.1 V apart and the detector at the offset where the pump's mean charge per cycle is zero
over the five cycles read. ``spur_dbc`` is the worst of the three. The specification's -45 dBc is met by 16 dB, so
no circuit was changed.
