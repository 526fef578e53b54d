Tank feedthrough on vctrl
=========================

In the all-transistor loop run at tt, vctrl carries a ripple of about 0.14 V peak-to-peak at 5.1 GHz, twice the
oscillator frequency, with the loop in lock. The varactors' wells sit on vctrl, and the tank's common-mode swing
at the second harmonic reaches the control node through their junction capacitance. Since the filter keeps no
MIM at vctrl, only R3 and the varactors themselves load that node. This is not fixed yet. A local MIM at the
varactor wells, behind a small resistor, or varactors with less junction capacitance are the expected fix, and
the reference spur and noise figures must be read with it in mind.
