div2 output rise too slow above 3.6 GHz
=======================================

With every TSPC device at 1.5 um, a sizing run with an inverter-driven clock divided at 3 GHz but not at 4 GHz,
where the buffered output reached only 0.77 V. The inverted output rose through a 1.5 um pull-up in about 200 ps
and was pulled down again by the next clock edge, so the output pulse was too short for the buffer. The output
pull-up is now 3 um, the first-stage stack 2.5 um and the evaluate stack 2 um with nfet_01v8_lvt devices, and the
cell divides up to 5 GHz with a sharp clock. Above that it divides by three, because the first stage no longer
settles within half a clock period.
