Start run with too few fb edges at slow and cold
===============================================

A loop bench run at slow devices, -40 C, high passives and 81.8 MHz stopped before its loop run with "2 fb edges,
at least 3 needed for the start frequency". Its start deck gave fb edges 21 ns apart, an fb frequency of about
48 MHz, which no band reaches (every band lies between about 70 and 90 MHz at fb), so the dividers must have dropped
tank cycles. At slow devices and -40 C the first div2 divides only to about 2.56 GHz, and 81.8 MHz puts the tank at
2.618 GHz. That case lies outside the five corners and belongs to the divider's speed (div2_fmax). At sc the
reference is 78.2 MHz and the tank runs at 2.502 GHz, and an idle start at sc (band 12, tank near 2.56 GHz)
gave fb edges at 9.82, 22.32 and 34.79 ns.

The bench itself leaned on the start in two ways. It needed three fb edges inside a fixed 45 ns window of an
idle deck, and its start deck held the reference low with the pump active, so that the down pulse after the
first fb edge was never reset and ran the control voltage down for the rest of the deck.

The two-run form now takes the first fb edge from a start deck of 30 ns, and the start frequency from the second
fb period of the in-lock run, whose count check fails with the counts of both edges when the dividers drop a
cycle. No deck needs three fb edges at the preset any more. A first try stopped the start deck at the first fb
edge with ngspice's stop command, but fb sits high at the operating point of the transistor decks, so the
condition held at 0 s and the deck stopped with one row. A second try took the first edge from an idle deck,
whose detector input is held low, and the in-lock runs then started with the fb edge 158 ps behind the
reference edge at sc and 50 ps ahead of it at fh. The loop's own deck with the reference held had given the
0.5 ns step within 7 ps in the 1.1 us runs, so the start deck is that deck again. The whole transistor runs
(``make loop-long``, ``make loop-full``) still take the start frequency from a 45 ns idle deck.
