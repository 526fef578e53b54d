Loop bring-up
=============

The loop was first closed on behavioural stand-ins of every leaf block (``benches/behavioural/cells.spice``),
with the filter values of the plan, and the transistor schematics then replaced the stand-ins as the blocks were
finished, in four groups rather than one block at a time. Each step is one run of the loop bench at tt
(``benches/loop.py --corner tt --behavioural LIST``): band choice by count at vctrl 0.85 V, vctrl preset, 0.5 ns
start error, 2.5 us of trap integration with a step of at most 7.8 ps. Figures are from the schematic, except
that a behavioural block is an ideal model. CPU time is ngspice's alone, on one thread.

.. list-table::
   :header-rows: 1

   * - Step
     - Transistor blocks
     - Behavioural blocks
     - lock_cycles (of 200)
     - Final phase error
     - CPU time
   * - 0
     - none
     - all fourteen
     - 170
     - 0.1 ps
     - 72 s
   * - 1
     - bandgap, bias, ldo
     - the other eleven
     - 169
     - 1.7 ps
     - 643 s
   * - 2
     - and tankbuf, div2, div8, clkbuf
     - refrx, lvlshift, pfd, cp, lpf, vco, outbuf
     - 157
     - -0.9 ps
     - 2,251 s
   * - 3
     - and refrx, lvlshift, pfd, cp, lpf
     - vco, outbuf
     - 150
     - -2.0 ps
     - 3,773 s
   * - 4
     - all fourteen
     - none
     - 0
     - 124.5 ps
     - 2,135 s
   * - 5
     - all fourteen, detector cleared at the start
     - none
     - 119
     - 0.5 ps
     - 2,381 s

Steps 0 to 2 ran before the filter lost its MIM at vctrl (``doc/failures/lpf-c3-varactor.rst``), with C3 at
0.9 pF in the behavioural filter and oscillator. The behavioural oscillator is an XSPICE controlled sine, which makes ngspice lower its truncation tolerance for
the whole run, so the steps with it take longer than the same circuit would on transistors alone.

The first all-transistor run failed to lock (``doc/failures/loop-detector-start-state.rst``). The detector's
flags were set at the operating point, and the bench now clears them. The run after that fix is the one that
the loop bench makes in CI.

The same bench at the corners, after the fix, gave 173 cycles at ff and none at ss, where the count preset vctrl to
0.94 V against a lock value of 1.09 V and the phase error was still 67 ps at the end of the run (the pending
row of lock_corners).

The bench was then rebuilt for the corners. Its counts now run on the whole core through the pump's hold
path at the loop run's time step, which closed the 0.15 V gap at ss (``doc/failures/loop-ss-preset.rst``), and
the run was cut to 1.1 us. Three failures on the way have notes of their own: the oscillator's bias nodes preset
from a count carried a slow drift into the run (``doc/failures/loop-oscillator-drift.rst``), the oscillator's
start lifted vctrl before the first edge (``doc/failures/loop-start-lift.rst``), and the dividers needed a
defined start state (``doc/failures/loop-divider-start-state.rst``). The 1.1 us runs held 75 cycles at tt and 76
at ss, and the 2.5 us runs 187 and 191. At ff the whole core found no operating point
(``doc/failures/loop-ff-operating-point.rst``). Once the bench preset only the nodes on large capacitors, guessed
the band switches' bias and started the dividers' clock low, the ff run held 26 cycles, short of 40 because of the
loop's own undershoot after the step. C1 was doubled to 200 pF (``doc/failures/loop-ff-undershoot.rst``), and the
1.1 us runs (``benches/loop.py --corner CORNER``) then held 74, 75 and 70 cycles at tt, ss and ff, with the
model within 6.8, 9.8 and 6.1 %. The plots below are the 1.1 us runs at tt and ss with C1 at 200 pF.

.. image:: plots/lock_tt.png

.. image:: plots/lock_ss.png
