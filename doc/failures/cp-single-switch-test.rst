Pump currents read with one switch held on
==========================================

The first operating-point test of cp held only the down switch on and read 550 uA of down current at 400 uA nominal. The idle current of the pump is dumped into the replica node, so with one switch on the replica node keeps only the other current, runs to a rail, and the replica amplifier drives the sink gate to its limit. A 6 ns down-only pulse in transient showed the same effect more mildly (443 to 496 uA). The pfdcp testbench now reads the up current from an up-only pulse and the mismatch from both switches on together, which is the state the detector produces in lock, and takes the down current from that pair.
