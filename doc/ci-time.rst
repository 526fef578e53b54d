CI time
=======

CI runs every bench at the five sign-off corners (tt, ss, ff, sc and fh). The plan holds the benches' CPU time,
summed over every corner, to 180 minutes, and the whole CI run to 40 minutes on 8 cores (architecture, Budgets).
The loop bench is given 12 minutes a corner of that, which leaves 120 minutes, 24 minutes a corner, for every
other bench. This page gives the CPU time of those other benches and the changes that were tried to cut it.

Measurement
-----------

Each bench was run by its own script outside signoff, through the bench's signoff variables, on one set of
netlists: the cell netlists and corner headers built from commit 5b9b6fe (schematic, tankbuf and div2
extracted), copied aside so that later rebuilds did not reach the runs. The pfdcp deck was run with the same
header, cells and vctrl parameter that signoff gives it, and a mismatch sample with the kit's mismatch switch on
and seed 1. CPU time is the user and system time of every ngspice run of a bench, as the operating system
accounts it. Python's own time is under 2 % of it and is left out, except in the model bench, whose figure
includes its Icarus run and Python's own time.

The machine ran 12 to 16 simulations of other work on its 8 cores through every run below but the osc bench's,
during which the load fell to about 3. Under that load the same 70 ns point of the osc bench took 14.4 s of CPU at
one time and 22 to 25 s at another, so a figure on this page can be up to 1.7 times what a quiet machine gives. Two
runs are compared only where they ran close together, and a difference under about 15 % is not told apart from the
load.

Benches
-------

A run is one simulation of the bench at one corner. The pfdcp deck runs once for each control voltage (0.45,
0.85 and 1.25 V), and 20 mismatch samples more at each, at tt in the runs below and at every corner since the
locked static phase row came to sample every corner. The spur row is judged at ss only, and the noise
budget of the model bench runs at tt only. The div2 bench runs in both sign-off configurations. The CPU at five
corners is the measured corner's figure for each corner that the bench runs at, so it carries the load above.

=========== ===================== ======== ============ ============ ===================
Bench       Runs a corner         Corner   CPU before   CPU after    Five corners after
=========== ===================== ======== ============ ============ ===================
osc         1                     tt       812 s        797 s        66 min
pfdcp       3, and 60 more at tt  tt, ss   104 s a run  46 s a run   75 runs, 57 min
spur        1, at ss only         ss       711 s        711 s        12 min
supply      1                     tt       1,124 s      1,108 s      90 min
supply                            ss       1,069 s      1,045 s
model       1                     tt       784 s        784 s        37 min
regulator   1                     tt       278 s        278 s        23 min
window      1                     tt       68 s         68 s         6 min
div2        2                     tt       50 s         50 s         8 min
all                                                                  300 min
=========== ===================== ======== ============ ============ ===================

The osc bench's figure before the change is its run after it with one 70 ns point added, 14.4 s under a similar
load. The pfdcp figures are the mean of five runs each way (0.45, 0.85 and 1.25 V at tt, 0.45 V at ss and one
mismatch sample at tt and 0.45 V). The model bench's figure at tt includes 427 s of noise budget, so each other
corner is taken as 357 s, and the supply bench's five corners take the mean of tt and ss. Before and after differ
only where a change below touches the bench. The benches other than the loop took about 375 minutes at five corners
on this machine before the changes and take about 300 minutes after them, against the 120 minutes that the plan
leaves them. On a quiet machine that would be about 180 to 300 minutes.

The supply bench spends 941 s of its 1,124 s at tt in one transient, 3 us of the oscillator with its loads at a
7.8 ps step under eight ripple tones in turn. The osc bench starts the oscillator 48 times and counts it after
60 ns each time. The pfdcp bench's 60 mismatch runs at tt take most of its time. The regulator bench spends
270 s of its 278 s in the 800 ns start of the oscillator, and the model bench 323 s in its block fits and 427 s
in the noise budget at tt, 340 s of that in the 24 charge kicks.

Changes
-------

