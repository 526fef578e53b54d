Start-up pull-up falls into a broken slow-corner bin
====================================================

The ldo bench at the slow corner stopped in BSIM4 parameter checking (Pclm not positive) on the weak
start-up pull-up of the bias block, a pfet_01v8 of W = 0.42 um and L = 20 um, and the bandgap used the same
size. That geometry selects a model bin whose slow-corner parameters are invalid. Both pull-ups are now
W = 0.5 um and L = 8 um, which load at every corner and still leave the pull-up far weaker than the device
that clears it.
