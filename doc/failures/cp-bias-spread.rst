Pump mismatch with the bias block's current at the crossings
============================================================

The pfdcp testbench feeds the pump an ideal 20 uA at ib. The bias testbench gives 20.4 uA on ib_cp at tt but
from 12.5 uA (ss_cold, ff_rc_high) to 38.5 uA (ss_rc_low), because the CI corners pair high passives with heat
and low passives with cold, which cancels in the beta multiplier, while the crossings do not. With ib set to the
bias testbench's own current at each crossing (``build/run/crossings_extras``, after the final crossing pass,
schematic) the pump mismatch at vctrl 1.25 V is -5.2 % at ss_rc_low (38.5 uA) and -2.7 % at ff_hot (36.5 uA),
against 3 % at corners, and the static phase at 1.25 V is 50.2 ps at ss_rc_low, beyond the specification's 30
ps. At 12.5 uA the figures stay within -1.1 % and 22.6 ps. The replica amplifier's tails are mirrored from the
ib diode, so they carry about twice their design current at ss_rc_low. The cause inside the amplifier was not
traced further.

This is not fixed yet. A pump bias that does not follow the beta multiplier's spread, or a replica amplifier
that keeps its range at twice its current, would mend it. The pfdcp testbench would show it with ib at the bias
block's spread rather than a fixed 20 uA.
