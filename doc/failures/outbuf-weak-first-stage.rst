Outbuf too weak for a full swing at 2.5 GHz
===========================================

The first outbuf had a 2/4 um self-biased inverter driving an 8/16 um output stage, and the bench showed the 150 fF load swinging only from 0.25 to 0.93 V with a 36 % duty cycle.
The first stage could not slew the second stage's gate within a period, and the output stage was too small for the load.
Three stages (4/8, 10/20 and 24/48 um, tapered by about 2.5) give a full swing and a duty cycle near 48 %, and each tank side now drives the opposite output to keep the polarity.
