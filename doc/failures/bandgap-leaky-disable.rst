Bandgap droops hot through the disable switch
=============================================

The first bandgap bench run gave vbg = 0.7275 V at 125 C against 0.7456 V once fixed, a spread of 2.9 %.
The disable switch on the mirror gate was a pfet_01v8_lvt, whose leakage at zero gate drive pulls the
mirror gate up when hot and starves every branch. The switch is now a standard-threshold pfet_01v8,
which brought the spread over -40 to 125 C down to 1.0 %.
