Crossings of the corners
========================

The sign-off corners move process, supply, temperature and passives together. ss pairs slow transistors with
125 C and high passives, ff pairs fast transistors with -40 C and low passives, sc takes slow transistors to
-40 C with low passives, and fh takes fast transistors to 125 C with high passives, both at 1.71 V. Every process
corner therefore meets both ends of the temperature range, and every pairing of transistors and passives is met
at one end. Each corner pairs high passives with heat and low passives with cold, where the bias block's beta
multiplier sees its dependences on temperature and on resistance cancel. The crossings pair them the other way
at the ss and ff corners' own supply and temperature, so those dependences add. Every block testbench of
``benches/blocks`` is run once at each crossing, outside CI, and its figures are judged against the block
requirements of the plan.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD
     - Temperature
     - Passives
     - vreg
     - fref
   * - ss_rc_low
     - ss
     - 1.71 V
     - 125 C
     - low
     - 1.425 V
     - 78.2 MHz
   * - ff_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - 1.575 V
     - 81.8 MHz

ss_rc_low and ff_rc_high swap the passives of the ss and ff corners, which sets the RC delays, the res_high_po
currents and the MIM bank against transistors of the opposite speed, at the corner's own supply and temperature.

A testbench that feeds VREG from a source takes the crossing's ``vreg``. The plan's Supplies section gives
1.5 V at 1.8 V, 1.425 V at 1.71 V and 1.575 V at 1.89 V, which follow the supply's 5 %, so each crossing takes
the vreg of its VDD. The reference frequency follows the passives. The MIM bank and the varactors set the tank,
so high passives pull the oscillator down and low passives pull it up, and each crossing asks for the end of
the reference range that the oscillator reaches least easily (81.8 MHz with high passives, 78.2 MHz with low),
as the sign-off corners do. The crossings are defined in ``benches/corner.py`` beside the sign-off corners,
whose headers they leave unchanged, and signoff never runs them.

The slow-cold and fast-hot crossings of the first run below (ss_cold and ff_hot) are covered by the sign-off
corners sc and fh, so they were removed from ``benches/corner.py``. Their definitions differ from those corners
in the passives and, for ff_hot, in vreg.

.. list-table::
   :header-rows: 1

   * - Former crossing
     - Transistors
     - VDD
     - Temperature
     - Passives
     - vreg
     - fref
     - Now covered by
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - 1.425 V
     - 81.8 MHz
     - sc (low passives, 78.2 MHz)
   * - ff_hot
     - ff
     - 1.71 V
     - 125 C
     - low
     - 1.425 V
     - 78.2 MHz
     - fh (high passives, vreg 1.575 V, 81.8 MHz)

Running
-------

``make crossings`` runs ``benches/crossings.py`` on the netlists that ``make all`` builds. Each deck of
``benches/blocks`` is run once at each crossing, and once at tt for reference, with its include of the typical
header swapped for the crossing's own (``build/crossings/CROSSING/corner.spice``). A sign-off corner can be
named in place of the crossings (``python3 benches/crossings.py sc fh``) to run the block decks there. Every run
has its own folder ``build/crossings/CROSSING/DECK`` and one ngspice thread. ``JOBS=3`` runs three at once. The
figures of every run are printed, and one table with the list of misses is written to
``build/crossings/table.rst``. The target exits non-zero when a run failed or a figure missed.

A run fails when ngspice exits with an error, stalls its time step, or fails a measurement. After a failed
measurement ngspice goes on with a stale or missing value, so only figures that the log prints wholly before
the first such line are judged, and the table shows later ones in parentheses. The frequency searches of the
div2 and divider testbenches fail their measurements above the highest frequency that divides. Those errors are
counted in the run's note and are not a failure.

