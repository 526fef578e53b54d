Pump current read through the filter
====================================

The first pump deck of the model bench pumped into the lpf cell preset to 0.85 V and took the up and down
currents from the charge of cycles with the fb edge 1 and 2 ns late and early. The up current read 319 uA and
the charge of the 2 ns down pulse came out positive. A 2 ns up pulse lifted vcp from 0.85 V to 1.44 V, because
the pump sees only C2 (0.3 pF) until the current has passed through R, and at that level the pump's current
falls away and its replica takes several cycles to recover.

The pump now works into a store of 100 cap_mim_m3_1 units (180 pF) preset to 0.85 V, so its output moves less
than 3 mV a cycle, and the skews are 0.5 and 1.0 ns. At tt the difference between 0 and 1 ns gives 404 uA up
and 396 uA down, and the difference between 0.5 and 1.0 ns, which the bench uses, gives 398 and 384 uA, a
mismatch of 3.7 %. The down
pulse of 0.5 ns delivers about 16 fC more than half of the 1 ns pulse, so the down switch's edge charge is not
the same at both widths.

The same excursion happens in the loop for any pulse longer than about 0.5 ns. The model therefore limits the
pump to its compliance: once vcp would pass pump_high_v or pump_low_v, it is held there until the pump input
changes.
