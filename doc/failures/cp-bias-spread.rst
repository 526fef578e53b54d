Pump mismatch with the bias block's current at the crossings
============================================================

The bias testbench gives 20.4 uA on ib_cp at tt but from 12.5 uA (ss_cold, ff_rc_high) to 38.5 uA (ss_rc_low),
because the CI corners pair high passives with heat and low passives with cold, which cancels in the beta
multiplier, while the crossings do not. With ib set to the bias testbench's own current at each crossing
(``build/run/crossings_extras``, after the final crossing pass, schematic) the pump mismatch at vctrl 1.25 V was
-5.2 % at ss_rc_low (38.5 uA) and -2.7 % at ff_hot (36.5 uA), against 3 % at corners, and the static phase at
1.25 V was 50.2 ps at ss_rc_low, beyond the specification's 30 ps. At 12.5 uA the figures stayed within -1.1 % and
22.6 ps.

Cause
-----

The pump's main current is the bandgap voltage across Rset, but the replica amplifier's two tails (XMb4 for the
nmos pair, XMb5 for the pmos pair) were mirrored from the ib diode, so at ss_rc_low they carried about twice their
20 uA. The change below, which touches nothing but those tails, takes the mismatch from -5.85 to -2.84 %, so the
tail current is the cause. How the amplifier's offset grows with it was not traced further.

Fix
---

Both tails now follow the pump's own reference current. XMb5 takes its gate from vbp (8 um against XMref's 40 um,
20 uA), and a new branch gives the nmos tail its bias: XMb6 (4 um from vbp, 10 uA) into the diode XMb7 (2 um),
whose gate node nrep drives XMb4. ib still biases the reference amplifier's tail through XMb1 and XMb2, because a
tail taken from vbp would leave that amplifier without a start. The tails now move with vbg over Rset, as the
pump current does, and no longer with the beta multiplier.

The pfdcp deck at 1.25 V with the ss_rc_low model header and the bias block in the deck (schematic, the deck as
it stood before its search was changed to start at zero skew):

==============  ==========  ============  ============  ============
cp              mismatch    up current    down current  static phase
==============  ==========  ============  ============  ============
tails from ib   -5.85 %     404.7 uA      429.0 uA      41.4 ps
tails from vbp  -2.84 %     405.4 uA      417.1 uA      11.9 ps
==============  ==========  ============  ============  ============

The pfdcp deck at the sign-off corners, schematic, before and after the change, each run with the same copy of the
deck (the version whose search starts at zero skew) and the corner's model header. The three figures are at
vctrl 0.45, 0.85 and 1.25 V.

======  ========================  ========================  =====================  =====================
corner  static phase, before      static phase, after       mismatch, before       mismatch, after
======  ========================  ========================  =====================  =====================
tt                                -8.5, 2.9, -0.1 ps                               0.26, -0.30, -1.00 %
ss      -22.4, 9.1, 7.6 ps        -18.0, 8.4, 3.2 ps        0.62, -0.36, -2.41 %   0.36, -0.31, -2.11 %
sc      -6.0, -29.5, none ps      -5.8, -25.0, none ps      0.30, -0.63, -1.52 %   0.42, -0.64, -1.58 %
fh      -4.7, 11.7, -0.3 ps       -3.8, 11.1, -1.9 ps       0.52, -0.21, -1.37 %   0.46, -0.17, -1.25 %
======  ========================  ========================  =====================  =====================

At tt the change leaves the figures where the sign-off run had them (-8.7, 2.8 and 0.1 ps). At sc and 1.25 V the
deck finds no zero of the charge before and after the change (``pfdcp-sc-high-vctrl.rst``). The static_phase row
under mismatch at tt was not rerun.
