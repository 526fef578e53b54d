Regulator characterisation
==========================

The regulator makes the 1.5 V rail (VREG) for the oscillator, its buffers, refrx and the dividers. A PMOS pass
device from VDD is driven by a folded-cascode error amplifier that compares the bandgap's 0.75 V with half of
VREG, and 1 nF of MIM holds VREG. Its load runs from 0 to 12 mA. The figures below are taken at the three CI
corners of the locked limits, each with its own process, supply, temperature and passives: tt at 1.8 V and
27 C, ss at 1.71 V and 125 C with high passives, ff at 1.89 V and -40 C with low passives. Bandgap, bias and ldo
are simulated from their schematics, so every figure is a schematic figure of the regulator.

Measurements
------------

``make regulator-characterisation`` runs ``benches/regulator_char.py``, which builds the regulator bench's decks
(``benches/regulator.py``) at each corner and measures them with the bench's own functions. Each corner runs in
``build/run/regchar_<corner>`` on one ngspice thread with the corner header from ``build/corner``. The figures go
to ``doc/data/regulator.csv`` with the deck that made each of them, and the rejection curves go to
``doc/plots/regulator_rejection.png``. Except in the start run, VREG carries the oscillator's bias diode in place
of the oscillator, so "0 mA" means no load current beyond that diode.

.. list-table::
   :header-rows: 1

   * - Deck
     - Condition
     - Figures
   * - ``supply.sp``
     - operating points at the corner's VDD, then VDD swept from 1.89 V down to 1.2 V in 5 mV steps at 12 mA
     - VREG, load and line regulation, dropout, quiescent current
   * - ``load_0ma/rejection.sp``, ``load_12ma/rejection.sp``
     - the bench's rejection deck, VDD 15 mV below the corner's supply (the trough of 30 mV of ripple), AC on VDD
       from 100 kHz to 100 MHz and .noise at VREG from 10 kHz to 100 MHz
     - rejection, output noise, pass device's drain-source voltage
   * - ``margin.sp``
     - the bench's double injection at the pass gate, 0, 2, 6 and 12 mA, 1 kHz to 1 GHz
     - phase margin and crossover of the regulator's own loop
   * - ``start.sp``
     - the bench's start of the oscillator at band code 8 and vctrl 0.85 V, 800 ns
     - settling of VREG within 1 %, droop

Load regulation is VREG at 12 mA less VREG at 0 mA. Line regulation is the change of VREG per volt of VDD
between 1.71 and 1.89 V at 12 mA, read from the sweep. Dropout is the lowest VDD from which VREG stays within
1 % of its value at the corner's supply, at 12 mA, and the headroom is VDD less VREG at that point. The enable
stays at the corner's supply during the sweep, which is safe because it drives gates only. The quiescent current
is what the ldo draws from VDD less what it delivers at VREG, so the bandgap and bias are not included.

Output noise is read at 100 kHz and 1 MHz, and integrated from 10 kHz to 40 MHz, a bandwidth of 40 MHz, with
each interval of the 20 points a decade taken as a power law. The start settling time runs from the start of
the oscillator until VREG stays within 1 % of its mean over the last 150 ns. In the start run tankbuf and the
first div2 are their extracted netlists (capacitance only), and every other block is its schematic.

Figures
-------

The figures are from one run of ``make regulator-characterisation JOBS=2`` at tt, ss and ff (schematic), which
took 546 s of ngspice CPU time for the three corners.

