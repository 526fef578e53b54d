Retiming slip at sc
===================

At sc the last flop f5 kept 37 ps of setup margin (paths bench, schematic with tankbuf and div2 extracted, margin
search of div8 alone with the chain's clock skew of 331 ps). With VREG 50 mV low the fb edge left f5 one
1.28 GHz cycle late, which moves it by two tank periods and so did not show in the VREG slope. Widening f5's
margin (the fourth attempt below) did not remove the slip, and probes of that run showed the cause one flop
earlier. The ripple counter f1 to f3 took about 1.47 ns from a 640 MHz edge to the edge of its last output, and
its least slack before f4's next sampling edge was 77 ps. f4's output was then pushed out to 825 ps after its
clock, against 340 ps at the nominal VREG, and f5 caught it one cycle later. The margin search cannot see this,
because it starts f3 and f4 from forced states and drives div8's clocks from sources.

Each attempt below was judged at sc by the margin search, with the chain's clock skew at the nominal rails.

.. list-table::
   :header-rows: 1

   * - Attempt
     - f5 setup, hold
     - Result
   * - f4's clock inverters, slave transmission gate and slave inverter from 1.0/0.5 to 2.0/1.0 um
     - 69, 718 ps
     - f4's clock to output 31 ps shorter
   * - the same parts of f4 at 3.0/1.5 um (second clock inverter 2.0/1.0 um)
     - 56, 737 ps
     - the wider gate and its own load cost more than the drive gained
   * - the first attempt with f5's master transmission gate and inverter at 2.0/1.0 um
     - 62, 724 ps
     - no gain within the search's 6 ps step
   * - the first attempt with two minimum inverters ahead of f5's clock inverters
     - 187, 606 ps
     - f5 met, but at VREG 1.375 V the ripple counter left f4 77 ps and the fb edge still slipped
   * - in addition f1 to f3 sized as f4 (clock inverters, slave gate and slave inverter at 2.0/1.0 um)
     - 181, 612 ps
     - the ripple took 1243 ps at VREG 1.375 V, 356 ps before f4's next edge, and no supply point slipped

The last attempt is the design. The inverter pair delays f5's capture by about 95 ps at sc, so it adds to the fb
path's delay and to its VREG slope, which refrx matches (``refrx-cold-slope.rst``). The paths bench now reports
``ripple_slack_ps``, the counter's least slack before f4 over its five supply points, next to f5's margins. The
figures below are from ``python3 benches/paths.py --corner CORNER`` (schematic with tankbuf and div2 extracted).
Before the change f5 had 281 and 488 ps at tt and 425 and 362 ps at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Counter's slack before f4
     - f5 setup, hold
   * - tt
     - 794 ps
     - 385, 391 ps
   * - ss
     - 512 ps
     - 245, 513 ps
   * - ff
     - 1016 ps
     - 506, 293 ps
   * - sc
     - 356 ps
     - 181, 612 ps
   * - fh
     - 966 ps
     - 472, 287 ps
