Design review
=============

The plan of iglcgen was reviewed before any circuit was drawn, from the specification and the plan alone, by
working concrete cases through it (headroom, range, stability and start-up at the worst corner, the control
logic's sequences, the CPU time of the longest run). Only faults that a case could show were kept. The plan was
fixed for each finding, and no limit of the specification was eased. A second reading of the plan later added
three cases. The tables below keep the result: the failing case, its severity, the fix
or the reason for none, and the test or run that covers it now. Where the covering part is not built yet,
the row names its entry in ``signoff/pending``, which is the list of what is still open.

Runs named here are the sign-off benches (``signoff sim signoff/iglcgen.toml BENCH --corner CORNER``), the
block decks of ``make blocks`` (schematic netlists at the typical corner) and the loop bench
``benches/loop.py``. Every figure below comes from the schematic, or from the model fitted to schematic block
runs where the row says so.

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
       vctrl and C3 is the varactors alone (``doc/failures/lpf-c3-varactor.rst``). C1 was later doubled to
       200 pF to shorten the phase-step undershoot (``doc/failures/loop-ff-undershoot.rst``).
     - ``phase_margin`` at every corner, from the model bench's measured gain of every code and its measured
       C3 (1.45 pF at tt, 1.43 at ss, 1.45 at ff): least margin 70.1, 69.9 and 70.7 degrees in the CI run. No test moves C3
       from 0.7 to 1.1 pF yet; ``tests/test_noise.py`` holds the plan's hand case and a C1 cut to a tenth.
   * - 2
     - A pump current from a beta-multiplier makes Icp x R follow 1/(mu R), 2.2 to 1 over temperature, and the
       margin fell to 50 degrees at ss and ff.
     - serious
     - The pump's unit current is vbg across a res_high_po of the filter R's type and width (1 um by 21.92 um,
       7.5 kOhm), forced by an amplifier in ``cells/cp.sch``.
     - The model bench prints Icp x R at every corner: 2.93 V at tt, 2.87 V at ss and 2.95 V at ff, while the
       pump current itself runs from 321 to 470 uA.
   * - 3
     - At the slow corner the regulator had no headroom in the ripple trough, rejection fell near 0 dB and
       supply-induced jitter reached 12 to 40 ps peak-to-peak.
     - serious
     - Current-mode bandgap on the kit's PNP (0.75 V), pass device sized for 100 mV at 12 mA.
     - The regulator bench (``benches/regulator.py``, rows ``regulator_rejection_tt`` and
       ``regulator_rejection``) at 12 mA with VDD 15 mV below the corner's: 199 mV across the pass device at
       ss in the 1.695 V trough, still saturated. Rejection at tt is 40.5, 51.4, 32.5, 25.8 and 19.3 dB at 1, 2,
       5, 10 and 20 MHz; the least is 16.5 dB at ss and 21.2 dB at ff, so both rows are open above 10 MHz
       (``doc/failures/ldo-rejection-high-frequency.rst``). The supply bench (row ``supply_jitter``) takes the
       trough at every corner: 3.84, 5.27 and 3.58 ps at tt, ss and ff, open at ss.
   * - 4
     - The band search kept the band above the target, up to 1.8 % high, never counted code 0, and judged
       reach on another code's count.
     - serious
     - A fifth window counts whichever of c and c+1 was not counted and keeps the nearer. Each band tunes
       at least 1.5 % either side of its 0.85 V frequency.
     - pll_ctrl's search and the logic bench's cases at both ends of the reference range, at codes 0 and 15,
       and with the target beyond the last band (FAIL with cal_fail, never lock). The loop bench counts the two
       bands either side of the target, starting from code 8 (``tests/test_loop.py``). The osc bench prints each band's tuning either side of
       0.85 V: least 1.50 % at tt, 1.36 % at ss and 1.32 % at ff, short of the plan's 1.5 % at ss and ff
       (``doc/failures/vco-band-tuning.rst``). Earlier, ``benches/blocks/vco.sp`` gave -1.9/+2.1 % at code 0 and
       -1.5/+1.6 % at code 15 (tt).
   * - 5
     - Gray samples on the reference's rising edge are ambiguous in lock, so a slipping loop set lock, lost it
       and relocked, and the failing calibration never reached FAIL.
     - serious
     - fb count sampled on the falling edge of ref_in. Lock after 512 clean cycles, lol on the first slip,
       FAIL on a second loss within 4,096 cycles.
     - Logic bench: a loop pinned at its rail 0.3 % off frequency reaches FAIL by the ACQUIRE timeout and never
       sets lock; one forced slip sets lol, which holds through relock until LOLCLR; a second slip within
       4,096 cycles enters FAIL. The planted fault that samples the Gray count on the rising edge is caught
       (``tests/faults/fault_logic.patch``).
   * - 6
     - A 3 mA core gave 0.70 to 0.75 V differential peak at ss once the coil's 265 Ohm was loaded.
     - serious
     - 4.5 mA in the core, within the 12 mA regulator rating.
     - ``benches/blocks/vco.sp``: 1.09 V differential peak at 4.50 mA (tt, code 8, vctrl 0.85 V,
       ``amplitude_diff_peak``). ``benches/blocks/div2.sp``: tankbuf and div2 divide to 4.8 GHz from a 0.4 V
       swing (tt). The osc bench prints the least amplitude over the codes at every corner: 1.00 V at tt,
       0.90 V at ss and 1.07 V at ff. ``div2_fmax`` drives the drawn tankbuf from that swing at each corner
       (1.00, 0.90 and 1.06 V) and reads 4.31, 3.38 and 5.50 GHz on the extracted netlist.
   * - 7
     - refrx on the 1.8 V rail moved its trip point with the ripple, 1.2 ps peak-to-peak for a 110 ps edge.
     - serious with 3, minor alone
     - refrx on VREG, and one lvlshift cell on each detector input.
     - ``netlist/iglcgen.spice`` places refrx on VREG and the same lvlshift cell on both paths. The paths bench
       (``benches/paths.py``, schematic with tankbuf and div2 extracted) moves VDD by 50 mV either way: the two
       paths differ by -0.9, -1.6 and -0.6 ps/V of VDD at tt, ss and ff, within the plan's 15 ps/V. The supply
       bench takes its path terms from the same runs (0.03 to 0.05 ps).
   * - 8
     - An ACQUIRE timeout of 4,096 cycles let lock or FAIL appear after 72 us.
     - minor
     - Timeout of 1,024 cycles.
     - ``lock_time`` at every corner (28.9 to 30.1 us, model), and the logic bench's time to FAIL
       (36.7 us in the pinned case, 23.0 us beyond the last band).
   * - 9
     - The static phase error was budgeted at typical only. At ss a 250 ps reset delay and 5 % mismatch gave
       12.5 ps.
     - minor
     - Reset delay at most 200 ps and mismatch at most 3 % at every corner, and a row without mismatch at
       every corner.
     - ``static_phase`` (20 samples at every corner: -32.1 ps at 3 sigma at ss and 0.45 V, pending, and
       -19.7 to 18.9 ps elsewhere) and ``static_phase_corners`` (-17.8 to 10.8 ps over the corners), whole CI
       run on 19ce931. Reset delay at most 190 ps (ss) and mismatch within 2.1 % over the corners, printed by
       the pfdcp bench.
   * - 10
     - 500 nV/rtHz of regulator noise at 20 MHz/V of pushing gave 0.64 ps.
     - minor
     - Pushing at most 6 MHz/V.
     - ``benches/blocks/ldo.sp``: 417 nV/rtHz at 100 kHz, 55 at 1 MHz. ``benches/blocks/vco.sp``: pushing
       -29.5 MHz/V, which misses the 6 MHz/V target (``doc/failures/vco-tail-headroom.rst``). The noise budget
       prints each source at tt: in the CI run the regulator's share is 0.23 ps and the whole 0.96 ps, since
       the tail gate's filter was moved to 28 kHz (later 7 kHz), bypassed while hold is asserted
       (``doc/failures/noise-bias-into-tail.rst``).
   * - 11
     - A 4 us loop run at up to 20 minutes a corner, with a 1.5 ns start error that threw the pump node 0.45 V.
     - minor
     - 2.5 us run with a 0.5 ns start error, timed at one corner before it enters CI, and the two-run form
       for a corner over 30 minutes.
     - The loop bench: a 0.5 ns start error (500 ps measured at the first edge at tt, 507 ps at ss, 494 ps at
       ff) and a run cut to 1.1 us, 1,635 to 1,781 s of CPU a corner in the CI run, so no corner needs the
       two-run form (finding 15).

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
       20 MHz, which is about 0.8 ps peak-to-peak at 20 MHz before the loop. The supply bench
       (``benches/supply.py``) runs bandgap, bias, ldo, the oscillator with its loads and the idle pump and
       filter on transistors from the rippled VDD, in two linked runs: bandgap, bias and ldo under each tone,
       loaded by the oscillator's mean VREG current, then the oscillator under all tones at once with VREG
       carrying the ripple that the regulator passed and its bias on the rippled VDD. The regulator therefore
       does not see the oscillator's own current change at the tones. The pump's term was 1.37 to 2.13 ps over
       the corners and is under 0.3 ps since its quiet level.
   * - 2
     - Supply-induced delay is not common to both detector inputs, because only the feedback path has the
       tank buffer and the dividers on VREG.
     - serious
     - None yet. Matching the reference path's delay and sensitivity to the feedback path's, and a supply
       bench that holds both paths at the highest and lowest loop gain, are the expected fix.
     - ``benches/blocks/pathdelay.sp`` (tt): the feedback path moves by -1310 ps/V and the reference path by
       -82 ps/V, a difference of 1228 ps/V, or 3.7 ps for 3 mV peak-to-peak on VREG. The retimed fb path and
       the matched refrx now differ by -51.6 to 29.2 ps/V over the five corners (paths bench; first review
       finding 12).
   * - 3
     - The drawn divider would be judged in the configuration of kind models on its schematic, so no DRC, LVS or
       extraction would be required and the loop would never see the layout.
     - serious
     - A second configuration of kind analog for tankbuf and div2, holding div2_fmax on the extracted
       netlist, and that netlist for the first divider in the loop bench.
     - ``signoff/div2.toml`` (kind analog) holds tankbuf and div2 drawn in Magic Tcl (``layout/``): zero DRC
       errors in Magic's full rules and the kit's KLayout deck, an LVS match, and ``div2_fmax`` on the
       extracted netlist, 4.31, 3.38 and 5.50 GHz at tt, ss and ff. ``signoff/iglcgen.toml`` gives both
       cells their layouts, so every bench, the loop included, simulates them extracted. ``fault_layout``
       routes one inner net of div2 over poly and must fail ``div2_fmax``.

Review of the first loop
------------------------

The first closed loop was read as a whole at a design review: the netlists of every leaf, the lock transients at
tt and ss, the block figures and the pending list. Findings 18 to 22 came from a further reading of the changed
plan. Figures below are from the schematic; each names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 12
     - The detector inputs do not move together with VREG: the fb path moves by -1310 ps/V, the reference path
       by -82 ps/V, which with the regulator's rejection and the oscillator's pushing gives up to 6.3 ps
       peak-to-peak for a 30 mV ripple.
     - serious
     - fb retimed by the 1.28 GHz clock before its shifter, a matched delay in refrx, equal shifter loads;
       paths within 150 ps/V of VREG and 15 ps/V of VDD; pushing at most 5 MHz/V.
     - The paths bench at every corner (``python3 benches/paths.py --corner CORNER``, schematic): differences of
       -51.6, -32.8, 6.1, 29.2 and -43.8 ps/V of VREG at tt, ss, ff, sc and fh within the plan's 150, f5's setup
       margin at least 181 ps and the counter's slack before f4 at least 356 ps, both at sc. The 4405 ps/V once
       read at sc was the bench folding the fb shift into a tank period (``doc/failures/paths-fb-shift-folded.rst``);
       the real 409 ps/V came from the retiming slipping a cycle at sc (``paths-retiming-slip-sc.rst``,
       ``refrx-cold-slope.rst``). The
       oscillator still pushes -40, -76 and -37 MHz/V (``case_vco_pushing``,
       ``doc/failures/vco-pushing.rst``). ``supply_jitter`` is met at tt, ss and ff (1.72, 1.69 and 2.77 ps in
       the supply bench at tt, ss and ff) since the pump's quiet level of finding 19.
   * - 13
     - The slow corner did not lock: the band count was made with an ideal source at vctrl 60 ns after a start,
       and the preset missed the lock value by 0.15 V.
     - serious
     - Counts hold vctrl through the pump's hold path and the filter, with the bias block and the regulator
       driving the oscillator, at the loop run's time step; the oscillator's varactor gate bias was made stiff
       so that it settles within 0.02 % by 60 ns (``doc/failures/vco-start-settling.rst``); the rest of the
       gap is in ``doc/failures/loop-ss-preset.rst``.
     - ``lock_corners``: 73, 74 and 71 cycles at tt, ss and ff in the last CI run, with div8 started at a count
       of zero (``doc/failures/loop-divider-pinned-start.rst``), the model within 10.1, 12.4 and 7.7 %;
       before the cells were drawn and the fb edge retimed, 74, 75
       and 70 cycles in CI. Before C1 was doubled the 2.5 us run at ss held 191 cycles. The five differences between the old count
       and the loop (the count's start, the ideal 50 uA bias, the 1.425 V VREG source, the count's time step
       and the ideal source at vctrl) add up to the whole 0.15 V. The osc bench prints the frequency 60 and
       300 ns after every start (``start_error_pct``, 0.007 % at tt, 0.009 % at ss). At ff the whole core found
       no operating point until the loop bench preset only the nodes on large capacitors, guessed the band
       switches' bias from the code and started the dividers' clock low
       (``doc/failures/loop-ff-operating-point.rst``); ``lock_corners`` at ff in CI.
   * - 14
     - The regulator has 40 degrees of margin at no load, a 2 to 10 mA step drops VREG to 0.74 V, and VREG sags
       140 mV for 0.3 us when the oscillator starts.
     - serious
     - Margin of the regulator's loop at least 45 degrees from 0 to 12 mA at every corner, VREG back within 1 %
       in 1 us after the oscillator starts.
     - Rows ``regulator_phase_margin`` and ``regulator_start`` of the regulator bench at every corner: least
       margin over 0, 2, 6 and 12 mA of 49.5, 49.6 and 50.8 degrees at tt, ss and ff, and VREG within 1 % 114,
       129 and 86 ns after the oscillator starts (lowest point 1.460 V at tt). The compensation now feeds VREG
       into the output cascode's source (``doc/failures/ldo-gate-dominant-margin.rst``); the planted fault
       ``fault_circuit`` cuts that capacitor to a tenth and must fail the margin row. ``make
       regulator-characterisation`` gives load and line regulation, dropout, noise and rejection at 0 and 12 mA
       at every corner (``doc/regulator.rst``): 4.1, 8.7 and 2.7 mV from 0 to 12 mA at tt, ss and ff.
   * - 15
     - The loop bench took 40 minutes of CPU a corner and CI 54 minutes.
     - moderate
     - A transistor run cut to what the 0.5 ns step needs to settle and hold 40 cycles.
     - The loop bench prints ``loop_cpu_s``, counts and model comparison included, for the 1.1 us form at
       every corner, and runs the model's block fits beside its transistor decks. The CPU time depends on the
       machine's load: 1,571 to 1,694 s in one set of runs of the three corners, 2,049 to 2,195 s in the next,
       with the same number of time points. The 2.5 us runs are ``make loop-full`` (2,238 s at tt, 1,921 s
       at ss, before C1 was doubled). The CI time is recorded in the README.
   * - 16
     - The leaf schematics were grids of devices joined by labels, with no wire.
     - moderate
     - Leaves drawn with wires, devices placed by function.
     - Every leaf is drawn with wires: vco, lpf, pfd, cp, tankbuf, div2, div8, lvlshift, refrx, ldo, bandgap,
       bias, outbuf and clkbuf redrawn, and the window comparator drawn so from the start.
       ``tests/test_redraw.py`` compares each redrawn cell with its intended netlist by netgen (the references
       of vco, div8, refrx, ldo and cp carry their circuit changes, those of tankbuf and div2 drop the
       estimated wire loads, and those of bandgap, bias, outbuf and clkbuf are their netlists before the
       redraw).
   * - 17
     - The detector's dynamic nodes and reset delay were measured at tt only.
     - minor
     - No change; the pfdcp bench runs at every corner.
     - ``static_phase_corners`` at every corner: -17.8 to 8.5 ps at ss. The pfdcp bench prints the reset
       delay at every corner (138 to 145 ps at tt, 179 to 190 ps at ss, 107 to 114 ps at ff). At ss and
       0.45 V the 20 mismatch samples of ``static_phase`` reach -32.1 ps at 3 sigma, so that row is pending
       (``doc/failures/pfdcp-ss-low-vctrl.rst``). The 2.5 us transistor loop at ss ends 41.6 ps off and still
       rising (``case_loop_static_phase_ss``).
   * - 18
     - A flop on the 1.28 GHz clock fed straight from div8 has no safe edge over corners.
     - serious
     - div8's output retimed first by its own 640 MHz clock, then by the 1.28 GHz clock.
     - div8 holds the last flop (f5), on the rising edge of the first div2's output; the falling edge left
       negative hold at ff (``doc/failures/paths-margin-wrong-data-edge.rst``). The paths bench prints its
       setup and hold margins, 269 and 494 ps at tt, 84 and 669 ps at ss, 412 and 375 ps at ff, and the fb
       edge's phase against the 1.28 GHz clock over a plain start, three forced divider states and a 1.4 %
       frequency step: spread 0.08, 0.96 and 0.07 ps.
   * - 19
     - The supply budget's shares added up to 3.8 ps, not 2 ps.
     - serious
     - Shares re-derived: pushing 5 MHz/V, VREG difference 150 ps/V, VDD difference 15 ps/V, pump 0.2 ps.
     - The supply bench prints each term at its worst tone and gain. At ss the pump's term was 2.13 ps, ten times
       its share, because ripple entered through the n-wells of its switches and its hold inverter on VDD. They
       now sit on a quiet level inside the pump, 500 kOhm from VDD with 10.9 pF, and the term is 0.14 ps
       (``doc/failures/supply-pump-coupling.rst``). At ss pushing 1.48 ps, VREG path 0.03 ps, VDD path 0.04 ps
       and pump 0.14 ps give 1.69 ps; the worst corner is ff at 2.77 ps, against 4 ps. The pushing term moves
       between runs of the same circuit by up to 1.6 ps, because the bench's one 1 MHz period also takes the
       oscillator's settling drift (``case_supply_pushing_repeatability``).
   * - 20
     - The hold path only gives 0.85 V, so it can neither preset the loop nor sweep the oscillator bench.
     - serious
     - The search holds through the hold path, the preset sets the filter's capacitors by initial condition, the
       oscillator bench drives the filter's input through a kit resistor.
     - The loop bench's counts (``benches/loop.py``) and the osc bench (``benches/osc.py``, res_high_po into
       vcp with the filter preset). The model bench measures the hold path: 0.84 V at tt, 0.80 V at ss and
       0.89 V at ff, because its divider runs from VDD.
   * - 21
     - A preset 0.1 % off leaves a phase tail that decays with R x C1, and a model started from the preset vctrl
       has no such tail.
     - serious
     - Counts read the settled oscillator to 0.02 %, and the model starts from the run's measured phase and
       frequency error.
     - The loop bench's counts read the settled core at the run's time step, and ``model_error_pct`` starts
       the model from the run's first phase error and the frequency error of its first cycles, at every corner
       in CI. The loop's own undershoot after the step, not a preset error, cost the 1.1 us run its 40 cycles
       at ff until C1 was doubled (``doc/failures/loop-ff-undershoot.rst``).
   * - 22
     - The two-run form gives no transistor step response.
     - serious
     - A third run of the whole transistor loop for the comparison.
     - The loop bench in CI is in the two-run form with the third run: a settling run on the behavioural
       oscillator and dividers, ten transistor cycles started in lock, and 0.5 us of the whole transistor loop
       from the 0.5 ns start, with which the model is compared (finding 40). The 1.1 and 2.5 us transistor
       runs are ``make loop-long`` and ``make loop-full``.