.. list-table::
   :header-rows: 1

   * - Change
     - Bench
     - CPU
     - Figures
   * - trials at a 20 ps step limit with tighter tolerances, search from zero skew along the test pump's up
       current, then the secant
     - pfdcp
     - 104 to 46 s a run
     - static phase within 0.13 ps, reset delay within 0.05 ps, pump mismatch within 0.011 (in %)
   * - settle run taken as the point of band 8 at 0.85 V, which it repeated
     - osc
     - one of 49 starts, 14 to 24 s
     - none (2.534628 GHz, 1.0901 V and 120.5 mV both ways)
   * - detector paths' run at the nominal rails left out, since no supply figure uses it
     - supply
     - 16 s at tt, 24 s at ss
     - none, but ref_delay_ps is no longer printed by supply
   * - trials end once the product of the secant zero's distances from the last two trials is under 20 ps2,
       and the reset delay is read in a 14.5 ns run at the zero unless the last trial lies within 0.15 ps of it
     - pfdcp
     - 39.4 to 27.5 s a run (five runs each way side by side, load 8 to 10)
     - static phase within 0.037 ps, reset delay within 0.01 ps, pump mismatch unchanged, two trials in seven
       of eight runs
   * - 41 of the 49 points start from the state of the nearest cold run at the same vctrl (codes 3 and 12 and
       the settle run start cold) and count 20 cycles from 12 ns of a 22 ns run
     - osc
     - 787 to 345 s at tt, 829 to 362 s at sc
     - frequencies within 0.006 % at tt and +0.011 to +0.025 % at sc (cover_low 2.45395 to 2.45457 GHz),
       amplitude -0.03 % at tt and -0.18 % at sc, ripple -0.3 % at tt. Each moves toward the settled value
       and is smaller than the 60 ns count's own start error at sc (-0.045 %), so the figures are deterministic
       but not equal, and the change was kept on that ground
   * - three oscillator sweeps (codes 0, 5 and 15) in place of four, the other codes' gain a power of the
       frequency between swept codes; the divider deck reads the first fb edge after 10 ns
     - model
     - block fits 304 to 216 s at tt (about 243 s at the same load)
     - phase margin 70.834 to 70.837 degrees, lock time unchanged, gain at the unswept codes within 0.33 %,
       C3 -0.03 %
   * - 20 charge kicks in place of 24, at 100 points a cycle in place of 200
     - model
     - noise budget 418 to 198 s at tt
     - jitter 1.0100 to 1.0097 ps, every term within 0.4 %, the impulse sensitivity's rms within 1 %
   * - the oscillator under all eight tones at once, once with the tones and once with their negatives, 1.2 us
       each, half the difference read over the 1 us from 200 ns on; VREG from a source carrying the ripple that
       the regulator passes in its own run of the tones in turn at full amplitude (bandgap, bias and ldo, loaded
       by the oscillator's mean VREG current), the bias on the rippled VDD; no start deck, the count at 7.8 ps
     - supply
     - 1,199 to 607 s at tt (load 9 before, 3.5 after), 1,096 s in CI to 602 s at ss, 716 s at ff, 1,145 s in CI
       to 838 s at sc
     - 2.48 to 2.30 ps at tt, 2.50 to 3.38 ps at ss, where the 1 MHz tone no longer loses part of its reading to
       the oscillator's settling drift (``doc/failures/supply-drift-at-1mhz.rst``); rejection within 0.7 dB from
       1 to 10 MHz except at the 2 MHz null, 2 dB lower at 20 MHz at tt, where the run before read the tone
       during the regulator's recovery from its start

The pfdcp deck's trial transients ran with a 5 ps step limit, because the default tolerances do not resolve the
switch charge at the pump's edges (``doc/failures/pfdcp-time-step.rst``). With ``reltol=1e-4`` and
``trtol=1`` the step control resolves them itself, and a 20 ps limit gives the charge of a cycle within 0.06 fC
of a 1 ps run at tt and ss, and smooth in the skew. A 50 ps limit scattered it by 0.1 fC from one skew to the
next (0.3 ps of static phase at ss) and moved the test pump's pair current by 0.4 uA at 1.25 V, so 20 ps was
kept. The search now starts at zero skew, takes its first step along the test pump's up current (at least
5 ps, so that the secant can be checked against that current), and steps along the secant of the last two
trials from then on. It took three trials in each of the five runs below, where the chord through -20 and
+20 ps took three or four.
The deck is tested on stand-in cells with a known zero (``tests/test_pfdcp.py``).

========================== ================ ================ ======== ======= ======= =======
Run                        Static phase     Static phase     Trials   Trials  CPU     CPU
                           before (ps)      after (ps)       before   after   before  after
========================== ================ ================ ======== ======= ======= =======
tt, 0.45 V                 -8.62            -8.67            4        3       87 s    50 s
tt, 0.85 V                 2.82             2.95             3        3       71 s    50 s
tt, 1.25 V                 0.05             -0.01            4        3       117 s   44 s
ss, 0.45 V                 -22.49           -22.43           3        3       101 s   43 s
tt, 0.45 V, seed 1         -7.02            -7.07            4        3       144 s   40 s
========================== ================ ================ ======== ======= ======= =======

