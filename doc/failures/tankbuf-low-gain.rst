tankbuf gain too low at 1.5 V
=============================

The first tankbuf, one self-biased inverter of nfet_01v8 and pfet_01v8 (1 and 2 um) followed by one inverter,
gave a clock swinging only from 0.09 to 1.03 V at 2.56 GHz in the div2 testbench, and div2 did not divide.
At 1.5 V the self-biased inverter of standard devices sits in weak inversion (about 5 uA at 1 um), so its gain
at 2.5 GHz was below one. The buffer now has three inverters with nfet_01v8_lvt pull-downs, the first one 2 and
4 um at a fanout of one, which gives a full-swing clock and 4.8 GHz at tt from a 0.4 V tank swing.
