Oscillator amplitude below 0.8 V at the hot fast corner
=======================================================

The plan asks the oscillator for at least 0.8 V of differential peak amplitude at every corner. At fh (ff,
1.71 V, 125 C, high passives, VREG 1.575 V) the osc bench read a least amplitude of 0.765 V, at code 15 with
vctrl at 0.40 V, and codes 13 to 15 stayed below 0.8 V over the whole control window
(``python3 benches/osc.py --corner fh``, schematic with tankbuf and div2 extracted).

Cause
-----

At fh the bias block gives its design current (50.6 uA at ib_vco in benches/blocks/bias.sp), so the tail
carries about 4.5 mA as at the other corners, and the bias block's spread is not the cause here. Code 15 is the
lowest band (2.20 GHz), where the coil's parallel resistance is lowest and all four bank switches are on, with
their resistance at 125 C. Fast devices at 125 C also need the least gate voltage, so the tail node sits lowest
(0.925 V, against 1.09 V at ss), and each output swings between ground and that node. The amplitude at code 15
and 0.40 V follows the tail current closely, as runs of the osc bench's deck at that point show with the tail
source M2 at other sizes (schematic, the vco fed from VREG through its own ammeter):

==========  ===========  =========  ===============
M2 (units)  vco current  tail node  amplitude
==========  ===========  =========  ===============
90          5.09 mA      0.925 V    0.765 V
100         5.60 mA      0.963 V    0.827 V
110         6.10 mA      1.000 V    0.883 V
120         6.60 mA      1.036 V    0.936 V
==========  ===========  =========  ===============

The vco current includes the varactor bias M9 (400 uA), the diode M1 and the bank's inverters.

Fix
---

