First fb edge taken from another deck
=====================================

A loop run at ss started with a phase error of -2.53 ns instead of 0.5 ns. The reference edge had been placed
from the first fb edge of a start-up run made with the detector's fb input held low (the deck that keeps the
pump idle). The dividers are flip-flops, and the operating point of that deck left them in another state than
the loop deck's, so its fb edges fell 2.5 ns later. The loop swung vctrl down to 0.47 V and was still 42 ps
off at 1.1 us.

The first fb edge now comes from a start-up run of the loop's own deck with the reference held low, which has
the loop run's operating point. The idle deck is used only for the oscillator's frequency at the start.
