Supply jitter at sc
===================

The supply_jitter row allows 4 ps at every corner. At sc the supply testbench read 4.31 ps
(``python3 benches/supply.py --corner sc``, schematic with tankbuf and div2 extracted), 4.00 ps of it pushing at
the 1 MHz tone with the low loop gain. The oscillator's frequency moved by 34.8 kHz there, which the testbench
refers to the 0.263 mV of VREG ripple as -132 MHz/V, against -116 to -127 MHz/V at the other tones. The other
corners read 2.30 ps at tt, 3.38 ps at ss and 2.48 ps at ff in the same form.

Where the 1 MHz deviation comes from
------------------------------------

The oscillator deck of the testbench carries two paths from VDD at once: VREG with the ripple that the regulator
passed, and the bias block on the rippled VDD, whose current the oscillator mirrors into its tail. The sc pair
of the whole CI run on eff5695 (same cells) was run again with VREG from a flat source at its mean, 1.479038 V,
under the tones and under their negatives (build/run/push_analysis, schematic with tankbuf and div2
extracted). The VREG share is the difference of the two pairs' phasors.

======  ===========  ==================  ==================
tone    whole        bias on VDD alone   VREG, by difference
======  ===========  ==================  ==================
1 MHz   34.7 kHz     10.8 kHz            29.4 kHz
2 MHz   25.4 kHz     10.4 kHz            29.4 kHz
3 MHz   30.6 kHz     5.6 kHz
20 MHz  187.6 kHz    1.6 kHz
======  ===========  ==================  ==================

The VREG share is 112 MHz/V at 1 MHz, close to opposite in phase to VREG, as the tail's headroom gives
(``vco-pushing.rst``). The bias share lags VDD by 102 degrees and falls with frequency above 2 MHz. It is the
bias block's VDD sensitivity reaching the tail gate tgate through R1 and the gates' 80 pF, a first-order filter
with its corner at 28 kHz, so it passes about 1/36 of the current's ripple at 1 MHz. At 1 MHz it adds to the
VREG share at 70 degrees and raises the deviation from 29.4 to 34.7 kHz. At 2 MHz it partly cancels it.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - supply_jitter at sc
     - Result
   * - 1: detector paths retimed (div8's counter and f4 faster, f5's clock later, refrx loads trimmed,
       ``paths-retiming-slip-sc.rst``)
     - 4.31 ps
     - the paths differ by 23.5 ps/V of VREG at sc and add 0.013 ps, the fb edge no longer slips a 1.28 GHz
       cycle at VREG 1.375 V, and the pushing term of 4.00 ps is left
   * - 2: R1 from 75 to 300 um of res_high_po 0.35 um wide (about 300 kOhm at tt), which moves the tail gate's
       corner from 28 to about 7 kHz
     - 3.80 ps
     - met, kept

The second attempt is the design. M23 still shorts R1 while hold is asserted, so the band search and every
testbench that holds it high see the oscillator as before. The figures of the second attempt are from
``python3 benches/supply.py --corner sc --workdir build/run/push_sc_2`` (schematic with tankbuf and div2
extracted):

================================  ==========  ==========
figure at sc                      R1 75 um    R1 300 um
================================  ==========  ==========
supply_jitter                     4.30 ps     3.80 ps
pushing term, at 1 MHz            3.98 ps     3.47 ps
deviation at 1 MHz                34.7 kHz    30.2 kHz
pushing from VREG at 1 MHz        -132 MHz/V  -115 MHz/V
pushing term at 2 MHz             1.68 ps     2.20 ps
drift at 1 MHz                    12.2 kHz    6.2 kHz
pump term                         0.281 ps    0.288 ps
================================  ==========  ==========

The first column is the sc supply testbench of the whole CI run on eff5695. The pair with VREG flat, run again on
the second attempt's cells (build/run/push_analysis), puts the bias share at 5.3 kHz at 1 MHz, 2.7 kHz at 2 MHz
and 1.9 kHz at 3 MHz. At 2 and 3 MHz that is the quarter that the filter gives, but at 1 MHz only half, so about
3 kHz there reaches the tank by another path, which was not traced. At 2 MHz the term rises, because the
bias share no longer cancels part of the VREG share there, but 1 MHz stays the worst tone. The rest of the
pushing term comes from the tail source's headroom, and the row keeps 0.20 ps of margin at sc.

The change was checked with the oscillator and regulator testbenches (schematic, tankbuf and div2 extracted),
against the whole CI run on eff5695:

==================================  ==================  ==================
figure                              sc                  tt
==================================  ==================  ==================
cover_low_ghz                       2.4549, 2.4546      2.3142, 2.3141
cover_high_ghz                      2.9739, 2.9732      2.8109, 2.8102
overlap_min_mhz                     55.04, 55.28        51.54, 51.59
amplitude_min_v                     1.190, 1.190        1.061, 1.061
regulator rejection_min_db          18.90, 18.89        19.30, 19.30
regulator pm_min_deg                51.7, 51.6          49.5, 49.5
regulator start_settle_ns           146.8, 147.0        43.8, 74.5
==================================  ==================  ==================

The runs were ``python3 benches/osc.py --corner CORNER --workdir build/run/push_osc_CORNER`` and
``python3 benches/regulator.py --corner CORNER --workdir build/run/push_reg_CORNER``. The regulator's start at tt
reads 74.5 ns outside signoff on the unchanged cells as well.

The supply testbench at every corner, against the whole CI run on eff5695 (``python3 benches/supply.py --corner
CORNER --workdir build/run/push_CORNER_2``, schematic with tankbuf and div2 extracted):

======  ==============  ==============  ===================  =====================
corner  supply_jitter   pushing term    worst pushing tone   deviation at 1 MHz
======  ==============  ==============  ===================  =====================
tt      2.29, 1.00 ps   2.16, 0.86 ps   1 MHz                19.2, 7.7 kHz
ss      3.39, 2.31 ps   3.13, 2.04 ps   1 MHz, now 7.5 MHz   28.5, 12.5 kHz
ff      2.75, 1.60 ps   2.67, 1.50 ps   1 MHz                23.3, 13.1 kHz
sc      4.30, 3.80 ps   3.98, 3.47 ps   1 MHz                34.7, 30.2 kHz
fh      1.20, 1.22 ps   1.03, 1.06 ps   1 MHz                9.4, 9.6 kHz
======  ==============  ==============  ===================  =====================

At fh the bias share had partly cancelled the VREG share, so the figure rises by 0.02 ps. The row's 2 ps stretch
is now met at tt, ff and fh.

The lower corner also filters the bias block's noise. ``python3 benches/pll.py model --corner tt --workdir
build/run/push_model_tt`` (noise budget, schematic device noise) gives 0.67 ps rms at the lowest gain against
1.01 ps, with the bias share at 0.25 ps against 0.79 ps, and the least phase margin is 70.8 degrees as before.
The tail mirror's own low-frequency noise, which the budget leaves out, was not run again.

The runs above were made outside signoff without its ngspice start-up settings. With them (hspice mode), the supply
bench's own count without the idle pump and R1 at 300 um, ``python3 benches/supply.py --corner sc`` reads 3.83 ps
(pushing 3.52 ps, 30.6 kHz at 1 MHz, -116 MHz/V of VREG) and ``--corner tt`` 2.28 ps. The 1 MHz reading moves
with the lock point by a few tenths of a ps (``doc/failures/supply-lock-point-spread.rst``).
