Large start kick stalls the oscillator bench
============================================

With the outbuf connected, the first bench run with .ic v(tankp)=0.9 and v(tankn)=0.5 took four minutes for 10 ns, against two seconds without the outbuf, at 27 Newton iterations a time point.
The coil is a short at the operating point, so the 0.4 V step set 180 mA in it, and its release threw the tank and the outbuf inputs far beyond the rails.
A 40 mV step (0.62 and 0.58 V) starts the tank as well and brings the run back to about ten seconds.
