Divider jitter read from a buffer at its trip point
===================================================

The first noise budget gave the dividers 5.1 ps of a 6.5 ps total at tt. Each stage's edge jitter was the
tankbuf's integrated output noise, 75 mV rms, over the stage's slew rate.
The tankbuf is AC-coupled and self-biased, so in a DC operating point it sits at its trip point, where it is a
linear amplifier with its feedback resistor's noise at the input (3.2 uV/rtHz at the output up to 300 MHz).
That noise describes neither the buffer's edges nor any other stage.
The budget now takes each stage after the tankbuf in a static logic state (0.14 to 0.43 mV rms at tt, about
kT/C), and counts the tankbuf as a stage like the mean of the others.
