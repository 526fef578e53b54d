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
@STEPS@

The behavioural oscillator is an XSPICE controlled sine, which makes ngspice lower its truncation tolerance for
the whole run, so the steps with it take longer than the same circuit would on transistors alone.

The first all-transistor run failed to lock (``doc/failures/loop-detector-start-state.rst``). The detector's
flags were set at the operating point, and the bench now clears them. The run after that fix is the one that
the loop bench makes in CI.

@PLOT@
