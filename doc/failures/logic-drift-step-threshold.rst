Drift step judged inside the window
===================================

The first logic bench run with the drift case reported the band step as taken inside the window, with vctrl at
1.19986 V when TRACK was entered. The step itself was right. The model's comparator sees vctrl at the detector
edges, the step starts two to three cycles after its output changes, and the ripple of the pump's pulses left
vctrl 0.14 mV below the threshold at that edge. The case took vctrl at TRACK for the comparator's own sample and
asked for it to be above 1.20 V. The case now accepts a step taken up to the 15 mV hysteresis inside the threshold
or up to 50 mV beyond it, which still fails a step taken from the middle of the window and one that comes late.