================================================== ========= ======= ======= =======
Figure                                             Unit      tt      ss      ff
================================================== ========= ======= ======= =======
VREG at 0 mA                                       V         1.499   1.505   1.480
VREG at 12 mA                                      V         1.495   1.496   1.478
Load regulation, 0 to 12 mA                        mV        -4.1    -8.7    -2.7
Line regulation, 1.71 to 1.89 V at 12 mA           mV/V      15.1    -17.4   10.2
Dropout, lowest VDD at 12 mA                       V         1.494   1.498   1.476
Headroom at dropout                                mV        13.7    16.2    13.2
Quiescent current at 0 mA                          uA        1036    1016    1103
Quiescent current at 12 mA                         uA        1037    1017    1104
Least rejection, 1 to 20 MHz at 0 mA               dB        33.5    33.3    33.6
Rejection at 1 MHz, 0 mA                           dB        39.0    36.4    42.3
Rejection at 2 MHz, 0 mA                           dB        34.7    33.9    38.1
Rejection at 5 MHz, 0 mA                           dB        33.6    33.4    33.6
Rejection at 10 MHz, 0 mA                          dB        33.9    33.7    33.9
Rejection at 20 MHz, 0 mA                          dB        34.4    34.3    34.3
Least rejection, 1 to 20 MHz at 12 mA              dB        19.3    16.5    21.2
Rejection at 1 MHz, 12 mA                          dB        40.5    35.7    39.7
Rejection at 2 MHz, 12 mA                          dB        51.4    33.1    47.4
Rejection at 5 MHz, 12 mA                          dB        32.5    26.9    34.4
Rejection at 10 MHz, 12 mA                         dB        25.8    21.4    27.7
Rejection at 20 MHz, 12 mA                         dB        19.3    16.5    21.2
Output noise at 100 kHz, 0 mA                      nV/rtHz   482     569     442
Output noise at 1 MHz, 0 mA                        nV/rtHz   142     139     131
Output noise, 10 kHz to 40 MHz at 0 mA             uV rms    317     360     300
Output noise at 100 kHz, 12 mA                     nV/rtHz   479     565     440
Output noise at 1 MHz, 12 mA                       nV/rtHz   104     108     102
Output noise, 10 kHz to 40 MHz at 12 mA            uV rms    308     353     291
Pass device's drain-source voltage, trough, 12 mA  mV        290     199     398
Phase margin at 0 mA                               deg       53.6    59.0    50.8
Phase margin at 2 mA                               deg       65.8    66.2    65.3
Phase margin at 6 mA                               deg       57.6    57.0    58.6
Phase margin at 12 mA                              deg       49.5    49.6    50.8
Crossover at 0 mA                                  MHz       1.73    1.43    2.14
Crossover at 12 mA                                 MHz       19.0    16.0    22.7
VREG within 1 % after the oscillator starts        ns        114     129     86
VREG droop at the oscillator's start               mV        35.7    33.1    34.7
================================================== ========= ======= ======= =======

The least phase margin is 49.5, 49.6 and 50.8 degrees at tt, ss and ff. Most of the integrated noise lies at low
frequency. At 12 mA the band below 1 MHz holds 85, 89 and 83 % of the noise power at tt, ss and ff, and the band
below 100 kHz holds 45, 50 and 41 %.

.. image:: plots/regulator_rejection.png
   :alt: rejection against ripple frequency at 0 and 12 mA, tt, ss and ff

The plot shows the rejection at 0 mA (dotted) and 12 mA (solid). The shaded band is 1 to 20 MHz, and the dashed
lines are the 20 dB asked at every corner and the 30 dB asked at tt. The rejection at 0 mA stays near 34 dB
across the band. At 12 mA the pass device's transconductance is larger, so the pass gate's small error in
tracking VDD lets more ripple through above 5 MHz, with the least rejection near 20 to 30 MHz.

Rows not met
------------

Both rejection rows are missed. At 12 mA in the ripple trough the least rejection from 1 to 20 MHz is 19.3 dB
at tt, against 30 dB for regulator_rejection_tt and 20 dB for regulator_rejection, and 16.5 dB at ss against
20 dB. Only ff meets regulator_rejection, with 21.2 dB. Every shortfall lies above 5 MHz. The cause is the
feedforward through C6 sharing the output cascode's source with C3, so that above 10 MHz half of the
cancellation reaches VREG, as described in "Regulator rejection falls short above 5 MHz"
(``doc/failures/ldo-rejection-high-frequency.rst``). The rows stay in ``signoff/pending``.

The output noise at 100 kHz at ss (565 nV/rtHz at 12 mA) is above the plan's 500 nV/rtHz. No row holds this
figure, and it is listed in ``signoff/pending`` with its cause in "Regulator output noise rose above the allowed
500 nV/rtHz" (``doc/failures/ldo-amplifier-noise.rst``).

The phase margin and start rows are met at every corner.

What was not run
----------------

The crossings of the corners (``doc/crossings.rst``) are not part of this characterisation. The block deck of
the ldo covers them at 10 mA. The regulator is not drawn, so there is no figure from an extracted layout.
Mismatch, the load steps of the regulator bench and rejection at supplies other than the trough were not run.
The start is taken with one band code and one vctrl.