At ss and 0.45 V a single trial at -22.35 ps with a 1 ps step limit puts the zero at -22.51 ps.

Changes tried and not kept
--------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Bench
     - Result
   * - KLU (``.option klu``) in the transients
     - osc, supply, noise budget
     - the same figures within 0.05 %, and no saving. Device evaluation takes 73 % of an osc point's analysis and
       the matrix factor 12 %, and KLU's factor took 5.8 s against 4.9 s of 42 s. The supply bench took 1,140 s at
       tt with KLU and without the nominal paths run, against 1,124 s
   * - 50 ps step limit in every pfdcp trial
     - pfdcp
     - a third fewer steps than 20 ps, but the charge scattered by 0.1 fC between skews and the test pump's pair
       current moved by 0.4 uA at 1.25 V
   * - first pfdcp step along the up current without the 5 ps check
     - pfdcp
     - on the stand-in cells a pump whose charge does not follow the skew read 0.05 ps, where the chord had
       printed no figure, so the check step was kept
   * - pfdcp charge from the second cycle
     - pfdcp
     - 0.25 fC (0.7 ps) from the third cycle at 0.45 V, so the third cycle is not settled earlier
   * - osc count from 30 ns
     - osc
     - band 8 at 0.85 V reads 2.53584 GHz from 30 ns against 2.53463 GHz from 60 ns, 0.05 % apart
   * - regulator start run cut to 500 ns
     - regulator
     - the 800 ns run's table cut at 500 ns reads start_settle_ns 103 ns against 114 ns, because VREG still rises
       0.5 mV from 600 to 800 ns
   * - one oscillator run under all tones, no negated run
     - supply
     - 406 s at tt and 387 s at ss, but the 1 MHz tone still took the drift: 22.3 against the pair's 28.5 kHz at
       ss, 45.1 against 34.8 kHz at sc
   * - 15.6 ps step limit in the supply bench's oscillator run
     - supply
     - 169 against 306 s, but the mean frequency read 0.3 % lower and every deviation 5 to 20 % smaller at tt
   * - supply bench's window from 100 ns
     - supply
     - vctrl was still settling after the tank's start, and the 1 MHz tone read 41.5 kHz at tt
   * - the regulator's tone runs loaded by a resistor, or half resistor and half current sink
     - supply
     - rejection within 0.45 dB of the current sink at every tone, so the sink was kept
   * - pfdcp charge from the second cycle, measured again after the start-state change
     - pfdcp
     - 0.25 fC off at tt and 0.45 V, 0.34 fC at sc and 1.25 V, because the up path's hold switch is barely on at
       low vctrl and leaves charge that leaks into the filter for about 10 ns
   * - test pump in the first pfdcp trial only
     - pfdcp
     - would save 35 % of each later trial, but a ``.if`` in a deck with the kit's models stops ngspice with
       "Undefined parameter"
   * - ``.option bypass=1`` in the pfdcp deck
     - pfdcp
     - one trial 12.1 against 15.2 s, but the charge moved 0.075 fC and the pair current 0.125 uA
   * - 30 ps step limit in the pfdcp trials
     - pfdcp
     - pump mismatch moved 0.048 % at tt and 1.25 V
   * - pfdcp trial restarted from another skew's node voltages
     - pfdcp
     - 0.115 fC off at 7.6 ps
   * - one osc run a code stepping vctrl from 0.40 to 0.85 to 1.30 V
     - osc
     - the frequency still 0.03 % off 45 ns after a step, and vctrl 1.3 mV low
   * - osc warm starts from code 8 alone
     - osc
     - codes 0 to 2 at 0.85 V read 0.012 to 0.015 % below the 60 ns count
   * - osc warm state with the tail gate and ib_vco added
     - osc
     - every warm point at sc read 0.040 to 0.057 % below the cold count and the amplitude 0.30 to 0.36 % high
   * - regulator start with a 40 ps step limit in place of 20 ps
     - regulator
     - 42,778 against 46,641 points, 266 against 253 s side by side; no saving told apart from the load
   * - model bench's oscillator sweeps read over 60 ns in place of 160 ns
     - model
     - 35 % of the sweeps' CPU, but gain -0.5 to -0.75 %, C3 +2 to +2.6 % and pushing -2.1 to -2.9 %, the same
       from 80 or 100 ns, so the sweep rate itself moves them
   * - model bench's oscillator started warm (.ic on the slow nodes, a soft start or a current kick)
     - model
     - the bank and varactor-gate nodes leave their settled values in the first nanosecond of oscillation and
       come back with about 30 ns, and a forced tank common mode disturbs the bias block
   * - one spur trial run with both skews and band-search counts from 30 ns
     - spur
     - 629 to 598 s at ss, but the spur moved from -86.43 to -88.12 dBc with the lock offset (9.14 to 8.32 ps)
   * - 8 ps step limit in the spur bench's ripple deck
     - spur
     - ripple deck 315 to 199 s, but the spur read -81.30 dBc


