Oscillator pushing from VREG
============================

The supply budget allows the oscillator at most 5 MHz/V of pushing from VREG over 1 to 20 MHz of ripple at
every corner (10 MHz/V still meets the 4 ps limit). The oscillator pushes -40 to -47 MHz/V at tt, -76 to
-111 MHz/V at ss and -37 to -41 MHz/V at ff. This is not fixed yet, and the cell is unchanged.

Measurement
-----------

The oscillator runs in the osc bench's frame (schematic): the bias block on VDD, the filter driven at its input
through a kit resistor from 0.85 V, code 5, hold low as in lock, and outbuf, tankbuf and div2 on the same VREG.
VREG steps by 50 mV at 250 ns, and the frequency is counted from the zero crossings of the tank's differential
voltage in windows after the step, against the 60 ns before it in the same run. Runs that differed only in a
source's breakpoints settled up to 0.018 % apart (484 kHz at ff), which alone reads as 5 MHz/V for a 0.1 V
difference, so the two-run form that benches/blocks/vco.sp used is not fine enough. That deck now steps the
vco's VREG within one run. At tt, code 8, with hold high and an ideal 50 uA at ib, it reads -30.2 MHz/V.

The response settles within about 30 ns of the step. With hold high, which lets the bias block's own
conductance reach the tail gate at once, the step reads the same within 0.3 MHz/V at tt and ss, so the pushing
at DC and over the ripple's 1 to 20 MHz is the same here. A 20 mV sine about the nominal VREG reads 10 to 18 %
more than the upward step, because the tail source nears triode as VREG falls. At ss a 50 mV step down reads
-111 MHz/V, and sines read -92, -88 and -79 MHz/V at 1, 5 and 20 MHz, each within 6 degrees of opposite phase.

======  =====  ===========  ===========  ==========  =========  ======  ============
corner  VREG   10 to 20 ns  60 to 80 ns  5 MHz sine  tail node  swing   tail current
======  =====  ===========  ===========  ==========  =========  ======  ============
tt      1.500  -40.7 MHz/V  -39.9 MHz/V  -47 MHz/V   1.131 V    1.13 V  +0.72 mA/V
ss      1.425  -70.7 MHz/V  -75.9 MHz/V  -88 MHz/V   1.133 V    1.07 V  +1.75 mA/V
ff      1.575  -38.4 MHz/V  -36.7 MHz/V  -41 MHz/V   1.116 V    1.16 V  +0.40 mA/V
======  =====  ===========  ===========  ==========  =========  ======  ============

Cause
-----

Each user of VREG was moved in turn onto a fixed copy of VREG (the varactor bias source M9 with its gate
referred to the copy), and the difference to the full step is its share, 60 to 80 ns after the step:

=========================================================  ==========  ===========  ==========
cause                                                      tt          ss           ff
=========================================================  ==========  ===========  ==========
tail current through M2's output conductance (the rest)    -41 MHz/V   -68 MHz/V    -38 MHz/V
varactor gate bias vbias, through M9's output conductance  -2.4 MHz/V  -12.8 MHz/V  -0.9 MHz/V
off bank switches biased to VREG                           +2.6 MHz/V  +2.5 MHz/V   +2.6 MHz/V
outbuf, tankbuf and div2 on VREG                           -0.1 MHz/V  -0.3 MHz/V   -0.9 MHz/V
varactor wells (100 pF added on vctrl)                     +1.4 MHz/V  +2.5 MHz/V
=========================================================  ==========  ===========  ==========

The tank's common mode does not reach the varactors, which are coupled through C5 and C6, and the coil's centre
node carries no current.

The core is voltage-limited. Each output swings from ground to the tail node, and for 4.5 mA the tail node sits
near 1.13 V at every corner, which leaves M2 0.37 V at tt and only 0.29 V at ss. There M2 is close to triode
and its current follows VREG by 1.75 mA/V, against 0.72 mA/V at tt. The core's frequency moves by about
-40 MHz/mA at ss and -57 MHz/mA at tt, mostly through the swing, since the tail node and with it the swing rise
by 90 to 100 mV per mA. M9 has the same 0.3 V at ss, so vbias rises 0.12 V per volt of VREG (0.03 V at tt).
Across the control window at tt the pushing reads -34, -40 and -44 MHz/V at vctrl 0.45, 0.85 and 1.25 V, so
the varactors' bias point offers no null.