M2 now has 100 units, 5.0 mA at the bias block's 50 uA. This is the smallest size in steps of ten units that
keeps 0.8 V at fh, and it costs 0.5 mA from VREG at every corner. The tail gate's filter corner moves from 28.7
to 26.0 kHz at tt (AC run of the gate's response to a current at ib, code 9, tank held), because M2 adds
7 pF to the gate.

The table gives the osc bench's figures before and after the change. The tt, ss and ff figures before are
those of the whole CI run in the README, and the sc and fh rows before and the fh row after are whole runs of
the osc bench. The other rows after come from the osc bench's deck at code 15 with vctrl at 0.40 V, the least
amplitude and lowest frequency of every whole run, and at code 0 with vctrl at 1.30 V, the highest frequency,
so their overlap and gain were not measured.

======  ==========  ==========  ===============  ===============  ===============  ============
corner  change      amplitude   lowest covered   highest covered  least overlap    gain
======  ==========  ==========  ===============  ===============  ===============  ============
tt      before      1.00 V      2.329 GHz        2.834 GHz        53.3 MHz         84 to 126 MHz/V
tt      after       1.06 V      2.314 GHz        2.810 GHz
ss      before      0.90 V      2.235 GHz        2.754 GHz        47.3 MHz         78 to 120 MHz/V
ss      after       0.96 V      2.225 GHz        2.741 GHz
ff      before      1.07 V      2.408 GHz        2.891 GHz        55.6 MHz         85 to 126 MHz/V
ff      after       1.12 V      2.388 GHz        2.858 GHz
sc      before      1.145 V     2.469 GHz        2.990 GHz        57.0 MHz         88 to 134 MHz/V
sc      after       1.19 V      2.454 GHz        2.973 GHz
fh      before      0.765 V     2.202 GHz        2.694 GHz        42.5 MHz         71 to 109 MHz/V
fh      after       0.826 V     2.192 GHz        2.675 GHz        41.2 MHz         69 to 106 MHz/V
======  ==========  ==========  ===============  ===============  ===============  ============

The extra current costs pushing, most at ss, where the tail source has the least headroom. The VREG step of
benches/blocks/vco.sp (code 8, hold high, an ideal 50 uA at ib, the deck run with each corner's header) reads:

======  ============  ============
corner  90 units      100 units
======  ============  ============
tt      -30.4 MHz/V   -41.3 MHz/V
ss      -44.9 MHz/V   -64.9 MHz/V
ff      -29.4 MHz/V   -35.0 MHz/V
fh      -16.6 MHz/V   -18.8 MHz/V
======  ============  ============

The model bench at tt (``python3 benches/pll.py model --corner tt``, block fits on the schematic) gives the
integrated jitter below. The figures with 90 units come from the same cells with the former vco, its noise
budget (benches/noise.py) run on the parameters that its own block fits gave.

==========================  ===========  ===========
figure at tt                90 units     100 units
==========================  ===========  ===========
integrated jitter           0.993 ps     1.008 ps
bias share                  0.845 ps     0.792 ps
regulator share             0.329 ps     0.476 ps
oscillator share            0.169 ps     0.169 ps
pushing in the model's fit  -37.9 MHz/V  -52.2 MHz/V
==========================  ===========  ===========

The bias share falls with the gate filter's lower corner, and the regulator's share rises with the pushing.

Tail current and the bias block's spread
----------------------------------------

The tail still mirrors the beta multiplier. At the five corners the bias testbench gives 50.6 to 52.3 uA at
ib_vco, because each corner pairs high passives with heat and low passives with cold and the beta
multiplier's dependences cancel. At the crossings it gives 31.7 uA (ff_rc_high) and 95.0 uA (ss_rc_low). At
code 15 and 0.40 V the vco drew 3.16 mA at ff_rc_high with 0.759 V of amplitude before the change and 3.46 mA
with 0.812 V after it, and 6.78 mA at ss_rc_low before it.

A tail made from the bandgap voltage across a resistor was run as a changed netlist of the vco, not drawn, with
M2 of 90 units. An amplifier inside the vco, whose input pair takes its tail current from ib, holds vbg across
36.6 um of res_high_po 1 um wide (about 12.6 kOhm at tt) by driving the gate of M1, which is no longer a diode,
and 7.2 pF of MIM on the amplifier's output keeps the loop free of ringing with hold low. R1, M23 and
C1 filter the tail gate as before. Every kit resistor spreads with the passives (res_high_po reads 0.82 to
1.19 of its typical value over the five corners), so the resistor is sized for 50 uA with high passives and
the tail then carries more than today at tt, ff and sc.

The table gives the vco current and the amplitude at code 15 and 0.40 V for each tail, and the tail gate's
noise for both in the same order.

==========  ================  ===================  =========================
corner      beta multiplier   vbg across resistor  tail gate noise at 10 kHz
==========  ================  ===================  =========================
tt          4.93 mA, 1.004 V  5.92 mA, 1.108 V     265, 88 nV/rtHz
ss          5.03 mA, 0.902 V  4.99 mA, 0.892 V     270, 115 nV/rtHz
ff          5.03 mA, 1.068 V  6.98 mA, 1.256 V     253, 78 nV/rtHz
sc          4.76 mA, 1.144 V  6.06 mA, 1.273 V     240, 73 nV/rtHz
fh          5.09 mA, 0.765 V  5.04 mA, 0.754 V     274, 112 nV/rtHz
ss_rc_low   6.78 mA, 1.198 V  6.04 mA, 1.120 V     281, 164 nV/rtHz
ff_rc_high  3.16 mA, 0.759 V  5.30 mA, 1.021 V     230, 76 nV/rtHz
==========  ================  ===================  =========================

The noise is the .noise density on the tail gate with hold low, the bandgap and the bias block included, the
oscillator held at its operating point. The referred tail spreads with the resistor instead of the crossing and
is two to three times quieter on the tail gate. It needs vbg at the vco, a port that the top netlist and
every deck that places the vco (osc, spur, supply, noise, the model's block fits, benches/blocks/vco.sp) would
have to carry, so it was not made. A tail referred to VREG instead would need no new port, but its current would
follow VREG at DC by about 3.6 mA/V, five times the 0.72 mA/V of today's tail at tt, and the model's pushing,
which the noise budget applies to the regulator's noise, is taken at DC. It was not run.
