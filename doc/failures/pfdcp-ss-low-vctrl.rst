Static phase at the slow corner and low vctrl
=============================================

The specification's static phase row holds under mismatch at every corner. At ss (slow transistors, 1.71 V,
125 C, high passives, 81.8 MHz) and vctrl 0.45 V, the pfdcp bench's 20 fixed-seed mismatch samples give a mean of
-18.4 ps, a sigma of 4.5 ps and a worst sample of -26.6 ps, so mean less three sigma is -32.1 ps, beyond the
30 ps. Every other corner and control voltage stays within 30 ps under mismatch, the nearest being -19.7 ps at tt
and 0.45 V. These are the whole CI run on 19ce931 (schematic).

Most of the error is systematic. Without mismatch the same point reads -17.8 ps, while the pump's steady
currents there differ by only 0.36 %, so the error is dynamic: the down side of detector and pump moves less
charge than the up side for pulses of equal width. The reset delay is 179 to 190 ps at ss, against 107 to 145 ps
at tt, ff and fh, so the edges make up a large share of each pulse. At sc the reset delay is the same (186 ps at
0.45 V) and the point reads -3.7 ps, so the heat at ss, not the delay alone, sets the edge asymmetry. When the
point was first measured, on the pump before its switch wells moved to the quiet level and its replica amplifier
took the bandgap current, the dn pulse at the detector's output was 235 ps wide against 184 ps for up at the
charge zero. The pulse widths have not been measured on the present pump.

This is not fixed, and no change has been tried. The row stands on the pending list with its figure. Equal edge
charge on the up and dn sides at low vctrl, or a shorter reset delay at ss, is the expected fix.
