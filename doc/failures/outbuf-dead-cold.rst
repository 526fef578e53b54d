Outbuf does not switch at ss and -40 C
======================================

At the sc corner (ss, 1.71 V, -40 C, VREG 1.425 V) the outbuf outputs swung from -0.05 to at most 0.67 V and
never crossed VREG/2, so the 2.56 GHz clock was dead. The self-biased first stage sat at 0.58 V. At ss and
-40 C the thresholds of nfet_01v8 and pfet_01v8 add up to more than VREG, so every stage of standard devices
sits in weak inversion near its trip point. At |Vgs| = Vds = VREG/2 a 1 um pfet_01v8 carries 26 nA and a 1 um
nfet_01v8 0.48 uA, against 3.7 uA for pfet_01v8_lvt at its least length of 0.35 um and 1.9 uA for nfet_01v8_lvt
(operating points at sc).

Every stage now pairs nfet_01v8_lvt with pfet_01v8_lvt of 0.35 um. The pfets are 7, 18 and 42 um over nfets of
4, 10.8 and 24 um. The second stage's nfet was set last, from 10 um, because with the long pfets the duty cycle
at ss and 125 C follows the second stage's trip point closely. At 10 um code 0 gave 44.1 % there, at 11.5 um
code 15 gave 55.6 %, and 10.8 um holds every code and corner within 45 to 55 %. The first stage's input
capacitance on the tank grows with the longer pfet.

The figures are from ``benches/blocks/outbuf.sp`` (schematic), which drives outbuf from the oscillator at codes
0, 8 and 15 and 0.85 V with an ideal 50 uA bias, with tankbuf and div2 on the tank and 150 fF on each output.
Each corner's run swaps the deck's typical header for ``build/corner/CORNER.spice``. Duty is the share of eight
whole periods above VREG/2 on each output. The swing is the lowest and highest level of both outputs over
the three codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing before
     - Duty before
     - Swing after
     - Duty after
     - VREG current at code 0
   * - tt
     - -0.05 to 1.57 V
     - 47.4 to 48.3 %
     - -0.02 to 1.57 V
     - 50.1 to 51.3 %
     - 3.80 mA (3.09 mA before)
   * - ss
     - -0.03 to 1.48 V
     - 50.1 to 51.8 %
     - 0.00 to 1.43 V
     - 48.3 to 53.4 %
     - 3.17 mA (2.82 mA before)
   * - ff
     - -0.04 to 1.66 V
     - 46.7 to 47.2 %
     - -0.02 to 1.65 V
     - 50.5 to 50.9 %
     - 4.39 mA (3.36 mA before)
   * - sc
     - -0.05 to 0.67 V
     - no crossing
     - -0.03 to 1.49 V
     - 48.9 to 49.9 %
     - 3.22 mA (1.48 mA before)
   * - fh
     - -0.02 to 1.63 V
     - 49.5 to 49.9 %
     - 0.00 to 1.62 V
     - 52.6 to 53.2 %
     - 4.82 mA (3.48 mA before)

The 0.35 um pfets carry more than twice the gate area of the earlier 0.15 um ones, so outbuf draws 0.7 mA more
from VREG at tt and 1.3 mA more at fh. The lowest high level after the change is 1.35 V, at ss and code 0, the
fastest of the three codes.
