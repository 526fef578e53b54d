Window thresholds under mismatch
================================

With the kit's mismatch on at tt, ten samples (seeds 1 to 10, ``benches/window.py --corner tt --mismatch 10``,
build/run/window_mismatch_tt, schematic) put the switching points up to 76 mV from 0.50 and 1.20 V, against
the 40 mV of the window_threshold row, which is held at the corners without mismatch (12.6 mV at tt). The
two comparators moved together in every sample, because VREG itself spread from 1.409 to 1.561 V. The
bandgap sets it, and an operating point of three of the samples gave vbg of 0.711, 0.722 and 0.781 V with
VREG at twice vbg, so the spread comes from the bandgap's own mismatch and reaches every tap of the ladder.
Scaled back to a VREG of 1.5 V, the comparators' own offsets are small against it. The centre of the low
comparator's two points spread by about 8 mV (one sigma) and that of the high comparator by about 5 mV,
and the hysteresis stayed between 16.5 and 18.6 mV.

Nothing is changed in the window cell for this. A threshold from the bandgap directly would spread by the
same fraction. The fix belongs to the bandgap's matching (larger or common-centroid devices, or a trim), and
an input pair of four times the area in the low comparator would halve its own part, at four times the
gate capacitance on the filtered side of vctrl.
