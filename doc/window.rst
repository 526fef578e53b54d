Window comparator
=================

The window cell watches vctrl with two continuous-time comparators. ``low`` is asserted while vctrl is below
0.50 V and ``high`` while it is above 1.20 V, so drift tracking can step the bank by one code before the
varactors run out of range, and the same outputs gate lock where tracking wants a step it cannot take. Both thresholds are taps of one res_high_po
ladder from VREG, at one third and four fifths of it. VREG is the bandgap scaled by the regulator, so the
taps hold their voltage as well as the regulator does, and the tank's common mode, which sets where the
varactors' gain bends, moves with VREG too.

Each threshold is a pair of taps 15 mV apart, 7.5 mV either side of the nominal value. A pair of switches,
driven by the comparator's own output, hands the reference input the tap that holds the present state, so
the hysteresis is a resistor ratio and needs no tuning. The 0.50 V comparator has an lvt PMOS input pair,
because 0.5 V is below the common-mode range of an NMOS pair, and the 1.20 V comparator an NMOS pair with an
lvt PMOS mirror, which stays saturated down to a 1.71 V supply. Each is followed by a common-source stage, an
inverter and a NOR gate with the enable, so both outputs are full-swing VDD logic and low when the block is
disabled.

vctrl reaches the two input gates through 100 kOhm and 54 fF, so no DC current leaves the filter, the tank's
second harmonic on vctrl (0.12 V peak-to-peak at 5.12 GHz) is cut to under a millivolt at the pairs, and the
pairs' switching edges are kept off vctrl. The bias is about 1 uA a branch, from a res_high_po between a PMOS
and an NMOS diode, and the ladder draws 5 uA from VREG.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.8 V
   * - vss
     - supply
     - ground
   * - vreg
     - input
     - the regulated 1.5 V rail, the ladder's reference
   * - vctrl
     - input
     - the varactors' control node, gate load only
   * - en
     - input
     - VDD logic from bias_en; low powers the block down and holds both outputs low
   * - low
     - output
     - high while vctrl is below 0.50 V
   * - high
     - output
     - high while vctrl is above 1.20 V

In the top level, ``xwindow`` sits on vctrl with its enable on bias_en, and its outputs leave iglcgen as
``vctrl_low`` and ``vctrl_high``. The outputs mean nothing until VREG has settled, because the taps are
fractions of it, so they are read only once the regulator is up.

Results
-------

The figures below come from the schematic, by ``signoff sim signoff/iglcgen.toml window --corner CORNER``
(``benches/window.py``, run folders ``build/run/window_sim_CORNER``). vctrl is swept from 0.30 to 1.40 V and
back over 200 us through the loop filter, driven through 10 kOhm, with 1 pF standing in for the varactors.
VREG comes from the bandgap, bias and regulator on transistors, loaded with the 9.7 mA of the VREG blocks.
A rising point is where an output switches while vctrl rises. The delays are taken from steps of vctrl
between the control window's ends (0.40 and 1.30 V) and 100 mV past the far threshold, from vctrl crossing
the switching point to the output crossing VDD/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - low_rise_v
     - 0.5086
     - 0.5095
     - 0.5023
   * - low_fall_v
     - 0.4906
     - 0.4915
     - 0.4848
   * - high_rise_v
     - 1.2062
     - 1.2080
     - 1.1916
   * - high_fall_v
     - 1.1874
     - 1.1887
     - 1.1736
   * - hysteresis_min_mv
     - 18.0
     - 18.0
     - 17.4
   * - threshold_error_max_mv
     - 12.6
     - 11.3
     - 26.4
   * - delay_max_ns
     - 36.0
     - 41.1
     - 26.7
   * - current_ua
     - 11.1
     - 9.6
     - 13.6
   * - disabled_ua
     - 0.00024
     - 0.0024
     - 0.00023
   * - input_ff_2mhz
     - 63.7
     - 72.4
     - 55.7
   * - input_ff_64mhz
     - 9.2
     - 7.0
     - 13.2
   * - vreg_v
     - 1.495
     - 1.497
     - 1.478

The rows window_threshold (at most 40 mV) and window_hysteresis (at least 10 mV) hold these figures at every
corner. The measured hysteresis is a little more than the 15 mV between the taps. The largest threshold error
is at ff, where the regulator delivers 1.478 V and every tap sits 1.5 % low with it. Note that the taps follow
VREG exactly, so a bench that ran VREG from a source at the corner's rail (1.425 V at ss) would see thresholds
5 % low. The input capacitance joins C3. It is 56 to 72 fF near the loop's crossover, against C3's 1 pF, and
the input filter hides all but 7 to 13 fF of it at 64 MHz, near the third pole.

Under the tank's second harmonic
--------------------------------

``benches/window.py --corner tt --ripple`` adds 0.12 V peak-to-peak at 5.12 GHz to a 27 mV/us ramp through
each threshold, with VREG from a source at 1.5 V and a step of at most 9.8 ps. A second cell on the same ramps
without the harmonic is the reference. In the run at tt (build/run/window_ripple_tt, schematic) each comparator
switched once each way, at 0.5118 and 0.4904 V and at 1.2126 and 1.1894 V, the same points as the reference
cell within 1 uV. The ripple left at the input pairs was 0.47 mV peak-to-peak. This run takes minutes of CPU
for its 10 ps step, so it stays out of signoff.

Mismatch
--------

``benches/window.py --corner tt --mismatch 10`` sweeps ten samples with the kit's mismatch on, seeds 1 to 10.
In the run at tt (build/run/window_mismatch_tt, schematic) the largest threshold error was 76.3 mV and the
smallest hysteresis 16.5 mV. Almost all of the error is VREG, which the bandgap's mismatch spread from 1.409
to 1.561 V, and the taps follow it. Scaled back to a VREG of 1.5 V, the low comparator's own offset spread by
about 8 mV and the high comparator's by about 5 mV (one sigma). The signoff rows hold the corners without
mismatch, and ``doc/failures/window-threshold-mismatch.rst`` keeps the miss.
