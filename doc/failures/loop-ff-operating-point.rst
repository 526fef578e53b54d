Operating point fails at ff
===========================

At ff (-40 C, 1.89 V) the loop bench's decks of the whole core failed gmin stepping, and some failed source
stepping too. ngspice then fell back to its transient operating point, which with the tank and the dividers in
the circuit did not finish: in the CI run the idle gain count of band 12 sat in it until the bench's 45-minute
limit, and outside signoff the same deck ran 400 s without a result.

Three causes were found by cutting the deck down, one operating point at a time:

- The vco alone (ideal VREG and bias) fails gmin stepping at ff and -40 C, though not at tt or ss, nor at ff
  and 27 C. Taking out the band bank cures it, and so does opening every band switch. A closed switch sits with
  drain and source at 0 V, an open one at VREG through its 20 um res_high_po, and from a start at 0 V Newton
  does not reach the open switches' bias. A nodeset of those nodes (0 V for a closed switch, VREG for an open
  one) converges directly.
- At the operating point the tank buffer's self-biased output sits mid-rail, where both div2 stages conduct
  through every device and their loops have no well-conditioned solution. With clk_div held low by an initial
  condition the dividers take a logic state.
- The presets of every internal node of bandgap, bias and ldo, taken as means from a running count, do not
  agree with the circuit's DC state with the tank stopped. Forced together they left source stepping without a
  path (it ramps the supplies but not the presets). Presetting any two of the three blocks converged; all three
  hung.

The loop bench now presets only the nodes on large capacitors (VREG, the ldo's compensation node zc, vbg and the
bandgap's pg), from which every other node of those blocks settles within nanoseconds, sets the band nodes by
nodeset from the band code, and starts clk_div low. The deck that hung converges by true gmin stepping in 9 s.
In a whole loop bench at ff (``benches/loop.py --corner ff``) the first count, which has no presets, converged by
source stepping and every later deck by gmin stepping, and the bench ran through its loop run.

Tried before and taken out: more iterations (``itl1``, ``itl6``, ``gminsteps``), which reached an operating point
with the pump's down switch on, and ``gmin=1e-15``, which converged the counts but broke the loop run at tt.
