Preset misses the lock value at the slow corner
===============================================

The loop bench at ss chose band 3, whose count at vctrl 0.85 V read 2.607 GHz against a target of 2.618 GHz, and
preset vctrl to 0.94 V. In the loop the band locked near 1.09 V instead, so the run started with a frequency
error, swung to 620 ps of phase error and was still 67 ps off after 2.5 us (lock_cycles 0). A second count of
band 3 with the ldo and the bias block feeding the oscillator read 2.608 GHz, so the 1.425 V source and the
ideal bias of the count deck are not the cause. The cause is not found yet. The oscillator's slow settling
(its tail gate filter has a time constant of about 1.2 us, longer than the count's 72 ns) and the tank
feedthrough on vctrl (``vco-control-feedthrough.rst``) are the suspects. At tt the same preset was 0.02 V
from the lock value and at ff 0.01 V.