The largest remaining share is the oscillator's own transients: the supply bench's 3 us under the tones, the
osc bench's 49 starts, the regulator bench's start and the spur bench's counts and lock runs. The supply bench's
tones in one run together, rather than in turn, would take 1 to 2 us in place of 3 us. The eight tones of 15 mV
then reach 64 mV at their peak with the best of 300 random sets of phases, which at ss takes VDD far below the
1.695 V trough that the regulator is designed for, and smaller tones would leave the oscillator's settling
drift a larger share of each reading (``doc/failures/supply-drift-at-1mhz.rst``). That was not run.

Loop bench
----------

The loop bench (``benches/pll.py loop``) runs in the two-run form of the architecture. Counts on the whole core
choose the band and the vctrl preset. A settling run of 1,500 ns with the behavioural oscillator and dividers
(``benches/behavioural/pll_osc.spice``), fitted to those counts and loaded with the fitted C3, with the supplies,
reference path, shifters and their buffers, detector, pump and filter on transistors, gives ``lock_cycles`` and
``final_error_ps``. Ten reference cycles on transistors, started with vctrl at the preset and the reference edge on the first fb edge, must show one fb edge for every reference
edge and a pump charge that rises with the phase error. Then 0.5 us of the whole transistor loop from the 0.5 ns
start gives ``power_mw`` and the transistor side of ``model_error_pct``. The 1.1 us and 2.5 us whole transistor
runs are the make targets ``loop-long`` and ``loop-full``.

The figures below come from ``python3 benches/pll.py loop --corner CORNER`` on the cell netlists of the working
tree as each run began (schematic, tankbuf and div2 extracted), copied aside for every deck of the run. The fh
run began after one device of the vco had gone from m=90 to m=100. The machine ran 12
to 16 other simulations through every run, as for the benches above. CPU time is each ngspice run's user and
system time as the operating system accounts it. The runs before the settling run ran once for each corner, and
each later session reused their decks and logs where the deck text was unchanged. The settling run of 1,500 ns
was run at tt alone, and the other corners' settling runs were 1,000 ns long.

==================================================== ========= ========= =========
Run (CPU)                                            tt        sc        fh
==================================================== ========= ========= =========
regulator warm-up and reference path                 8 s       9 s       8 s
band counts through the hold path (bands counted)    270 s (3) 376 s (4) 248 s (3)
gain counts with the filter preset                   307 s     297 s     276 s
pump and filter fits, C3 sweep at the band           68 s      67 s      75 s
settling run and its start deck                      136 s     115 s     111 s
lift and start decks                                 61 s      70 s      60 s
in-lock run                                          180 s     162 s     143 s
step run                                             629 s     650 s     650 s
all                                                  1,659 s   1,746 s   1,571 s
==================================================== ========= ========= =========

The settling run at tt is the 1,500 ns run. At sc and fh the 1,000 ns runs are given, and 1,500 ns would add
about half of that. The step run takes 1.2 to 1.3 s of CPU a simulated nanosecond under this load. With the
factor of up to 1.7 that the load puts on a figure, the bench would take about 950 to 1,050 s a corner on a
quiet machine, over the 720 s that the plan gives it. The whole-core counts and the step run take three
quarters of it.

======================================== ========= ========= =========
Figure                                   tt        sc        fh
======================================== ========= ========= =========
band (CI run on 19715ae at tt: 7)        7         14        0
lock_cycles, settling run                73        27        67
settling run length                      1,500 ns  1,000 ns  1,000 ns
in-lock run, reference and fb edges      10, 10    10, 10    10, 10
in-lock run, pump charge slope           599 uA    390 uA    256 uA
start frequency error, in-lock run       107 ppm   847 ppm   -370 ppm
step run, start error                    505 ps    659 ps    450 ps
model_error_pct, step run                10.9      24.3      8.6
power_mw, step run                       20.7      18.8      21.9
======================================== ========= ========= =========

