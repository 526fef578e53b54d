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
explains about a sixth of it.

Oscillator alone
----------------

``benches/osc_drift.py`` runs the oscillator at the loop's lock point with nothing outside it that can move it.
The vco, outbuf, tankbuf, both div2, div8, the 1.28 GHz clkbuf, the fb shifter and the bias block are on
transistors, vctrl and VREG come from ideal sources at the loop's values (band 2, 0.86 V and 1.489 V at ss, band
6, 0.78 V and 1.4928 V at tt), hold is low and every block has its own VREG source. The run starts as the loop
bench's whole-loop run does, from the operating point with a small unequal tank. It prints the frequency over the
whole cycles of each 100 ns window and every candidate node's mean over the same cycles: the tail gate and the
tail, the varactor gates and their bias, the coil's centre tap, every bank switch's nodes, the bias block's
nodes, the buffers' self-biased inputs and each block's supply current. The figures are from the schematic with
tankbuf and div2 extracted, at the loop bench's 7.8 ps step.

At ss (``python3 benches/osc_drift.py --corner ss``, 2 us, 768 s of CPU) the frequency falls from
2.60216 GHz in the first window to 2.60153 GHz in the last, 144 ppm/us over the first microsecond and 122 ppm/us
over the second, so the creep lasts the whole run. Only the tail gate tgate and the nodes that follow it move
with it:

=========================  ============  ============
node                       50 to 150 ns  1.85 to 1.95 us
=========================  ============  ============
tgate                      861.922 mV    861.373 mV
ib                         861.631 mV    861.616 mV
tail                       1203.598 mV   1204.954 mV
vbias                      1126.124 mV   1127.399 mV
varactor gate vgp          1126.021 mV   1127.433 mV
coil centre tap            587.918 mV    588.513 mV
vco supply current         5397.3 uA     5413.4 uA
=========================  ============  ============

The off bits' switch nodes settle by up to 3 mV within 300 ns and then stay within 1 uV. The bias block's nodes
stay within 0.1 uV, the buffers' inputs within 0.12 mV and the dividers' currents within 1.2 uA. tgate starts
0.29 mV above ib and ends 0.24 mV below it, still falling by 0.28 mV/us. A single exponential fits it with
6.7 us, R1's 85 kOhm on the gate's 73 pF, heading for 2.0 mV below ib, as if about 20 nA left tgate. In this
run the oscillator slows by about 1.1 MHz for each mV that tgate falls, through M2's current and, for about a
quarter of it, through vbias, which M9 takes from the same gate.

With tgate held at ib by an ideal source (``--tail-gate-ideal``, 1 us) the frequency stays within 0.2 ppm from
150 ns to the end. With hold high (``--hold-high``), so that M23 shorts R1,
tgate settles 0.14 mV below ib within about 1 us and the creep falls from 160 to 64 ppm/us. At tt (``--corner tt``, 2 us) the oscillator creeps by 104 and 88 ppm/us over the
two microseconds, with tgate going from 0.10 to 0.36 mV below ib.

Cause
-----

Nothing in the circuit draws that current. At the operating point tgate sits 2.4 uV below ib, and the kit's
models carry no gate tunnelling. Zero-volt sources in series with each element on tgate (400 ns at ss) read
2.9 nA through R1 to ib, 0.6 nA from C1, 1.8 nA from M9's gate and 0.5 nA from M2's gate, where M2's 65 pF
should give up about 20 nA as tgate falls at 0.30 mV/us. The missing charge is an integration error. tgate
carries the tail's 66 mV swing at 5.2 GHz through M2's gate-drain capacitance, and only R1 pulls it back, so a
small one-sided error of M2's gate charge in every step adds up over microseconds. The creep follows ngspice's
tolerance and step, not the circuit (ss, slopes between the last two 50 ns windows of runs of 300 to 400 ns):

=========  ========  ===================  ============
reltol     step      frequency            tgate
=========  ========  ===================  ============
1e-3       7.8 ps    -128 ppm/us          -0.30 mV/us
1e-3       3.9 ps    -68 ppm/us           -0.16 mV/us
1e-4       7.8 ps    -34 ppm/us           -0.062 mV/us
1e-4       3.9 ps    -25 ppm/us           -0.060 mV/us
=========  ========  ===================  ============

ngspice's default reltol is 1e-3, which every bench uses. At 1e-3 the creep halves with the step, at 1e-4 the
tail gate no longer depends on it. Over longer runs at ss (``--reltol``, ``--stop-ns``):

=======  ======  ======================  =======================  =======
reltol   run     drift, first and        tgate less ib, first     CPU
                 second half             and last window
=======  ======  ======================  =======================  =======
1e-3     2 us    -144 and -122 ppm/us    0.29 and -0.24 mV        768 s
1e-4     1.5 us  -35 and -27 ppm/us      0.32 and 0.24 mV         699 s
3e-5     1 us    -37 and -20 ppm/us      0.32 and 0.29 mV         1,050 s
=======  ======  ======================  =======================  =======

At 3e-5 tgate falls by 0.044 mV/us, which is the 0.32 mV above ib decaying with R1 C's 6.7 us, and the
frequency follows it at 1.1 MHz/mV, about 20 ppm/us. At tt the oscillator drifts by -104 and -88 ppm/us at
1e-3 (2 us) and by 2 and 6 ppm/us at 3e-5 (1 us, 1,237 s of CPU), where the start leaves tgate 0.08 mV below
ib.

What is left is the start. The oscillator starts from its operating point with hold low, and 50 ns later tgate
sits 0.32 mV above ib and relaxes through R1. In a loop at ss, 20 ppm/us holds the phase about 3 ps late, and
that offset decays with 6.7 us, by about 0.4 ps over the last microsecond of a 2.5 us run. In the chip the
oscillator starts while hold is high (power-up and band search), so M23 settles tgate within about 1 us, long
before the loop closes.

Result
------

The drift does not come from the pump, the filter, the hold path, the window comparator or any node of the
oscillator, its buffers, the dividers or the bias block. It is an integration error of ngspice at its default
reltol on the tail gate, which has 73 pF, a large swing through M2's gate-drain capacitance and only R1's
6.7 us to correct it. The oscillator cell was not changed. The loop bench's transistor decks need a reltol of
1e-4 or less in the counts and in the whole-loop run alike, so that the preset matches the run. The
frequency also moves with the tolerance (2.60216 GHz at 1e-3 and 2.60276 GHz at 1e-4 in the first window at ss),
so the band counts must be taken with the same setting. ``make loop-full`` was not run again with it.

The loop's own response to its 0.5 ns start step is a separate limit. A constant plus an exponential with C1's
1.3 us, put through the behavioural run's means at 1.5 us (-9.1 ps) and 2.4 us (-0.4 ps), starts near 60 ps and
moves the phase by about 10 ps over the last microsecond of a 2.5 us run. Less than 2 ps over the last
microsecond then needs a run of about 4.6 us, or a start step under 0.1 ns in a 2.5 us run.
