Oscillator drift after a preset of its bias nodes
=================================================

With the counts chained (each count starting from the quiet nodes that the one before left), the loop runs
at tt and ss drifted away from lock. At tt the phase error went from 0.5 ns through zero to -174 ps and
stayed there, while vctrl fell from 0.93 to 0.88 V in 800 ns (lock_cycles 0). An idle run at ss with the
same presets showed the oscillator speeding up by 1,200 ppm over 900 ns at a fixed vctrl.

The oscillator's tail gate (tgate) follows ib_vco through R1, and the bias copy M9, now eight devices of
80/2 um, hangs its gate on the same node. In that run tgate crept towards ib_vco with a time constant of about
0.8 us, and vbias and the varactor gate bias fell with it by 6 mV. The counts had caught tgate part way
through its recovery from the regulator's start, and the loop run carried the rest of it.

The oscillator's nodes are no longer preset. With VREG and ib_vco preset, the operating point puts tgate,
vbias and the varactor gate bias at their settled values, and the same idle run then held its frequency
within 50 ppm from 110 to 380 ns. Only the bandgap, bias and regulator keep their presets.

The slow tail-gate filter is still in the oscillator cell. With an ideal VREG it does not show, but any move of
VREG or ib_vco (the regulator's recovery after the oscillator starts) reaches the tank current and the
varactor bias 0.8 us late.
