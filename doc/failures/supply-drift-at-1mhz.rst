The supply testbench reads the oscillator's drift at 1 MHz
==========================================================

At ss the pushing term of the supply testbench peaks at the 1 MHz tone, and its figure moves from run to run by
more than the circuit does. Three signoff sim runs at ss with the same circuit gave the following. The first
used the netlists before the pump's quiet level, and the pump is not in the ripple deck. The second and third
ran the same cells, the third in another device order and with the lock point 0.1 mV higher on vctrl.

==============================  ============  ============  ============
run                             VREG ripple   deviation     pushing term
==============================  ============  ============  ============
supply_ss_signoff               0.261 mV pp   27.96 kHz     3.07 ps
supply_att2_ss                  0.262 mV pp   18.82 kHz     2.07 ps
supply_att2_ss_tree             0.262 mV pp   22.33 kHz     2.45 ps
==============================  ============  ============  ============

VREG carries the same ripple in all three. At the oscillator's pushing at ss (-76 MHz/V for a step, -92 MHz/V
for a 1 MHz sine) that ripple moves the frequency by 10 to 12 kHz, about half of what is read. The rest comes
from the oscillator itself. The 1 MHz tone is the last segment, 1.97 to 2.97 us after the start, and through
it the frequency still falls by about 0.8 MHz per us as the tail gate and vctrl settle (vctrl drifts 1.1 mV in
the window). The fit takes out a straight line, but over a single period the bend of the settling shares its
shape with the sine, so part of it is read as ripple. A cubic term in the fit leaves the problem
ill-conditioned and gives no better figure.

This is not fixed. With the pump's quiet level the row is met at ss with any of the three readings (3.28 ps
at most). Reading the 1 MHz tone against a second run with VDD held flat, which settles the same way, would
remove the drift from the figure.
