Low bands tune less than 1.5 % on one side of 0.85 V
====================================================

The plan asks every band to tune at least 1.5 % on either side of its frequency at 0.85 V, within the control window and at every corner.
The first oscillator bench runs (signoff sim osc, schematic) meet this in the upper bands only:

====== ============================================== ==============================================
Corner Least tuning below 0.85 V                      Least tuning above 0.85 V
====== ============================================== ==============================================
tt     1.499 % (code 15)                              1.68 % (code 15)
ss     1.70 % (code 15)                               1.365 % (code 15), under 1.5 % from code 11
ff     1.314 % (code 15), under 1.5 % from code 8     1.83 % (code 15)
====== ============================================== ==============================================

Two effects add up.
The higher codes add bank capacitance, so the varactors' share of the tank, and with it the tuning, falls by about a fifth from code 0 to code 15.
The varactor gates sit at vbias (1.00 V at ff, 1.05 V at tt, 1.11 V at ss) and the wells at vctrl, so the steep part of the capacitance curve moves with the corner and 0.85 V is no longer central: ss tunes more below 0.85 V and ff more above.

This is not fixed yet.
Varactors about 15 % larger would raise the control-node capacitance from about 1.0 pF past the 1.1 pF that the filter's phase margin allows, so the fix has to centre the curve (vbias that follows the varactor threshold) or move tuning from the bank to the varactors together with the filter.
The binding rows are not affected: adjacent codes still overlap by at least 47 MHz at every corner.