To meet 5 MHz/V with this core, the tail must hold its current within about 0.1 mA/V, an output resistance of
10 kOhm at 4.5 mA. DC runs of tail stacks at ss, with the cascode gate on an ideal offset from VREG at its best
value, show what the headroom allows:

============================================================  =============  =============
stack (units of 80/2 um, cascode units of 80/1 um)            0.29 V across  0.46 V across
============================================================  =============  =============
low-vt M2 of 90 units, no cascode (as drawn, in oscillation)  1.75 mA/V
low-vt, 90 units under a low-vt cascode of 90 units           2.4 mA/V       0.52 mA/V
low-vt, 180 units under a low-vt cascode of 180 units         1.9 mA/V       0.14 mA/V
pfet_01v8, 180 units under a low-vt cascode of 180 units      0.65 mA/V      0.05 mA/V
============================================================  =============  =============

A cascode only helps once both devices have about 0.2 V each, which the core leaves at no corner but ff.

Attempts
--------

Each was simulated in the same frame with a changed netlist (schematic), at ss and at tt where given. In B the
cascode gate comes from a low-vt diode on VREG carrying 200 uA, with 3.6 pF of MIM to VREG, and M1 and M9 follow
M2. The rows marked with an asterisk drove the gates of M2 and M9 from a copy of tgate, a form that reads the
drawn cell the same at ss and 4 MHz/V higher at tt.

==========================================================  =========  ==========  ==========
change                                                      tail node  ss          tt
==========================================================  =========  ==========  ==========
M1, M2 and M9 as pfet_01v8, same units                      1.133 V    -61 MHz/V
the same with twice the units                               1.145 V    -48 MHz/V
5 pF MIM from the tail node to vss (*)                      1.142 V    -65 MHz/V
pfet_01v8 pair of 0.15 um (*)                               1.22 V     -119 MHz/V
NMOS tail with a cascode, PMOS pair on VREG (*)             0.16 V     -170 MHz/V
A: pair twice as wide (*)                                   0.968 V    -35 MHz/V
B: A with M2 pfet_01v8 of 180 units under a low-vt cascode  0.959 V    -14 MHz/V   -8.5 MHz/V
B, C4 cut to 11.3 um (2.52 GHz), diode at 400 uA            0.981 V    -28 MHz/V
B with 76 kOhm between vbias and the varactor gates         0.959 V    -25 MHz/V   -27 MHz/V
M2 of 70 units (3.5 mA), nothing else changed               1.047 V    -38 MHz/V   -23 MHz/V
B on the drawn pair at 3.5 mA (140 units)                   1.048 V    -22 MHz/V   -7.7 MHz/V
B on the drawn pair at 3.0 mA (120 units)                   0.994 V    -11 MHz/V   -5.0 MHz/V
==========================================================  =========  ==========  ==========

The widened pair gives the tail 0.46 V at ss, but it adds about 0.7 pF across the tank (code 5 falls from 2.54 to
2.24 GHz at ss), the swing falls to 0.91 V, and with C4 cut to bring the bands back the core's own sensitivity
grows, so the cascoded tail still leaves -28 MHz/V at ss (-42 MHz/V with a 0.5 um cascode and the diode at
200 uA). M2 itself is still near triode at ss, so the cascode gate has to follow VREG within about 2 %, and the
cascode's 100 pF of gate capacitance holds it back through the diode with a time constant near 40 ns. That is why
the pushing 10 to 20 ns after the step reads higher (-20 MHz/V in B, -35 MHz/V with C4 cut). A filter between
vbias and the varactor gates removes M9's share but lets the varactors' charge, which shifts with the swing, move
the filtered node, and that costs more than it saves.

Less tail current frees headroom at about 85 mV per mA. At 3.0 mA the cascoded tail reads -5.0 MHz/V at tt
and -11 MHz/V at ss (-17 MHz/V 10 to 20 ns after the step), with the swing at ss down to 0.86 V and code 5 1.8 %
higher, and vbias still moves 0.045 V per volt of VREG at ss. This gives up the 4.5 mA of the plan, so it was not taken.

A fix at 4.5 mA has to come from outside the tail alone: a core that needs less than about 0.95 V for 4.5 mA
without adding tank capacitance, a tail source that keeps 10 kOhm in 0.3 V over 1 to 20 MHz (a regulated cascode
with a cascode gate of tens of pF), or more rejection of the ripple before VREG.
