Bias block noise sets the random jitter
=======================================

The oscillator mirrors the bias block's 50 uA at ib 90 to 1 into its tail M2, and by M9 into the varactor gates'
bias, so the bias block's current noise (120 pA/rtHz at 10 kHz, 35 pA/rtHz at 1 MHz) reaches the tank through the
tail gate tgate. The budget measures the gate's response to a current at ib_vco in the same run as its .noise
points and shapes the bias share with it. With R1 of 10 um res_high_po it gave 2.40 ps rms from 10 kHz to
40 MHz, 2.35 ps of it from the bias block, against the specification's 1.5 ps.
An AC run of the oscillator at its operating point (schematic, tt, code 8, vctrl 0.85 V) reads 73.1 pF on tgate,
64.8 pF of M2, 5.7 pF of M9 and 1.8 pF of C1. With R1 at 10.9 kOhm and the diode M1 at 2.35 kOhm the gate's
corner sat at 164 kHz.

R1 is now 75 um of res_high_po 0.35 um wide (75.6 kOhm at tt), which puts the corner at 28 kHz, a time constant of
5.7 us. So that the band search does not count a tail that is still settling, an nfet_01v8 M23 of 2 um by 0.15 um
shorts R1 while hold is high (POWER_UP, SEARCH and FAIL). The vco has a port hold after ib, and pll_osc passes
the core's hold to it. The osc bench, the model's oscillator sweeps, the spur bench's counts and the vco block
deck hold it high, as the band search does. The noise budget and the spur bench's locked run hold it low.
Ten um of res_xhigh_po would give nearly the same value, but ngspice treats the kit model's voltage-dependent
body as noiseless, so every noise run would lose R1's own noise.

The AC run gives the gate's corner at each corner:

======  ===========  ========  =========
corner  R1 of 10 um  hold low  hold high
======  ===========  ========  =========
tt      164 kHz      28.0 kHz  489 kHz
ss      140 kHz      23.7 kHz  292 kHz
ff      188 kHz      32.3 kHz  648 kHz
======  ===========  ========  =========

With hold low, tgate sits within 2.2 uV of ib at ss and at ff process at 125 C, M23's leakage included, under
2 ppm of frequency. With the tank shorted, the falling edge of hold steps tgate by 15 to 18 uV at tt, ss and ff,
0.001 % of frequency, which decays with the filter.

``python3 benches/noise.py --corner tt`` (schematic) gives these shares in ps rms at the lowest gain over the codes:

=================  ===========  ==========
source             R1 of 10 um  R1 and M23
=================  ===========  ==========
total              2.40         0.73
total at band 7    2.05         0.66
bias               2.35         0.57
pump and detector  0.36         0.36
regulator          0.19         0.19
oscillator         0.17         0.16
filter             0.09         0.09
dividers           0.01         0.01
=================  ===========  ==========

The oscillator with the bias block reads -109.9 dBc/Hz at 1 MHz (-95.9 before), and the least phase margin is
67.4 degrees (67.5 before).
The budget still leaves out the tail mirror's own low-frequency noise through M2. A separate .noise run of tgate
in the budget's frame at tt, scaled by the same measured sensitivity as the bias share, puts it at 0.35 ps with
R1 of 10 um and at 0.18 ps now, almost all of it R1's thermal noise, which would raise the 0.73 ps to 0.75 ps.

Starts of the oscillator in the osc bench's frame (bias block, filter held at 0.85 V, code 8, schematic), counted
over 20 cycles. The first two columns compare the count 60 ns after the start with the count at 300 ns, the last
the count at 1 us with the one at 60 ns:

======  ===========  =========  ========
corner  R1 of 10 um  hold high  hold low
======  ===========  =========  ========
tt      0.0064 %     0.0007 %   -0.014 %
ff      0.0016 %     -0.0048 %  -0.004 %
======  ===========  =========  ========

With hold high tgate follows ib, whose own creep after the start moves the frequency by 0.009 % between 100 ns
and 1 us at tt (0.002 % with R1 of 10 um).
``python3 benches/osc.py --corner tt`` (schematic) reads the tuning as before, cover_low_ghz 2.3300,
cover_high_ghz 2.8354, overlap_min_mhz 53.46, tune_min_pct 1.50 and amplitude_min_v 1.003, with start_error_pct
0.0007 (0.0064 before).
The start runs were not made at ss, and the loop bench and signoff have not been run with the change.

C1 of the loop filter was later doubled to 200 pF (``doc/failures/loop-ff-undershoot.rst``). The model bench at tt
in the whole CI run then gave 0.96 ps, 0.84 ps of it the bias share, because the lower filter zero leaves more of
the oscillator's noise near 30 kHz unsuppressed. The row is met, and so is its 1.1 ps stretch.

R1 was later lengthened to 300 um (about 302 kOhm), which puts the corner near 7 kHz, to keep the bias block's
VDD ripple off the tail at sc (``doc/failures/supply-jitter-sc.rst``). The noise budget at tt then gave 0.67 ps in
``python3 benches/pll.py model --corner tt`` (schematic), 0.25 ps of it the bias share.