The figures are judged against these requirements of the plan (Blocks and Budgets).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - Requirement
   * - bandgap
     - vbg at the crossing's temperature, at -40 and 125 C, and at 1.71 and 1.89 V
     - 0.735 to 0.765 V (0.75 V within 2 %)
   * - ldo
     - VREG at 0, 6, 10 and 12 mA
     - 1.4625 to 1.5375 V (1.5 V within 2.5 %)
   * - ldo
     - least rejection from 1 to 20 MHz
     - at least 20 dB (the plan's figure for the slow corner's trough)
   * - pfdcp
     - reset delay at vctrl 0.45, 0.85 and 1.25 V
     - 120 to 200 ps
   * - pfdcp
     - pump mismatch at the same points
     - within 3 %
   * - pfdcp
     - static phase, worst of the three points
     - within 30 ps
   * - pathdelay
     - difference of the fb and reference paths' VREG sensitivities
     - within 150 ps/V
   * - vco
     - lowest and highest frequency of codes 0, 7, 8 and 15 over vctrl 0.40 to 1.30 V
     - at most 2.502 GHz and at least 2.618 GHz
   * - vco
     - overlap of codes 7 and 8
     - positive
   * - vco
     - differential amplitude at code 8, 0.85 V
     - at least 0.8 V peak
   * - vco
     - pushing from VREG at code 8
     - within 5 MHz/V
   * - vco
     - outbuf duty cycle on each side
     - 45 to 55 %
   * - div2, divider
     - highest input frequency that divides, tank swing 0.4 V (div2) and 0.5 V (divider)
     - at least 3.0 GHz
   * - divider
     - fb frequency at 2.56 GHz
     - 80 MHz within 0.1 MHz

The bias and refpath testbenches and the rest of the figures have no requirement of their own in the plan and
are shown for reference. The ldo testbench's start-up time counts to an absolute 1.485 V, which is within 1 mV of
the settled VREG or below it at some crossings, so it is not judged.

Figures
-------

The figures below are kept as the record of the first run, made with four crossings before sc and fh became
sign-off corners. They come from ``make crossings JOBS=3`` started at 03:10 UTC on 2026-12-21 on commit 4d4caf6,
whose only uncommitted changes were the crossings in ``benches/corner.py`` and the make target. Every figure is
from the schematic netlists. The tt column is the same testbench at the typical corner, for reference. A figure
in parentheses was printed after a failed measurement of its run and is not judged, and "failed" marks a figure
that its run did not print. The whole table, with every echoed figure, is ``build/crossings/table.rst``.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - bandgap
     - vbg at the crossing's temperature (V)
     - 0.7490
     - 0.7436
     - 0.7404
     - 0.7427
     - 0.7422
   * - bandgap
     - vbg at 1.71 and 1.89 V (V)
     - 0.7488 to 0.7492
     - 0.7436 to 0.7673 miss
     - 0.7404 to 0.7419
     - 0.7427 to 0.7442
     - 0.7422 to 0.7422
   * - bandgap
     - vbg from -40 to 125 C (V)
     - 0.7425 to 0.7456
     - 0.7436 to 0.7468
     - 0.7404 to 0.7415
     - 0.7426 to 0.7427
     - 0.7422 to 0.7454
   * - bias
     - ib_vco (uA)
     - 50.6
     - 30.9
     - 90.4
     - 95.0
     - 31.7
   * - ldo
     - VREG from 0 to 12 mA (V)
     - 1.495 to 1.499
     - 1.476 to 1.479
     - 1.493 to 1.516
     - 1.505 to 1.519
     - 1.476 to 1.479
   * - ldo
     - least rejection, 1 to 20 MHz (dB)
     - 20.1
     - 16.3 miss
     - 21.0
     - 20.6
     - 17.5 miss
   * - pfdcp
     - reset delay (ps)
     - 135 to 145
     - 173 to 181
     - 123 to 135
     - 168 to 180
     - 109 to 116 miss
   * - pfdcp
     - pump mismatch, worst (%)
     - -0.52
     - -1.00
     - -1.20
     - -1.47
     - -0.78
   * - pfdcp
     - static phase, worst (ps)
     - -11.2
     - 20.9
     - 10.8
     - 15.1
     - -15.7
   * - pathdelay
     - fb less reference path (ps/V of VREG)
     - 165 miss
     - 4332 miss
     - 142
     - 213 miss
     - failed
   * - vco
     - lowest and highest frequency (GHz)
     - 2.326 to 2.828
     - (2.281 to 2.819)
     - 2.368 to 2.834
     - 2.410 to 2.904
     - 2.236 to 2.743
   * - vco
     - overlap of codes 7 and 8 (MHz)
     - 65
     - (55)
     - 65
     - 73
     - 55
   * - vco
     - amplitude, differential peak (V)
     - 1.08
     - (1.15)
     - 0.93
     - 1.07
     - 1.06
   * - vco
     - pushing (MHz/V)
     - -30.2 miss
     - (-60.9)
     - -29.9 miss
     - -69.3 miss
     - -23.3 miss
   * - vco
     - outbuf duty cycle (%)
     - 47.8 to 47.8
     - failed
     - 49.2 to 49.2
     - 50.0 to 50.0
     - 47.5 to 47.5
   * - div2
     - highest input that divides, 0.4 V swing (GHz)
     - 5.20
     - 2.56 miss
     - 5.20
     - 4.40
     - 5.20
   * - divider
     - highest input that divides, 0.5 V swing (GHz)
     - 4.80
     - 3.00
     - 4.80
     - 4.40
     - 4.80
   * - divider
     - fb at 2.56 GHz (MHz)
     - 80.00
     - 80.00
     - 80.00
     - 80.00
     - 80.00
   * - refpath
     - reference path delay, rising (ps)
     - 903
     - 1344
     - 800
     - 1137
     - 738

