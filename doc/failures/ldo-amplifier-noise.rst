Regulator output noise rose above the allowed 500 nV/rtHz
=========================================================

The first version of the mended regulator ran its input pair on a 20 uA tail, to keep the outer loop's zero low.
The regulator bench's noise run (schematic, tt, 12 mA) read 561 nV/rtHz at 100 kHz, above the 500 nV/rtHz allowed and above the first cut's 417 nV/rtHz.
The output branch carries 500 uA through the fold source M12 and the mirror M18, whose flicker noise reaches the gate unscaled, while the pair's transconductance, which refers it to the input, fell with its current.
The tail was raised to 40 uA, and C3 enlarged to hold the margin at no load, because the outer path's zero moves up with the pair's transconductance.
With a 5.4 pF filter on the reference the bench then read 419, 474 and 399 nV/rtHz at tt, ss and ff.

That filter was removed for the start time (doc/failures/ldo-reference-filter-start.rst), and the final regulator reads 479 nV/rtHz at tt, 565 at ss and 440 at ff, each at 100 kHz and falling above it (the first cut read 417, 504 and 384).
The slow corner misses the limit, as the first cut did.
Integrated from 100 to 150 kHz at ss, the largest shares are the bandgap's amplifier pair (xm7 and xm8, 47 uV rms each, channel noise), the mirror diode M17 (49 uV, flicker) and the bandgap's xm2 (32 uV), against 110 uV in all.

Four times the area in M17 and M18 (L = 2 um, same current density) brought the noise to 438 and 520 nV/rtHz at tt and ss, but the larger drain at nb cost 1.2 to 1.6 dB of rejection at 20 MHz, so it was not kept.
What is left is mostly the bandgap's own noise, which a filter on the reference would remove if the bandgap could charge it quickly.
