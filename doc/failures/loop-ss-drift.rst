The transistor loop at ss does not settle in 2.5 us
===================================================

The 2.5 us transistor loop at ss (``make loop-full``, C1 200 pF) ended 41.6 ps off and still rising, against a
static phase of 9.3 ps at 0.85 V in the pfdcp testbench. Read as a current, that is about 0.5 to 0.9 uA leaving
vctrl. The pump's netlist offered several slow nodes: the replica node vrep on 20 pF, the replica amplifier's
output vbn, the quiet level (500 kOhm, 10.9 pF), the hold switch on vcp and the window comparator's input on vctrl.

Runs
----

``benches/loop_drift.py`` (``make loop-drift``) runs the loop bench's closed-loop deck again with a zero-volt
source in series with every element on vcp and vctrl, in the top and inside the pump, and prints each probe's
mean over the first and the last microsecond and its slope. The runs below were made with the same probes
placed by hand in a copy of the loop bench, at ss, with the behavioural oscillator and dividers
(``benches/loop.py --fallback --stop-ns 2500``) and with every block on transistors. The figures are from the
schematic.

Behavioural oscillator, 2.5 us
------------------------------

With the oscillator and dividers behavioural and the pump, filter, window, regulator, bandgap and bias on
transistors, the loop ends at -0.04 ps with vctrl flat within 0.4 mV over the last microsecond. None of the pump's
slow nodes moves.

=====================================  ======================  ======================
probe                                  0.73 to 0.98 us         2.20 to 2.45 us
=====================================  ======================  ======================
vcp                                    0.8011 V                0.8036 V
vrep                                   0.8003 V                0.8027 V
vbn                                    0.7462 V                0.7461 V
quiet level                            1.708 V                 1.708 V
C1 (the filter's zero node)            0.8094 V                0.8063 V
pump output, mean                      -0.92 uA                -0.29 uA
hold switches XMh1 and XMh2            -0.10 nA                0.015 nA
replica amplifier's gates on vcp       -0.11 nA                0.011 nA
window comparator's input              1.8 nA                  0.05 nA
=====================================  ======================  ======================

The pump's mean output follows the current from C1 through R1 and decays with a time constant near 1.3 us,
of the order of the filter's R1 C1. The 0.5 ns start step charges C1 by about 6 mV, and that charge leaves
through R1 long after the phase has settled. The phase error follows it, from -9.1 ps at 1.5 us
to -0.4 ps at 2.4 us (means over 0.1 us), 9.5 ps over the last microsecond by a straight-line fit. The loop's own
step response therefore drifts by more than 2 ps in the last microsecond of a 2.5 us run, toward the static
phase and with the opposite sign to the transistor loop's drift.

Whole loop on transistors
-------------------------

The whole loop at ss was not run for 2.5 us with the probes, because on the shared machine its counts alone took
50 minutes. Its idle start deck (pump idle, oscillator running, vctrl held by the filter, band 2) was run with
the same sources instead. Over 60 ns the oscillator takes 59 nA from vctrl, the window comparator -20 nA and the
idle pump gives 16 nA, all far below the current that the drift needs. Over 330 ns the oscillator's frequency,
counted over 199 cycles in each window, keeps falling after vctrl has settled:

================  ============  ===========  ===========  ==============
window            frequency     vctrl        VREG         tgate - VREG
================  ============  ===========  ===========  ==============
30 to 110 ns      2.61772 GHz   0.804901 V   1.49667 V    -627.20 mV
110 to 190 ns     2.61756 GHz   0.804264 V   1.49685 V    -627.21 mV
190 to 270 ns     2.61754 GHz   0.804198 V   1.49692 V    -627.22 mV
250 to 330 ns     2.61752 GHz   0.804201 V   1.49696 V    -627.23 mV
================  ============  ===========  ===========  ==============

The last two windows fall by 20 kHz in 60 ns, about 0.33 MHz/us or 125 ppm/us. At the band's 130 MHz/V that
needs vctrl to rise 2.5 mV/us, which is 0.5 uA into C1's 200 pF, and at the pump's 337 uA it holds the phase
about 18 ps late. That has the sign and the order of the transistor loop's 32 ps excess over the static phase.
A drift that must be followed needs a current in proportion to C1, which fits the earlier 2.5 us runs (24.7 ps
with C1 at 100 pF, 41.6 ps with 200 pF). VREG rises by 0.04 mV in the same 60 ns, which at the -76 MHz/V of pushing
explains about a sixth of it. The oscillator's bias nodes follow VREG within 0.03 mV. The source of the rest
inside the oscillator and dividers was not found, and no run checked whether the creep lasts the whole 2.5 us.

Result
------

The drift does not come from the pump, the filter, the hold path or the window comparator, and nothing was
changed for it. It comes with the transistor oscillator, which slows by about 125 ppm/us at fixed vctrl 300 ns
after its start at ss, so the loop must ramp vctrl and runs late by the pump's share of C1's charging current.
Separately, the loop's own response to the 0.5 ns start step leaves C1's charge draining through R1 with a time
constant near 1.3 us, about 9 ps over the last microsecond of a 2.5 us run at ss, so a 2.5 us run is too short
to show less than 2 ps of drift in its last microsecond even without the oscillator's creep.
