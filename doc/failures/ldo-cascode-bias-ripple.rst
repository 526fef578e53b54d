Cascode bias carries the supply ripple into the pass gate
=========================================================

Once C3 fed VREG into the source of the NMOS output cascode, the rejection at 12 mA got worse below 10 MHz (about 13 dB at 5 MHz at tt, exploratory decks in build/run/regulator_dev).
With VREG held at AC ground the pass gate moved 6 % less than VDD.

The NMOS cascode bias cn is a diode fed from a PMOS mirror on VDD, and it moved by 10 % of the ripple (the mirror's output conductance into a weak diode).
M16's source follows its gate, and C3 turned that movement into a current through M16 into the gate.
The PMOS cascode bias cp was no better, at 11 % of the ripple relative to VDD.

Each cascode gate now sits behind 150 kOhm of res_high_po, cnf with 5 pF to vss and cpf with 5 pF to vdd.
The filtered cascode source then moved by less than 1 % of the ripple, and the gate's residual error fell to the capacitive division described in doc/failures/ldo-rejection-high-frequency.rst.
