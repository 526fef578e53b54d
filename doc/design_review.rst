Design review
=============

The plan of iglcgen was reviewed before any circuit was drawn, from the specification and the plan alone, by
working concrete cases through it (headroom, range, stability and start-up at the worst corner, the control
logic's sequences, the CPU time of the longest run). Only faults that a case could show were kept. The plan was
fixed for each finding, and no limit of the specification was eased. A second reading of the plan later added
three cases. The tables below keep the result: the failing case, its severity, the fix
or the reason for none, and the test or run that covers it now. Where the covering part is not built yet,
the row names its entry in ``signoff/pending``, which is the list of what is still open.

Runs named here are made by ``make blocks`` (the block decks in ``benches/blocks``, schematic netlists at the
typical corner) and by the loop bench ``benches/loop.py``. Every figure below comes from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The filter's C3 of 0.4 pF could not hold the varactors' control-node capacitance. With R3 and C3 loading C2
       the margin fell to 44 to 48 degrees at twice the oscillator gain.
     - serious
     - Filter resized on the exact third-order transfer (R 7.5 kOhm, C1 100 pF, C2 0.3 pF, R3 2.5 kOhm, C3 0.9 pF
       in all). The oscillator testbench then measured 1.01 pF on the control node, so the filter keeps no MIM at
       vctrl and C3 is the varactors alone (``doc/failures/lpf-c3-varactor.rst``).
     - Control-node capacitance: ``benches/blocks/vco.sp`` (``c_vctrl``). The phase-margin row over band codes
       and the model test that moves C3 from 0.7 to 1.1 pF wait for the model (``iglcgen:spec:phase_margin``).
   * - 2
     - A pump current from a beta-multiplier makes Icp x R follow 1/(mu R), 2.2 to 1 over temperature, and the
       margin fell to 50 degrees at ss and ff.
     - serious
     - The pump's unit current is vbg across a res_high_po of the filter R's type and width (1 um by 21.92 um,
       7.5 kOhm), forced by an amplifier in ``cells/cp.sch``.
     - ``benches/blocks/pfdcp.sp`` gives 398.5 uA at vctrl 0.85 V (tt). Icp x R at each corner is for the model
       bench (``iglcgen:spec:phase_margin``).
   * - 3
     - At the slow corner the regulator had no headroom in the ripple trough, rejection fell near 0 dB and
       supply-induced jitter reached 12 to 40 ps peak-to-peak.
     - serious
     - Current-mode bandgap on the kit's PNP (0.75 V), pass device sized for 100 mV at 12 mA.
     - ``benches/blocks/ldo.sp``: 1.494 V at ss, 125 C, VDD 1.695 V and 12 mA, with 200 mV across the pass
       device (Vdsat 114 mV). Rejection at tt is 23, 15, 11 and 10 dB at 1, 5, 10 and 20 MHz, short of the
       30 dB design target. The supply row and the crossing runs are open (``iglcgen:spec:supply_jitter``,
       ``regulator_characterisation``, ``crossings``).
   * - 4
     - The band search kept the band above the target, up to 1.8 % high, never counted code 0, and judged
       reach on another code's count.
     - serious
     - A fifth window counts whichever of c and c+1 was not counted and keeps the nearer. Each band tunes
       at least 1.5 % either side of its 0.85 V frequency.
     - The loop bench picks its band by the same search (``tests/test_loop.py`` covers both ends, both orders
       of nearness and the count of windows). ``benches/blocks/vco.sp`` gives -1.9/+2.1 % at code 0 and
       -1.5/+1.6 % at code 15 (tt). The logic cases wait for the logic (``logic``).
   * - 5
     - Gray samples on the reference's rising edge are ambiguous in lock, so a slipping loop set lock, lost it
       and relocked, and the failing calibration never reached FAIL.
     - serious
     - fb count sampled on the falling edge of ref_in. Lock after 512 clean cycles, lol on the first slip,
       FAIL on a second loss within 4,096 cycles.
     - Not built. The logic bench cases (target out of reach, one forced slip) wait for the logic
       (``logic``, ``iglcgen:spec:logic_bench``).
   * - 6
     - A 3 mA core gave 0.70 to 0.75 V differential peak at ss once the coil's 265 Ohm was loaded.
     - serious
     - 4.5 mA in the core, within the 12 mA regulator rating.
     - ``benches/blocks/vco.sp``: 1.09 V differential peak at 4.50 mA (tt, code 8, vctrl 0.85 V,
       ``amplitude_diff_peak``). ``benches/blocks/div2.sp``: tankbuf and div2 divide to 4.8 GHz from a 0.4 V
       swing (tt). The other corners wait for the oscillator bench (``iglcgen:spec:range_low``).
   * - 7
     - refrx on the 1.8 V rail moved its trip point with the ripple, 1.2 ps peak-to-peak for a 110 ps edge.
     - serious with 3, minor alone
     - refrx on VREG, and one lvlshift cell on each detector input.
     - ``netlist/iglcgen.spice`` places refrx on VREG and the same lvlshift cell on both paths, and the loop
       bench runs them (119 lock cycles at tt). The supply bench with both paths on the ripple waits
       (``iglcgen:spec:supply_jitter``); second review case 2 shows that the delays are not yet common.
   * - 8
     - An ACQUIRE timeout of 4,096 cycles let lock or FAIL appear after 72 us.
     - minor
     - Timeout of 1,024 cycles.
     - Not built (``logic``, ``iglcgen:spec:lock_time``).
   * - 9
     - The static phase error was budgeted at typical only. At ss a 250 ps reset delay and 5 % mismatch gave
       12.5 ps.
     - minor
     - Reset delay at most 200 ps and mismatch at most 3 % at every corner, and a row without mismatch at
       every corner.
     - ``benches/blocks/pfdcp.sp`` (tt): reset delay 135 to 145 ps, mismatch within 0.52 %, static phase error
       -11.2 ps at 0.45 V, 3.9 ps at 0.85 V, 1.9 ps at 1.25 V. The corner and mismatch rows wait for the pfdcp
       bench (``iglcgen:spec:static_phase``, ``iglcgen:spec:static_phase_corners``).
   * - 10
     - 500 nV/rtHz of regulator noise at 20 MHz/V of pushing gave 0.64 ps.
     - minor
     - Pushing at most 6 MHz/V.
     - ``benches/blocks/ldo.sp``: 417 nV/rtHz at 100 kHz, 55 at 1 MHz. ``benches/blocks/vco.sp``: pushing
       -29.5 MHz/V, which misses the 6 MHz/V target (``doc/failures/vco-tail-headroom.rst``). The jitter row
       waits for the noise budget (``iglcgen:spec:integrated_jitter``).
   * - 11
     - A 4 us loop run at up to 20 minutes a corner, with a 1.5 ns start error that threw the pump node 0.45 V.
     - minor
     - 2.5 us run with a 0.5 ns start error, timed at one corner before it enters CI, and the two-run form
       for a corner over 30 minutes.
     - The loop bench: 2.5 us at tt with a 0.5 ns start error (496 ps
       measured at the first edge), 119 lock cycles, 2,381 s of CPU time, recorded in the README. Each corner
       takes over 30 minutes, so the two-run form is still to be built (``iglcgen:spec:lock_corners``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The supply bench holds only ldo and vco, while the bandgap, the bias and the pump also sit on the rippled
       VDD (a bandgap with 10 dB of rejection, or the pump's drain capacitance into R, reaches the tank).
     - serious
     - The supply bench must run bandgap, bias, ldo, cp, lpf and vco as transistors from the rippled VDD.
       The bandgap's output is filtered by 20 pF, so its own path is small.
     - ``benches/blocks/supplypath.sp`` (tt, .ac from VDD): vbg -59 dB at 1 MHz and -72 dB at 20 MHz, so the
       bandgap path does not hold for this design. vctrl with the pump idle is -46 dB at 1 MHz and -21 dB at
       20 MHz, which is about 0.8 ps peak-to-peak at 20 MHz before the loop. Not built yet: the supply bench
       (``case_supply_bench``).
   * - 2
     - Supply-induced delay is not common to both detector inputs, because only the feedback path has the
       tank buffer and the dividers on VREG.
     - serious
     - None yet. Matching the reference path's delay and sensitivity to the feedback path's, and a supply
       bench that holds both paths at the highest and lowest loop gain, are the expected fix.
     - ``benches/blocks/pathdelay.sp`` (tt): the feedback path moves by -1310 ps/V and the reference path by
       -82 ps/V, a difference of 1228 ps/V, or 3.7 ps for 3 mV peak-to-peak on VREG. Still open
       (``case_path_delay``).
   * - 3
     - The drawn divider would be judged in the configuration of kind models on its schematic, so no DRC, LVS or
       extraction would be required and the loop would never see the layout.
     - serious
     - A second configuration of kind analog for tankbuf and div2, holding div2_fmax on the extracted
       netlist, and that netlist for the first divider in the loop bench.
     - Not built yet: nothing is drawn (``div2_layout``).
