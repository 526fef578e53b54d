The supply testbench's 1 MHz reading moves with the lock point
==============================================================

The 1 MHz tone sets ``pushing_ps``, and with it ``jitter_pp_ps``, at every corner. Its reading moves by far
more than the circuit does when the lock point moves by a fraction of a millivolt. The runs below used the same
cells and the same oscillator deck apart from the held vctrl (``python3 benches/supply.py --corner CORNER`` and
the oscillator pair of that run with vctrl edited, schematic with tankbuf and div2 extracted). The third tt row
and the third sc row are the testbench with the count deck that leaves out the idle pump, whose only effect on
the oscillator runs is the lock point.

======  ========  ==================  ============
corner  vctrl     1 MHz deviation     jitter_pp_ps
======  ========  ==================  ============
tt      0.7362 V  18.55 kHz           2.22 ps
tt      0.7363 V  18.86 kHz           2.26 ps
tt      0.7369 V  23.67 kHz           2.80 ps
sc      0.8831 V  34.42 kHz           4.28 ps
sc      0.8832 V  33.86 kHz           4.22 ps
sc      0.8834 V  34.44 kHz           4.28 ps
======  ========  ==================  ============

A millivolt of vctrl moves the oscillator by about 0.1 MHz, which changes the pushing by far less than a percent.
The tones from 7.5 to 20 MHz read within 2.5 % of each other in every corner's runs. The 1 MHz tone is fitted
over a single period next to a straight line and seven other tones, and the difference of the pair still carries
slow transients from the tones' start and odd-order products that fall on it (1 = 2·2 − 3 MHz). On the tables of
the last whole CI run, the pair's difference left 8 kHz rms per period about its fit at tt and 13 kHz at ss,
strongly correlated from one period to the next at ss, and moving the fitting window by 50 ns gave readings from
16 to 28 kHz at ss.

The row's figure at tt is therefore known to about ±0.3 ps, and at sc to about ±0.05 ps in these runs. No fix
was made. A comparison of two forms of the testbench needs several lock points on each side, and a change
that moves the lock point changes the reading by this spread on its own.
