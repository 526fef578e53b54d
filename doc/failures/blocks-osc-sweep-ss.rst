Oscillator sweep missed the band voltage at ss
==============================================

The model bench's oscillator sweep at ss ran vctrl from 0.63 to 0.80 V instead of through 0.85 V, and the fit
stopped. The filter's input was driven through a 10 kOhm res_high_po, sized from the typical sheet resistance,
and the filter preset assumed that value. At the high resistor corner the drive read about 11.9 kOhm, so the
preset charge current was too low and vcp settled 0.1 V under its preset in the first nanoseconds. The
oscillator's own start added a frequency drift of up to 9 MHz that decayed with about 25 ns.

The drive resistor is now drawn like the filter's R, whose value the bench has just fitted at the same corner,
so the preset matches at every corner. The sweep is read from 80 ns on, when the start-up drift is under
0.4 MHz at ss, and the run is 240 ns long.
