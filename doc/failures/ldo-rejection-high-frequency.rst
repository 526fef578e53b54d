Regulator rejection falls short above 5 MHz
===========================================

The mended regulator meets its loop margin and start rows but not its rejection rows.
At 12 mA in the ripple trough the regulator bench (benches/regulator.py, schematic, runs build/run/regulator_tt_final, _ss_final and _ff_final) reads the rejection in dB given below.
The rows ask 30 dB at tt and 20 dB at every corner from 1 to 20 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 MHz
     - 2 MHz
     - 5 MHz
     - 10 MHz
     - 20 MHz
     - Least
   * - tt
     - 40.5
     - 51.4
     - 32.5
     - 25.8
     - 19.3
     - 19.3
   * - ss
     - 35.7
     - 33.1
     - 26.9
     - 21.4
     - 16.5
     - 16.5
   * - ff
     - 39.7
     - 47.4
     - 34.4
     - 27.7
     - 21.2
     - 21.2

Two terms set the high end, found by holding VREG at AC ground (1 F) and by driving VREG with a test current (decks in build/run/regulator_dev, tt and ss).

The first is the pass gate's tracking of VDD.
About 3 % of the gate's capacitance goes to nodes that do not follow VDD, so with VREG held the gate moves 97 % of the ripple and the pass device's 190 mS at 12 mA turns the rest into about 6 mS, four times its output conductance.
C6 (7 MIM units of 10 x 10 um from fa to vss) feeds a current through the mirror into the gate that cancels it below 5 MHz, but it reaches the gate through the cascode source nb, where C3 also lands, and above 10 MHz half of it leaves through C3 into VREG.
At 20 MHz the gate error is 4 % at tt and 7 % at ss.

The second is the loop's own admittance above its crossover.
The current buffer M16 has its pole (1/gm16 against C3) between 20 and 30 MHz, so above 10 MHz the C3 path lags, turns inductive and cancels the output capacitor's 63 mS at 10 MHz.

Tried and dropped: C4 returned to vss instead of vdd (least rejection 21.3 dB at tt and 18.1 dB at ss, but only 26.8 dB at 1 MHz, where pushing costs the most jitter, so C4 stays on vdd), twice the current in the output branch (M16 at 1 mA; the slow corner's amplifier saturated and the noise rose to 598 nV/rtHz), a gate capacitor to vdd with a larger C3 (margin fell to 39 degrees at 12 mA), 1.5 nF on VREG (tt 21.9 dB, ss 19.4 dB, at 0.75 mm2 of MIM).
A regulated cascode for M16 would lower its source impedance, but its boost loop closes against C3 near 50 MHz with no margin unless it is compensated.
The likely fix is a separate low-impedance node for C3, so that the feedforward and the outer path reach the gate without passing C3, or a cancellation path on the PMOS side of the fold.