The lock count at sc is the 1,000 ns run's, in which the settling run left 50 ps last at cycle 51 of 78.

.. list-table::
   :header-rows: 1

   * - Change
     - Before
     - After
   * - band search
     - binary search from the MSB, four or five counts
     - the pair of bands that brackets the target, guessed from code 8 with the design's band step of 1.15 %
       and moved by one code per miss, then the nearer of the two: three counts at tt and fh, four at sc.
       The same band as the binary search on any monotonic table (``tests/test_loop.py``), band 7 at tt
   * - first count
     - 300 ns start, so that the regulator warms up
     - a 10 us run of bandgap, bias and regulator alone into 174 Ohm at tt (the core's 8.6 mA of VREG
       current), 4 s, whose capacitor voltages start the first count. VREG in the first count read 1.494 V
       with it and 1.467 V without it
   * - search counts
     - 40 ns start and 64 cycles
     - 30 ns start and 32 cycles
   * - gain and preset counts
     - two gain counts (100 ns start, 64 cycles) and a settled count (150 ns start, 256 cycles)
     - two gain counts (60 ns start, 64 cycles) either side of the expected value, and the preset along their
       gain from the nearer one. The in-lock runs started 107, 847 and -370 ppm off frequency at tt, sc and fh,
       2.2, 23 and 7.4 mV of vctrl
   * - start decks
     - a 45 ns start deck with the reference held and a 45 ns idle deck for the start frequency
     - one 30 ns start deck for the first fb edge, and the start frequency from the in-lock run
   * - block fits
     - ldo, filter, pump, hold, divider and five oscillator sweeps of 240 ns (about 260 s)
     - filter, pump and one 160 ns sweep for C3 at the chosen band and preset (67 to 75 s). The step response
       never reads the regulator, bias, hold, divider or pushing entries, which keep their design values
   * - transistor loop
     - 1.1 us
     - ten in-lock cycles and 0.5 us from the 0.5 ns start, with the settling run on the behavioural oscillator

The settled count (150 ns start, 256 cycles at the estimated preset) was then restored, because the
in-lock runs had started 107, 847 and -370 ppm off frequency. With it the in-lock runs of
``signoff sim signoff/iglcgen.toml loop`` at all five corners side by side still started 67, 675, 1,210 and
-360 ppm off at tt, ss, sc and fh, so the offset comes from the in-lock run itself, whose loop corrects from its
first cycle, and not from the counts. Those runs took 2,338, 2,202, 2,448 and 2,313 s at tt, ss, sc and fh with
12 to 16 simulations on the machine, and the ff run passed its 45-minute allowance. The counts took 967 to
1,119 s of it and the step run 755 to 788 s. The in-lock
run at sc started with the fb edge 158 ps behind the reference edge, because its first fb edge was taken from an
idle deck. The bench now takes it from the loop's own deck again (``doc/failures/loop-start-cold-divider.rst``).

The behavioural oscillator settles the step differently from the tank. At tt the transistor step run falls
from 505 ps to -7 ps in 30 cycles without overshoot, and the settling run undershoots to -68 ps at cycle 35
before it comes back within 50 ps. At sc it undershoots to -148 ps, where the transistor loop reaches -35 ps at
0.5 us, still falling. The settling run therefore needs 1,500 ns. At tt it then holds 73 cycles, as the 1.1 us
transistor run of CI did.

Shorter counts on a reduced top
-------------------------------

The counts were then cut again, each change measured side by side with the deck before it. The band-search
counts run from 15 ns over 16 cycles and read 0.03 to 0.1 % high, which does not change the ranking of bands
1.15 % apart (47 to 69 s of wall time a deck against 51 to 88 s). The gain counts start at 40 ns (kvco 115.0 to
113.9 MHz/V at tt, 144 and 164 s to 103 and 89 s of wall time), and the settled count runs from 100 ns over
128 cycles, within 5 ppm of the 150 ns count in a 260 ns probe deck at sc (456 to 235 s of wall time). Every
count window ends at 0.97 of N reference periods in place of 0.8. The gain and settled counts run on the
oscillator with its loads, its supplies, the pump and the filter, with refrx, both shifters, the clkbufs and the
window comparator left out and the detector held by sources at its resting levels: 167.2 to 108.4 s of CPU for
the settled count at tt, 8 ppm lower at the same vctrl, and a preset 0.17 mV away. The first-edge deck runs
15 ns in place of 30 (the first fb edge comes at 9.5 to 10.1 ns at every corner).

