Static phase search kept a stale charge
=======================================

The pfdcp testbench finds the static phase by a secant on the pump's net charge per reference cycle. In a test
run with the charge window moved past the end of the transient, ngspice's integ measure printed 0 instead of
failing, the secant then divided by zero, and the deck still printed static_phase_ps = 60, the next skew left over
from the first trial. An earlier draft showed a second trap: a measure named like a vector already kept in the
constants plot wrote its result into that vector, so the run's own plot had no value and the copy failed.

Each result is now cleared with unlet before it is copied from the run's plot, every measure name ends in _run and
matches no kept vector, and the search goes on only while the slope of charge against skew lies between half
and one and a half times the pump's measured up current. When no zero is found the deck prints no static_phase_ps,
so the row fails instead of reading an old number.
