Oscillator start lifts vctrl
============================

In a run that starts the oscillator from rest with the filter preset, vctrl rose by 55 to 60 mV and vcp by
about 35 mV within the first nanoseconds (ss, band 2, preset 0.856 V), and came back over 50 to 100 ns. The
varactors hold a different mean charge in their wells once the tank swings, and that charge moves into vctrl
and vcp before the filter spreads it over C1. The oscillator therefore started 0.2 to 0.4 % fast, which put
60 to 90 ps of phase into the first 100 ns of a run, as much as a fifth of the 0.5 ns step.

The asymmetric kick of the first benches (0.9 V and 0.6 V on the two tank nodes) made it worse. It threw the
tank to 2.3 V differential and left the coupling capacitor of one varactor gate with 0.2 V too little charge.

The kick is now split evenly about the tank's common mode as the count before measured it (0.05 V either
side, which starts the tank near its running amplitude). An idle start-up run measures the lift of vctrl and
vcp over 1 to 4 ns, and the loop run presets vctrl and vcp that much below the zero node, so that the
oscillator starts at the preset frequency. The lift is 55 mV on vctrl and 38 mV on vcp at tt, 57 and 36 mV at
ss. With both fixes the oscillator's frequency over the first fb cycles of a run lies within 1 ppm of the
target at tt and 143 ppm below it at ss, where it was 1,000 to 1,400 ppm above before.
