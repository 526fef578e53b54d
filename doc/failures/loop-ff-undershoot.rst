Phase-step undershoot at ff
===========================

Once the ff corner had an operating point, its 1.1 us loop run (``benches/loop.py --corner ff``, schematic, C1 of
100 pF) held only 26 cycles within 50 ps. The 0.5 ns start error fell through zero at 230 ns, undershot to
-72 ps at 460 ns and came back with the filter zero's time constant, crossing -50 ps only at 770 ns and ending at
-22 ps. The same runs gave -40 ps of undershoot at tt and -8 ps at ss, with 75 and 76 cycles.

The undershoot is the loop's own response. After a phase step the error of a type-II loop keeps a slow term
that decays at the filter zero, with an amplitude of about the step times wz / wc, the zero over the crossover.
At ff the filter's R is at its low end (6.29 kOhm against 7.5 at tt), and wz / wc goes as 1 / (R^2 C1). The
model, fitted in the same runs and started from each run's measured phase and frequency error, agreed within
6.4 % at ff and put the undershoot at -48, -45 and -59 ps at tt, ss and ff.

C1 now has 110 units instead of 55 (200 pF), which halves wz and leaves wc where it was. The same model runs gave:

========  =========================  =====================
C1        undershoot, tt / ss / ff   least phase margin
========  =========================  =====================
100 pF    -48 / -45 / -59 ps         67.4 / 67.6 / 67.1
140 pF    -36 / -34 / -45 ps         69.0 / 68.9 / 69.2
200 pF    -27 / -26 / -34 ps         70.2 / 69.8 / 70.8
========  =========================  =====================

The hold path now charges C1 through R with a time constant near 2.3 us, so the first count of the band search,
5 us after the enables, sees vctrl about 10 % short of the hold voltage, a frequency error near 0.4 %. The
model's sequencer from reset still chooses the band that the loop bench chooses at every corner (7, 2 and 12),
and its lock time stays at 29 to 30 us. The larger C1 costs 55 more units of 30 um by 30 um MIM.

With C1 at 200 pF the whole CI run's loop benches held 74, 75 and 70 cycles at tt, ss and ff, the ff run
undershooting to -41 ps, and the model agreed within 6.7, 9.8 and 6.0 %. The least phase margin rose to 69.9
degrees. The price is in the noise budget, 0.96 ps at tt against 0.73 ps with 100 pF, since the loop now
suppresses less of the oscillator's noise near 30 kHz; the row allows 1.5 ps.
