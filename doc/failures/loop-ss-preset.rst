Preset misses the lock value at the slow corner
===============================================

The loop bench at ss chose band 3, whose count at vctrl 0.85 V read 2.607 GHz against a target of 2.618 GHz, and
preset vctrl to 0.94 V. In the loop the band locked near 1.09 V instead, so the run started with a frequency
error, swung to 620 ps of phase error and was still 67 ps off after 2.5 us (lock_cycles 0).

The count deck differed from the loop in five ways, and together they account for the whole gap. Each was
measured at ss, band 3 and vctrl 1.087 V, once the frequency had settled (after 700 ns). The secant gain of the
band from 0.80 to 1.09 V is 121 MHz/V, so 1 MHz is 8 mV of vctrl. These runs used the oscillator cell as it was
before its varactor gate bias was made stiffer.

.. list-table::
   :header-rows: 1

   * - Count deck against the loop
     - Frequency read high by
     - vctrl
   * - Count from 60 ns, before the oscillator settled
     - 8.5 MHz
     - 70 mV
   * - Ideal 50 uA in place of the bias block, which gives more current at ss and so a larger swing
     - 9.0 MHz
     - 75 mV
   * - VREG from a 1.425 V source, against the regulator's 1.495 V
     - 4.5 MHz
     - 37 mV
   * - Time step of at most 4 ps, against the loop run's 7.8 ps
     - 3.4 MHz
     - 28 mV
   * - Ideal source at vctrl, without the tank's second harmonic on the varactor wells
     - -5.7 MHz
     - -47 mV

With the whole core counted (filter held by the pump's hold path or preset with the pump idle, bias block and
regulator driving the oscillator) at the loop run's time step, band 3 reads 2.6170 GHz at vctrl 1.087 V
against a target of 2.6176 GHz, which puts lock at 1.092 V, where the loop settled.

Two effects of other blocks make a short count unreliable. The regulator's output sags from 1.495 V to 1.374 V
when the oscillator starts and takes about 0.7 us to come back within 0.1 %, and through the oscillator's
pushing the frequency follows it (2.638 GHz at 20 ns, 2.617 GHz from 700 ns on). The time step matters because
trapezoidal integration runs an LC tank slow by about (2 pi f h)^2 / 12, 0.13 % at 7.8 ps. A count therefore
uses the loop run's time step, so that both see the same tank.

The loop bench now counts the whole core at the loop run's time step. Every count starts the bandgap, bias and
regulator from the nodes that the count before it left, as they stay powered through the sequencer's search.
The first count runs 300 ns and warms the regulator up, the two counts for the gain wait 100 ns for the
oscillator's start to die down, and the settled count for the preset waits 150 ns and then spans 256 tank
cycles. The loop run starts from the settled count's regulator and bias nodes with the filter preset
(``loop-start-lift.rst``, ``loop-oscillator-drift.rst``).

Two effects outside the loop bench remain. The regulator takes about 0.7 us to recover from the oscillator's
start, and the oscillator's frequency depends on its bias current strongly enough that the bias block's
current at ss moved it by 9 MHz (0.34 %) from an ideal 50 uA.

With these changes the ss loop bench now chooses band 2 and presets vctrl to 0.795 V, and the loop settles at
0.798 V. The 1.1 us run holds 76 cycles in the window, and the 2.5 us run 191 cycles. The phase error then
creeps to +25 ps, the static error with which the pump makes up the DC current that vctrl loses at 125 C
(about 0.5 uA in an idle run, where vcp sits 4 mV below the zero node).