The four crossings took 20 minutes of CPU, 4.4 of them in the stalled pathdelay run at ff_rc_high (below).
The vco testbench is the longest complete run (71 to 96 s), and every other run took under 90 s.

Misses and findings
-------------------

Each miss below was found in the run above and, where stated, in a short run made to find its cause in
``build/run/crossings_*`` (schematic). No block was changed.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Crossing
     - Testbench
     - What missed and what was found
   * - ss_cold
     - bandgap
     - vbg is 0.7673 V at 1.89 V, outside 0.75 V within 2 %, against 0.7436 V at 1.71 V. The start-up branch
       stays on above about 1.72 V at ss and -40 C, because its pull-down, gated by vbg, has too little
       overdrive there (``doc/failures/bandgap-startup-ss-cold.rst``). No other crossing or CI corner shows it.
   * - ss_cold
     - vco (outbuf)
     - The outbuf output never crosses VREG/2, so the duty-cycle measurement fails. A run at code 8 and 0.85 V
       shows clkp from -0.01 to 0.65 V at VREG 1.425 V, and the first stage self-biasing at 0.58 V. The
       self-biased chain does not restore a full swing at 2.5 GHz with ss transistors at -40 C. The tank's own
       measurements succeeded (1.15 V differential peak), and codes 0 and 7, and code 8 at 0.40 and 0.85 V, were
       counted before the failure.
   * - ss_cold
     - div2
     - The highest input that divides is 2.56 GHz with the testbench's 0.4 V tank swing, against 3.0 GHz. At
       3.0 GHz the tankbuf output swings from -0.05 to 0.44 V and stays below VREG/2, so div2 never toggles. Each
       tankbuf stage pairs a pfet_01v8 with an nfet_01v8_lvt, and at ss and -40 C the pfets' higher threshold
       pulls every trip point low. With the divider testbench's 0.5 V swing the chain divides up to 3.0 GHz.
   * - ss_cold, ff_rc_high
     - ldo
     - The least rejection from 1 to 20 MHz is 16.3 dB and 17.5 dB, at 20 MHz, against 20 dB. Both are the cold
       crossings; at tt it is 20.1 dB.
   * - ff_rc_high
     - pfdcp
     - The reset delay is 109 to 116 ps, against 120 to 200 ps. A reference run at the CI fast corner
       (``build/run/crossings_ci``, 01:40 UTC) gives 110 to 116 ps, so the fast corner misses it too.
   * - ff_rc_high
     - pathdelay
     - No operating point. With the deck's lower rail (VREG 1.525 V) gmin and source stepping fail, and the
       transient operating point did not finish. The run was stopped after 4.4 minutes of CPU, and after 16 and 6
       minutes in earlier passes. At 1.575 V the same deck converges. The CI fast corner shows the same stall.
   * - ss_cold, ss_rc_low, tt
     - pathdelay
     - The difference of the two paths' VREG sensitivities is 4332, 213 and 165 ps/V, against 150 ps/V. The
       testbench folds the fb edge's shift into half a tank period, which is only right below 1953 ps/V. At
       ss_cold the reference path alone moves -2909 ps/V and the fb edge lands ten tank periods later at the
       higher rail, so its +1423 ps/V may stand for -2483 ps/V, which gives a difference of 426 ps/V. Either
       reading misses.
   * - all
     - vco
     - Pushing from VREG is -23 to -69 MHz/V against 5 MHz/V, as at the CI corners (``doc/failures/vco-pushing.rst``).