Review of drift tracking
------------------------

Drift tracking changed the architecture after the first loop, so its plan (the window comparator, the TRACK
sequence and the gating of lock) was reviewed the same way, from the specification, the plan and the drift
tracking's own figures. The oscillator's gain is positive (frequency rises with vctrl in the osc bench at every
code and corner), which the step's direction assumes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 23
     - One count in 256 is 0.39 %, so with bands up to 1.5 % apart the search can keep a band 1.1 % off at the
       hold voltage, and the loop locks at vctrl up to 1.26 V or down to 0.43 V, outside the comparators'
       window. With tracking off, a lock gated by the comparators then stays low on a locked loop.
     - serious
     - The comparators gate lock only where tracking is on and no step can be taken. With track clear or a
       manual band, lock is the phase lock alone, and STATUS bit 7 shows that vctrl is outside the window.
       With track set, a lock outside the window takes its step at once.
     - Logic bench cases ``acquire_outside``, ``track_off`` and the manual-band case.
   * - 24
     - With an oscillator gain of 50 MHz/V a 1.5 % step needs 0.79 V of vctrl, so a step from 1.20 V lands
       below 0.50 V and the bank ping-pongs every 528 cycles with a 1.5 % kick.
     - moderate
     - A step opposite to the last one within 4,096 cycles is refused, with limit set and lock gated as at a band
       end. The osc bench's least gain is 78 MHz/V (0.50 V for the widest step, landing at 0.70 V), so the
       guard stays idle at the corners run so far and serves a lower gain.
     - Logic bench case ``ping_pong``.
   * - 25
     - A capacitor in series at the comparator's input would block DC and let its gate float on leakage.
     - none
     - No change: the cell's 54 fF goes from the gate to VSS behind the 100 kOhm, a low-pass that keeps the
       tank's second harmonic off the input pairs.
     - ``cells/window.sch``; the window bench's ripple run leaves 0.47 mV of a 120 mV, 5.12 GHz ripple.
   * - 26
     - Ten mismatch samples move a threshold by 76 mV, beyond the 40 mV the step needs, mostly through VREG and
       the bandgap.
     - moderate
     - None yet.
     - ``case_window_threshold_mismatch``; the corners and the four crossings stay within 28.7 mV
       (window bench, ``doc/crossings.rst``).
   * - 27
     - 16 cycles of hold move C1 by only some 50 mV, so vctrl snaps back at the release, and the hold also
       switches the oscillator's tail-filter bypass twice a step.
     - minor
     - Kept: in the model a 16-cycle hold with the band changed as hold rises gave the least peak error
       (0.94 ns against 1.04 ns without hold).
     - The logic bench prints the step's largest phase error. ``make drift-step`` runs one step on the whole
       transistor loop at tt, bypass included: 1.57 ns peak, no slip (``doc/drift-step.rst``); the model
       understates it (``case_drift_step_model``).
   * - 28
     - At codes 0 and 15 lock is gated beyond 0.50 and 1.20 V, which narrows the range by some 0.3 % at each
       end.
     - minor
     - No change: the range rows keep 3.7 % or more at the low end and 5.2 % or more at the high end.
     - ``range_low`` and ``range_high`` (osc bench at every corner).
   * - 29
     - The transistor step runs at tt only, and the model takes the design thresholds, hysteresis and delay.
     - minor
     - None yet.
     - ``case_drift_step_corners`` and ``case_window_model_fit``.