The model now starts at the frequency error that the step run's own first two cycles show, fitted through two
short model runs 100 ppm apart, in place of the in-lock run's, whose loop already corrects
(``doc/failures/loop-model-start-frequency.rst``). That adds three Icarus runs of about 0.5 s.

======================== ============================ ============================ ============
Run of the loop bench    counts, settling, in-lock,   model_error_pct              CPU
                         step (s)
======================== ============================ ============================ ============
tt, before, load 9 to 10 801, 198, 181, 671           8.58                         1,852 s
tt, after, load 3 to 4   298, 167, 154, 478           3.77                         1,099 s
sc, after, load 3 to 4   337, 164, 162, 490           5.33                         1,154 s
ss, after, load 4 to 7   417, 173, 198, 499           3.11                         1,287 s
======================== ============================ ============================ ============

These are ``python3 benches/loop.py --corner CORNER``, schematic with tankbuf and div2 extracted, each pair on
the same cell netlists. The identical tt step run took 671 and 729 s at load 9 to 10 and 478 s at load 3.5, so
the before and after totals also differ by the load. On the same step data as the whole CI run on 9431581 the
new start frequency gives 4.70, 4.14, 8.69, 4.89 and 3.48 % at tt, ss, ff, sc and fh, and a start error of zero
(the settled count's frequency) 7.67, 12.67, 6.61, 7.08 and 12.52 %. The bench stays over its 720 s: the step
run alone takes about 480 s at light load, and the counts, settling and in-lock runs would have to fit in about
240 s. A warm start of each count from the last one's whole state was not tried, because .ic cannot carry the
tank inductor's current and presetting every node has failed the operating point at ff before.

Cuts on the five-corner CI
--------------------------

After the whole CI run on 2026b3f (77 minutes of wall time and 490 minutes of CPU for the two sign-off runs) each
bench was cut again. Each change below was measured outside signoff on one set of cell netlists, before and after
side by side or interleaved, with 3 to 11 other simulations on the machine, and kept only where the figures it
feeds agree. The runs before the start-up change at the end of this section ran without signoff's ngspice
settings, on both sides of every pair.

Kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Bench
     - CPU
     - Figures
   * - the oscillator's start (``start_settle_ns``) moved into a bench of its own, ``regulator_start``, run by
       the same script (``benches/regulator.py start``); the fault on the regulator's compensation reruns only
       the other part (``benches/regulator.py loop``) at five corners
     - regulator
     - 293 s at tt to 8 s and 284 s; the fault's rerun from 1,212 s of wall time to the loop part's 6 to 8 s a
       corner
     - identical
   * - every deck saves only the vectors that it reads or writes (``save``)
     - all command benches
     - no saving told apart from the load in most decks (regulator start 295 to 280 s, osc decks 2.8 %, the
       loop's 40 ns probe 72.7 to 70.1 s, pfdcp 22.1 against 21.9 s); peak memory falls by half or more (osc
       505 to 81 MB, regulator start 607 to 257 MB)
     - identical tables
   * - band-search counts on the reduced top of the gain counts
     - loop
     - 36.8 and 38.8 s to 23.4 and 21.2 s a count at tt
     - band 7 2.5419 to 2.5418 GHz, counts within 55 ppm at tt and sc, the same bands and presets
   * - settling and in-lock runs without the window comparator and the 80 MHz clkbuf (the step run keeps the
       whole loop)
     - loop
     - settling 140.6 to 91.5 and 99.6 s at tt, in-lock about 18 % (pairs in both orders)
     - lock_cycles 73 to 72 and final error -17.69 to -16.19 ps at tt, 70 and -30.29 to -30.23 ps at sc; in-lock
       10 fb edges for 10 reference edges, pump gain 349.8 to 403.3 uA at tt, 462.8 to 464.6 uA at sc;
       model_error_pct 4.317 to 4.271 % at tt and 5.073 to 5.085 % at sc
   * - band search on counts of 16 cycles from 15 ns without the idle pump; full counts (60 ns, 24 cycles, pump in)
       of the chosen band, and of its neighbour across the target unless the short counts put it clearly farther
     - spur
     - search 193 to 80 s at ss, the bench 709.7 to 452.6 s
     - identical: band 2, kvco 127.75 MHz/V, offset 9.13992 ps, spur_dbc -86.4266
   * - the supply bench's count without the idle pump and its bandgap, a diode taking the pump's bias current
     - supply
     - 22.0 to 10.8 s at tt side by side
     - count 2.51258 to 2.51251 GHz at tt, lock point 0.7 mV higher at tt and 0.3 mV at sc; jitter_pp_ps
       within the reading's own spread with the lock point (``doc/failures/supply-lock-point-spread.rst``)
   * - pump currents read on the loop's own pump in a 22 ns run of their own ahead of the trials, clocks low and
       the detector cut off through 1 TOhm; the second pump and its bias left out of every trial
     - pfdcp
     - 29.3 to 20.1 s a run (15 runs each way, interleaved)
     - static phase within 0.023 ps, reset delay within 0.02 ps, pump mismatch within 0.002 % except at tt and
       1.25 V (-0.989 to -1.004 %, where the old reading carried the loop pump's pulses through the shared
       bandgap, ``doc/failures/pfdcp-pump-test-crosstalk.rst``) and in the mismatch samples, which now read the
       loop pump's own mismatch
   * - runs outside signoff read the kit's start-up settings and ngspice's hspice mode, as signoff's runs do
       (``benches/spice.py``)
     - every command bench run outside signoff
     - none
     - outside signoff the regulator's start read 74.5 ns at tt against signoff's 43.8 ns, and the loop bench's
       reference path deck stopped with "timestep too small" at tt; with the settings the start deck reads
       43.8 ns

Tried and not kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Bench
     - Result
   * - settling run at a 100 or 200 ps step limit
     - loop
     - 75.7 and 79.3 s against 91.5 s, but lock_cycles 0 and 8 against 71 and an undershoot to -100 ps; with the
       whole top at 200 ps, 20 cycles. The cause was not traced
   * - second div2, 1.28 GHz clkbuf and its load left out of the supply bench's oscillator runs
     - supply
     - oscillator runs 435 to 306 s at tt and 485 to 334 s at sc, but at sc the 1 MHz tone read 36.2 and 37.0 kHz
       against 33.9 to 34.4 kHz, and 35.7 kHz with 20 fF in their place
   * - one oscillator run with a quadratic or exponential drift term in place of the negated run
     - supply
     - at ss the 1 MHz tone read 34 to 47 kHz against the pair's 28.5 kHz, and the pair's sum carries even-order
       products on the tones (10.4 kHz at 4.65 MHz at ss) that no drift term removes
   * - oscillator window from 100 ns, or shorter than the 1 MHz period
     - supply
     - 1 MHz at ss 20.0 against 28.5 kHz, at sc 38.9 against 34.7 kHz; a 0.8 us window read 77.6 kHz at sc
   * - the gain estimate from the short search count
     - spur
     - the short counts read 0.26 to 0.31 % high at ss and moved the spur to -86.546 dBc
   * - lock trials clocked from 25 ns in place of 60 ns
     - spur
     - trials 202 to 137 s, but offset 9.089 against 9.331 ps
   * - idle pump left out of the spur bench's gain counts
     - spur
     - 57 to 31 s a count, but -19 ppm at band 2 and 0.85 V at ss, which moves the lock point
   * - warm osc counts from 10 ns in a 20 ns run
     - osc
     - the warm deck 9 % shorter, but band_overlap at sc 55.2821 to 55.2967 MHz and kvco_min 85.9451 to 85.9616
       MHz/V
   * - KLU in the model bench's oscillator sweep
     - model
     - 57.0 against 56.0 s without it
   * - regulator start with a 40 ps step limit
     - regulator
     - no saving, the step is set by the truncation error
   * - ``.if`` around the pfdcp deck's second pump, with the kit's undefined metal-capacitor parameters set to 0
     - pfdcp
     - 24.4 against 30.4 s, but the unused models' random terms then draw first, so every mismatch sample moves
       (seed 1 at tt and 0.45 V: -6.82 against -9.63 ps)
   * - the loop's pump driven through 1 Ohm against the detector for the current test
     - pfdcp
     - pump mismatch 0.202 against 0.264 % at tt and 0.45 V, because the drive shapes the pair reading
   * - the pfdcp skew changed with ``alter`` of the fb source, or in one transient with stop and resume
     - pfdcp
     - later trials took 16.6 against 12.4 s; the resumed transient read 0.1 ps of static phase off
   * - the pump test at a 40 or 50 ps step limit, or its up pulse at 10 ns in a 12 ns run
     - pfdcp
     - pump mismatch at tt and 1.25 V -0.908 and -1.027 % against -1.004 %; the up current 0.16 uA lower

The loop bench after these changes took 1,031 s at tt (load 6.5 to 8) and 1,451 s at sc (load 4 to 8), about
880 s at tt on a quiet machine by the deck pairs, of which the 0.5 us step run is about 420 s. The supply bench
took 535 s at tt and sc in its final runs, 10 to 25 % under the runs before on the same cells, and the spur bench
453 s at ss. The spur bench then came to run its ripple deck at vctrl 0.45 V and 1.25 V as well as at the lock
point, with two more counts at each end for the band's gain there, and took 782 s of CPU at ss alone on a quiet
machine, in 5.3 minutes of wall time on three threads (``signoff sim signoff/iglcgen.toml spur --corner ss``). Not tried: a single transient that steps the band code for the loop's search, a shorter settled
count (dropping it moves the preset about 207 ppm), a coarser step in the in-lock run, and the detector paths
decks' vectors in the supply bench (75 to 95 s of it).

Whole CI run
------------

The whole ``bash .ci/run`` in a fresh clone with an empty HOME on commit eff5695 took 75 minutes on 8 cores. Its
two sign-off runs took 74 minutes of wall time and 488 minutes of CPU, as ``.ci/run`` prints it: every process
that the two runs waited for, the faults' reruns, the flow and the div2 configuration included. The spec check
took 59 minutes and the faults 15. The command benches printed their own ngspice CPU (``cpu_s``) in that run, with
eight to eleven simulations on the 8 cores:

=========== ========= ========= ========= ========= ========= ===========
Bench       tt        ss        ff        sc        fh        Five corners
=========== ========= ========= ========= ========= ========= ===========
osc         408 s     379 s     462 s     408 s     387 s     34 min
spur                  854 s                                   14 min
supply      858 s     827 s     912 s     867 s     858 s     72 min
model       651 s     319 s     377 s     320 s     341 s     33 min
loop        1,704 s   1,602 s   1,919 s   1,707 s   1,664 s   143 min
regulator   323 s     271 s     398 s     322 s     260 s     26 min
=========== ========= ========= ========= ========= ========= ===========

These six take 323 minutes. The pfdcp, window, div2 and bandgap_start benches, the logic, reset and flow
benches and the three faults make up most of the other 165 minutes; the deck benches print no CPU of their own.
The loop bench started 26 minutes into the spec check, after the osc, pfdcp, spur, supply and model benches that
come before it in row order, and the last loop bench ended 37 minutes after it started. The spur bench, run under
the same load, took 854 s against 629 s alone, so the CI figures are about 1.35 to 1.6 times the figures of a
quiet machine given above.

Whole CI run on 19ce931
-----------------------

The whole ``bash .ci/run`` in a fresh clone with an empty HOME on commit 19ce931 ran alone on the 8 cores and took
32 minutes. Its two sign-off runs took 30 minutes of wall time and 218 minutes of CPU, faults and flow included,
and the spec check 1,602 s. The command benches printed their own ngspice CPU:

=============== ========= ========= ========= ========= ========= ===========
Bench           tt        ss        ff        sc        fh        Five corners
=============== ========= ========= ========= ========= ========= ===========
osc             190 s     178 s     210 s     198 s     184 s     16 min
spur                      826 s                                   14 min
supply          319 s     306 s     346 s     327 s     318 s     27 min
model           247 s     125 s     144 s     127 s     119 s     13 min
loop            540 s     511 s     637 s     547 s     521 s     46 min
regulator_start 129 s     116 s     179 s     133 s     111 s     11 min
=============== ========= ========= ========= ========= ========= ===========

The pfdcp bench ran 315 times, three control voltages with 20 mismatch samples each at every corner, for about
53 minutes summed over its runs' wall time (10 s a run on average), against 75 runs before the static phase row
sampled every corner. The loop bench took 129 to 175 s in its counts, 63 to 79 s in the settling run, 70 to 110 s
in the in-lock run and 245 to 272 s in the step run, within the plan's 12 minutes at every corner. It started
15 minutes into the spec check, once the osc and pfdcp benches had ended and the spur, supply and model benches
had started, and ended 12 minutes later. The faults took 229 s. The run on ef52a8b, with five whole-loop runs on
the machine beside it, had taken 62 minutes and 401 minutes of CPU, its loop bench 1,272 to 1,620 s a corner. On
a quiet machine the whole run is within the plan's 40 minutes on 8 cores, but its 218 minutes of CPU are over the
180, and on 2 cores they alone would take 109 of CI's 120 minutes.
