Drift step on the transistor loop
=================================

Drift tracking holds the loop and steps the bank by one code once vctrl nears an edge of its window, so that
the loop relocks nearer the middle. ``make drift-step`` (``benches/drift_step.py --corner tt``) runs one such
step on the whole loop at tt, every analog block on transistors (schematic), with the loop bench's circuit,
presets and start-up runs. pll_ctrl is not simulated. Its outputs are sources timed as it times them, 1 ns
after the reference edge at ref_in with 100 ps edges. hold rises and the band changes on the same edge, and hold
falls sixteen cycles later, as pll_ctrl's TRACK state does.

The bench first counts the oscillator at the reset code 8 with vctrl preset to 1.22 V and the pump idle, and
takes the reference that locks that count, so the loop starts in lock near the upper edge. When the count
falls outside the reference range of 78.2 to 81.8 MHz, the next band is counted instead. The step then goes
one code toward the middle of the window, to the faster band when vctrl is high.

Run
---

One run, build/run/drift_step_tt (schematic), 568 s of CPU for the 906 ns loop run and 915 s in all. Band 8
counted 2.57258 GHz at a mean vctrl of 1.2198 V, so the reference is 80.3931 MHz, and the step goes to band 7.
Times are from the start of the run and phase errors are the fb edge less the reference edge at the detector.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - vctrl, mean of the cycle before
     - Phase error
     - vctrl_low
     - vctrl_high
   * - hold rises, band 8 to 7
     - 209.2 ns
     - 1.2026 V
     - -76 ps
     - 0
     - 1
   * - hold falls
     - 408.2 ns
     - 1.0178 V
     - -1319 ps
     - 0
     - 0
   * - largest error
     - 607 ns
     - 0.965 V
     - -1566 ps
     - 0
     - 0
   * - end of run
     - 906 ns
     - 0.9457 V
     - -1386 ps
     - 0
     - 0

The loop starts 6 ps off and drifts to -76 ps over the 16 cycles before the hold, while vctrl settles from
1.226 V to 1.203 V, so the closed loop locks at least 17 mV below the counted 1.220 V. vctrl_high is asserted
until the hold path pulls vctrl down, 23 ns after hold rises, and vctrl_low stays low. The faster band runs through
the sixteen held cycles with vctrl still above its new lock point, so the fb edge leads by 1.32 ns when the loop
is released. The error grows until vctrl reaches the new band's lock point near 0.965 V, peaks at 1.57 ns (13 %
of a reference period) 199 ns after the release, and closes slowly to the end of the run. One fb edge comes for
every reference edge, so no cycle slips and the lock detector keeps lock. The fb edge stays outside 50 ps of the
reference for the rest of the run, which does not reach relock (some microseconds at the filter's R x C1 of 1.5 us).

An earlier run of the same bench with an eight-cycle hold and the band changed one cycle after hold rose
released at -888 ps and peaked at -1567 ps. On transistors the phase runs off at about 80 ps a cycle while held,
against about 32 ps in the model, whose hold path pulls vctrl faster than the circuit's. The model (logic bench,
design values) gave the least peak with the band changed as hold rises and a 16-cycle hold, 0.94 ns; the
transistor run peaks at 1.57 ns, so the model understates a step's excursion. Only tt was run; a step at ss and
ff, from the worst comparator thresholds, is not run yet.