Review of the finished specification
------------------------------------

Once every binding row was met at tt, ss and ff, the design was read again as a whole: the leaf netlists of the
oscillator and the pump, the lock transients, the phase noise by source, the datasheet and the pending list, with
the oscillator and the loop run at ss and -40 C outside CI and a SoC-style testbench around the model. The
findings below are those that a case could show. Findings 32, 33, 34, 36, 37, 38 and 39 change blocks or the
model that are not rebuilt yet, and their rows name the entries in ``signoff/pending`` that hold them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 30
     - Sign-off ran three points of the specification's -40 to 125 C. At ss and -40 C outbuf never crossed
       VREG/2, the bandgap's start-up branch stayed on at 1.89 V and the first div2 divided only to 2.56 GHz;
       at ss with low passives the bias block's current took the static phase to 50.2 ps; the regulator
       rejected 16.3 dB cold.
     - serious
     - Two more sign-off corners, sc (ss, 1.71 V, -40 C, low passives, 78.2 MHz) and fh (ff, 1.71 V, 125 C,
       high passives, 81.8 MHz), in both configurations. outbuf and tankbuf on low-threshold devices, div2's
       precharge and output pull-ups wider (``doc/failures/outbuf-dead-cold.rst``, ``tankbuf-slow-cold.rst``,
       ``div2-slow-cold.rst``). The bandgap's start-up pull-down on a low-threshold device
       (``doc/failures/bandgap-startup-ss-cold.rst``). The pump's replica amplifier biased from the bandgap
       current rather than the bias block (``doc/failures/cp-bias-spread.rst``). The oscillator's tail at
       5.0 mA for 0.8 V at fh (``doc/failures/vco-amplitude-fh.rst``).
     - Every row at five corners in CI. Row ``bandgap_start`` at 1.71 and 1.89 V at every corner (worst -1.15 %
       at ff, 1.89 V; +2.49 % at sc and 1.89 V before the mend). ``div2_fmax`` 3.38 GHz at sc on the extracted
       cells (``benches/div2.py --corner sc``). ``benches/blocks/outbuf.sp``: outbuf swings -0.03 to 1.49 V with
       48.9 to 49.9 % duty at sc. The pump at ss with low passives: -2.84 % and 11.9 ps at 1.25 V (pfdcp deck,
       schematic). ``static_phase_corners`` at sc: the pfdcp deck started with both pump switches on at -40 C
       and now starts the detector's dynamic nodes at VDD, -3.66 to 7.91 ps (``doc/failures/pfdcp-sc-high-vctrl.rst``,
       ``signoff sim signoff/iglcgen.toml pfdcp --corner sc``). ``supply_jitter`` at sc: 4.30 ps, then 3.83 ps with the oscillator's tail-gate filter at 7 kHz
       (``doc/failures/supply-jitter-sc.rst``, ``python3 benches/supply.py --corner sc``). Still open at sc: the regulator's
       rejection cold (``regulator_rejection``,
       ``crossing_regulator_rejection_cold``); the oscillator's tail still mirrors the bias block
       (``crossing_vco_bias_spread``).
   * - 31
     - The transistor loop at ss ended 41.6 ps off after 2.5 us and still rising, as if 0.5 uA left vctrl.
     - serious
     - The pump's slow nodes, the hold switch and the window comparator's input were probed over 2.5 us with the
       oscillator and dividers behavioural: none moves and the loop ends at -0.04 ps. The oscillator alone with
       vctrl and VREG ideal creeps by 122 to 144 ppm/us at ngspice's default reltol and holds within 0.2 ppm with
       its tail gate on an ideal source. The creep is an integration error on the tail gate, which carries 73 pF
       and is held only through R1; at reltol 3e-5 only the start's 0.32 mV on the gate remains, about
       20 ppm/us. The oscillator cell is unchanged, and the whole-loop make targets run at reltol 1e-4.
     - ``python3 benches/osc_drift.py --corner ss`` and ``--tail-gate-ideal``; ``make loop-drift``
       (``benches/loop_drift.py``) for the branches into vcp and vctrl; ``doc/failures/loop-ss-drift.rst``;
       ``case_loop_static_phase_ss``. The loop's own step tail decays with R x C1, about 10 ps over the last
       microsecond of 2.5 us at ss, so ``make loop-full`` cannot show less than 2 ps of drift there.
   * - 32
     - Pushing (-40, -76 and -37 MHz/V) and the bias block's share of the jitter (0.84 of 0.98 ps) share a cause:
       at 4.5 mA the core is voltage-limited and its tail follows VREG and the bias current.
     - serious
     - The least core current that keeps 0.8 V with a cascoded tail, the tank's parallel resistance raised;
       own rows for pushing and amplitude at every corner; jitter 0.6 ps at tt.
     - Not built yet (``case_vco_pushing``). The tail was raised to 5.0 mA for 0.8 V at fh, which moved the
       block deck's pushing to -41.3, -64.9, -35.0 and -18.8 MHz/V at tt, ss, ff and fh.
   * - 33
     - The IP is estimated at 1.20 mm2, 0.93 of it the regulator's 1 nF of MIM.
     - moderate
     - The same capacitance as thin-oxide MOS; area budget 0.45 mm2, regulator 0.15 mm2.
     - Not built yet (``plan_area``).
   * - 34
     - The model is not yet a view an SoC can use: 1.9 simulated us per CPU second, no top with the IP's pins,
       Icarus only, no parameter file, a stopped reference held as lock and reported as a model error.
     - serious
     - One top with the IP's pins and all three clocks, Icarus and Verilator, parameter files per corner, edges
       placed from the reference period in lock, input faults through ref_lost and lol.
     - Not built yet (``plan_soc_view``, ``plan_reference_loss``).
   * - 35
     - CI took 58 to 76 minutes on 8 cores at three corners, about 200 minutes of bench CPU.
     - serious
     - At most 180 minutes of bench CPU at five corners and under 40 minutes on 8 cores.
     - ``doc/ci-time.rst`` gives each bench's CPU and the changes tried: pfdcp trials from 104 to about 28 s,
       the osc bench's warm starts (787 to 345 s at tt), the supply bench's paired runs under all tones (1,100 to
       1,200 s down to 600 to 840 s), the model bench's sweeps and kicks (749 to 439 s at tt), the loop bench's
       shorter counts on a reduced top. The whole CI run on 19ce931, alone on 8 cores, took 32 minutes, and
       its two sign-off runs 30 minutes of wall time and 218 minutes of CPU with every fault and the flow, the
       pfdcp bench's 315 runs, mismatch samples at five corners, about 53 minutes of it. The CPU budget is not met
       (``case_ci_time``).
   * - 36
     - A lost reference is seen only when it returns, after the pump has moved the oscillator by 3 to 15 MHz.
     - serious
     - A pulse guard that freezes the pump in LOCKED and TRACK, and ref_lost from the fb domain.
     - Not built yet (``plan_reference_loss``).
   * - 37
     - HOLDOVER always returned to ACQUIRE on the band in use, also after a loss during SEARCH or FAIL.
     - serious
     - HOLDOVER returns to ACQUIRE only from LOCKED or TRACK, to FAIL from FAIL and to POWER_UP otherwise.
     - Not built yet (``plan_reference_loss``).
   * - 38
     - A 3.0 mA cascoded core gives about 0.7 V at ss, and a regulator with 300 pF rejects about 7 dB at 20 MHz.
     - serious
     - Amplitude from the tank's parallel resistance; the regulator keeps its capacitance in the densest form.
     - Not built yet (``case_vco_pushing``, ``regulator_rejection``, ``plan_area``).
   * - 39
     - Fast lock could not reach 15 us with the 512-cycle lock count.
     - serious
     - POWER_UP and the lock count at 128 cycles in fast mode, the pump at most 800 uA where the margin stays
       45 degrees.
     - Not built yet (``plan_fast_lock``).
   * - 40
     - The 1.1 us transistor loop alone is 134 to 181 minutes of CPU at five corners.
     - serious
     - CI's loop bench in the two-run form: a settling run on the behavioural oscillator and dividers fitted to
       the bench's counts, ten transistor cycles started in lock, and 0.5 us of the whole transistor loop from
       the 0.5 ns start for the model comparison; the 1.1 and 2.5 us runs as make targets.
     - ``lock_typical`` and ``lock_corners`` from the settling run: 73, 105, 78, 70 and 108 cycles at tt, ss, ff,
       sc and fh (whole CI run on eff5695); the in-lock run shows ten fb edges for ten reference edges and a
       positive pump gain at every corner. ``model_agreement`` against the step run: 4.32, 3.25, 4.50, 5.07 and
       3.11 %, with the model started at the frequency error of the step run's first two cycles
       (``doc/failures/loop-model-start-frequency.rst``). The bench took 1,602 to 1,919 s of CPU a corner in that
       run and 1,099 s at tt alone on a load of 3 to 4, against the plan's 12 minutes (``case_ci_time``,
       ``doc/ci-time.rst``).
   * - 41
     - The spur bench read only its lock point, where the pump's pulses cancel.
     - minor
     - Ripple runs at 0.45 V, the lock point and 1.25 V, the worst taken.
     - ``reference_spur``: -61.4 dBc at ss and 0.45 V (``tests/test_spur.py``).
   * - 42
     - The static phase row named no corner, so its samples ran at tt alone and the datasheet read met.
     - serious
     - The locked row samples every corner.
     - ``static_phase``: -32.1 ps at ss and 0.45 V, pending (whole CI run on 19ce931).
