Oscillator frequency creeps for 300 ns after a start
====================================================

At ss (band 3, vctrl 1.0 V through 2.5 kOhm, 50 uA into ib, VREG 1.425 V) the first cut read 2.6279 GHz between 20 and 60 ns, 2.6258 GHz between 100 and 140 ns and settled at 2.6246 GHz only after about 300 ns, a creep of 0.12 % with a time constant near 70 ns.
A count started at 60 ns was 0.07 % high.
Over the same run the tail node, the tail gate and ib stayed within 0.5 mV, and the bank's bias nodes moved the frequency by far less than the creep.
The varactor gates moved with the frequency: vgp and vgn started 32 mV low and vbias itself 18 mV low.

The swing charges the coupling capacitors (C5, C6, 3 pF each) through the nonlinear varactors, so the gates' mean level drops as the oscillation builds up.
It then recovers through R4 and R5 (about 5.5 kOhm each) and the vbias diode M10, which at 50 uA has an impedance of several kOhm and is pulled down by the gates' common-mode charge.
About 9 kOhm on 8 pF of gate and coupling capacitance gives the 70 ns.

The gate bias was made stiff without moving its level: M9 and M10 went from 1 to 8 units (400 uA, same current density, so vbias stays within 1 mV at ss), C7 from 10 x 10 um to 30 x 30 um, and R4 and R5 from 5 um to 1.5 um of res_high_po (about 2.4 kOhm).
With the same run the count between 60 and 80 ns now reads within 0.004 % of the settled frequency at ss, 0.001 % at tt and 0.002 % at ff, and the oscillator bench reads code 8 at 0.85 V within 0.01 % between 60 and 300 ns after a start at every corner (0.0065 % at tt, 0.0094 % at ss, 0.0016 % at ff).
The cost is 350 uA more from VREG and 0.7 % less swing at ss.

A band change settles more slowly, because an off switch's nodes charge to VREG through 20 um of res_high_po (about 19 kOhm).
After bit 3 was cleared at ss the frequency came within 0.02 % about 120 ns later and within 0.002 % after 200 ns, well inside the 32 reference cycles that the band search waits, so the bank was left as it was.
