The supply testbench reads the oscillator's drift at 1 MHz
==========================================================

At ss the pushing term of the supply testbench peaks at the 1 MHz tone, and its figure moves from run to run by
more than the circuit does. Three signoff sim runs at ss with the same circuit gave the following. The first
used the netlists before the pump's quiet level, and the pump is not in the ripple deck. The second and third
ran the same cells, the third in another device order and with the lock point 0.1 mV higher on vctrl.

==============================  ============  ============  ============
run                             VREG ripple   deviation     pushing term
==============================  ============  ============  ============
supply_ss_signoff               0.261 mV pp   27.96 kHz     3.07 ps
supply_att2_ss                  0.262 mV pp   18.82 kHz     2.07 ps
supply_att2_ss_tree             0.262 mV pp   22.33 kHz     2.45 ps
==============================  ============  ============  ============

VREG carries the same ripple in all three. At the oscillator's pushing at ss (-76 MHz/V for a step, -92 MHz/V
for a 1 MHz sine) that ripple moves the frequency by 10 to 12 kHz, about half of what is read. The rest comes
from the oscillator itself. The 1 MHz tone is the last segment, 1.97 to 2.97 us after the start, and through
it the frequency still falls by about 0.8 MHz per us as the tail gate and vctrl settle (vctrl drifts 1.1 mV in
the window). The fit takes out a straight line, but over a single period the bend of the settling shares its
shape with the sine, so part of it is read as ripple. A cubic term in the fit leaves the problem
ill-conditioned and gives no better figure.

With the pump's quiet level the row is met at ss with any of the three readings (3.28 ps
at most). Reading the 1 MHz tone against a second run with VDD held flat, which settles the same way, would
remove the drift from the figure.

With all tones at once
----------------------

The oscillator now runs under all eight tones together for 1.2 us, VREG from a source that carries the
regulator's ripple, and every tone is read from one fit over the 1 us from 200 ns on. In a single run the 1 MHz
reading still took part of the drift. In a window from 100 ns, vctrl was still settling after the tank's start
(about 25 ns) and the 1 MHz tone read 41.5 kHz (-272 MHz/V) at tt, so the window starts at 200 ns. From there,
at sc, the 1 MHz tone read 45.1 kHz, and a second run under the negated tones read 26.2 kHz. Half their
difference is 34.8 kHz (-132 MHz/V from VREG, against -116 to -127 MHz/V at the other tones), and half their
sum, 12.2 kHz, is the drift's share. Both runs are the testbench's oscillator deck at sc, band 13 and 0.874 V
(schematic with tankbuf and div2 extracted).

Fix
---

The testbench runs the oscillator twice, under the tones and under their negatives, and takes half the
difference. The drift is the same in both runs and drops out, and it is printed per tone as ``drift_*_khz``.

The 1 MHz tone then reads as follows (``python3 benches/supply.py --corner CORNER``, schematic with tankbuf and
div2 extracted). The single run is the first of the pair on its own, read from the same window.

======  ==============  ==============  ==============  ==============
corner  single run      pair            drift           pushing term
======  ==============  ==============  ==============  ==============
tt      18.60 kHz       19.23 kHz       3.56 kHz        2.16 ps
ss      22.30 kHz       28.46 kHz       7.46 kHz        3.12 ps
======  ==============  ==============  ==============  ==============

At ss the single run reads 6.2 kHz below the pair, so a single run can lose part of the tone to the drift as
well as gain it.
