Replica offset at the ends of the control window
================================================

With the first replica transconductor (10 uA tails, mirror gain 2) the overlapped-pulse test gave -0.9 to -1.7 % mismatch, growing to -2.4 % for 6 ns pulses, so the error was static. The replica node settled 10 to 15 mV away from vcp because the fixed diode current (one source unit) did not equal what the sinks needed, and near 0.45 V and 1.25 V the sinks and sources are close to triode, where that offset moves the current most. The source units were made 5 % wider than the reference and fixed-current devices, the tails raised to 20 uA and the mirror gain to 4. The mismatch is now -0.46, -0.52 and -0.04 % at 0.45, 0.85 and 1.25 V (pfdcp.sp, tt).