The bias block's currents spread far more at the crossings than at the CI corners, where high passives come
with heat and low passives with cold and the beta multiplier's dependences cancel. ib_vco is 30.9 uA at ss_cold
and 31.7 uA at ff_rc_high, and 90.4 and 95.0 uA at ff_hot and ss_rc_low, against 50.6 uA at tt and 51 to
52 uA at ss and ff. The vco and pfdcp testbenches feed ideal 50 and 20 uA, so they do not see this. Both were
run again with the bias testbench's current at each crossing (``build/run/crossings_extras``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - ib_vco, ib_cp
     - vco current, amplitude at code 8
     - Pump mismatch, worst
     - Static phase, worst
   * - ss_cold
     - 30.9, 12.5 uA
     - 2.98 mA, 0.91 V
     - -1.10 %
     - 22.6 ps
   * - ff_hot
     - 90.4, 36.4 uA
     - 7.58 mA, 1.19 V
     - -2.75 %
     - 17.5 ps
   * - ss_rc_low
     - 95.0, 38.5 uA
     - 6.44 mA, 1.25 V
     - -5.15 % (miss)
     - 50.2 ps (miss)
   * - ff_rc_high
     - 31.7, 12.8 uA
     - 3.15 mA, 0.85 V
     - -0.76 %
     - -15.5 ps

With the real pump bias at ss_rc_low the pump misses the 3 % mismatch at vctrl 1.25 V, and the static phase
error of 50.2 ps there misses the specification's 30 ps (``doc/failures/cp-bias-spread.rst``). The oscillator
keeps at least 0.8 V at the cold crossings, with 0.05 V to spare at ff_rc_high, and at ff_hot its core draws
7.6 mA instead of 4.9 mA, which brings the VREG load close to the regulator's 12 mA rating.

The bandgap and bias testbenches measure start-up to fixed levels, 0.7425 V and 47.5 uA. vbg settles at 0.7404
and 0.7422 V at ff_hot and ff_rc_high, and ib_vco at 31 uA at the cold crossings, so those start-up
measurements fail and the runs count as failed, although both blocks start and settle (vbg at 40 us equals its
operating point). The figures printed before the failed measurement are judged.

The misses above are open. No block was mended for them yet, and each stands in ``signoff/pending`` under a key
of the project's own (``crossing_...``, and ``case_reset_delay_ff`` for the reset delay, which the fast corner misses
too).

Window comparator
-----------------

The window comparator was drawn after the run above, so its own bench ran at each crossing separately
(``python3 benches/window.py --corner CROSSING``, schematic, VREG from the bandgap, bias and regulator on
transistors). Every crossing meets the project's rows ``window_threshold`` (at most 40 mV) and
``window_hysteresis`` (at least 10 mV).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Largest threshold error
     - Least hysteresis
     - Longest delay
     - Current
   * - ss_cold
     - 28.7 mV
     - 20.4 mV
     - 64.2 ns
     - 6.9 uA
   * - ff_hot
     - 12.8 mV
     - 16.1 mV
     - 31.1 ns
     - 14.1 uA
   * - ss_rc_low
     - 14.7 mV
     - 17.9 mV
     - 35.9 ns
     - 11.8 uA
   * - ff_rc_high
     - 28.2 mV
     - 17.6 mV
     - 36.2 ns
     - 11.0 uA

What the testbenches leave out
------------------------------

The vco testbench feeds an ideal 50 uA to the oscillator's bias input and samples four codes, so it shows
neither the bias block's spread nor the overlap of every pair of adjacent codes. The osc bench covers all
sixteen codes with the real bias at the sign-off corners only. The pfdcp testbench takes an ideal 0.75 V for the
bandgap and ideal 20 uA sinks. The ldo testbench's rejection is taken at the crossing's own supply, not in the
ripple's trough. The bandgap and bias testbenches measure start-up to fixed levels (0.7425 V and 47.5 uA), so
a crossing whose settled value lies below them fails the start-up measurement although the block starts.
