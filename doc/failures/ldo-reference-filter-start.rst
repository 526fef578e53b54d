Reference filter slows the regulator's start from enable
========================================================

A first version of the mended regulator took its reference through 100 kOhm of res_high_po onto 5.4 pF, for a soft start and to filter the bandgap's noise.
The block deck benches/blocks/ldo.sp (bandgap, bias and ldo enabled together) then read VREG at 1.485 V 7.35 us after enable at tt and 9.93 us at ss.
The sequencer's power-up window is 400 reference cycles (4.9 us at 81.8 MHz), and the model starts its oscillator only once ldo_start_s has passed, so its band search would count before VREG was up.

The capacitor is charged from the bandgap's output, whose impedance is high, so vbg itself rises more slowly (0.724 V at 5 us at tt, against 0.744 V with the first cut), and the filter adds its own lag on top.
With 1.8 pF the start took 4.39 us at tt and 6.11 us at ss.
A switch across the resistor, closed for the first 3 us after enable by an RC delay on en, did not help (5.07 us at tt, 7.45 us at ss), because after it opens the filter lags the bandgap's slow creep to its final value.

The filter was removed, and the pair's reference input takes vref directly.
The soft start is now the bandgap's own rise, and VREG follows it without the overshoot that made the first cut's figure (2.32 us) look early: VREG reaches 1.485 V 2.62 us after enable at tt, 4.49 us at ss and 2.24 us at ff.
The cost is output noise, because the bandgap's noise now reaches VREG unfiltered (see doc/failures/ldo-amplifier-noise.rst).
