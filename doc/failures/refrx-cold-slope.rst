Reference path steeper than the fb path at sc
=============================================

Once the paths bench stopped folding the fb slope (``paths-fb-shift-folded.rst``), the detector paths differed
by 409 ps/V of VREG at sc, with the reference path at -2908 ps/V and the fb path at -2499 ps/V, against 82, 40,
102 and 22 ps/V at tt, ss, ff and fh. Per stage, refrx's loaded inverters slow by 2.5 times as much per volt at
sc as at tt, and so do f5 and div8's output driver. tankbuf and the first div2 run on low-threshold devices and
slow by only 2.1 times, so a delay built of standard devices alone follows the fb path at tt but not at sc.

The refrx attempts were judged with refrx, its shifter and its loads alone at three VREG points, and the last
two with the whole paths bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reference slope at tt, sc
     - Result
   * - the delay stages' nfets on nfet_01v8_lvt
     - -954, -2471 ps/V
     - the ratio rose to 2.59, because the pfets then set more of each stage's delay
   * - every device of the delay stages on low-threshold devices (pfets at 0.35 um)
     - stages alone 1.9 times slower per volt at sc than at tt
     - not taken, because with the retiming mended the reference path would be too flat at sc
   * - loads unchanged, with div8's retiming mended (``paths-retiming-slip-sc.rst``)
     - -1157, -2908 ps/V
     - differences of -26, -1, 26, 91 and -32 ps/V at tt, ss, ff, sc and fh
   * - gate loads from 5.2/2.6 to 5.0/2.5 um
     - -1132, -2846 ps/V
     - the design, differences within -52 and 29 ps/V

Most of the difference at sc came from the fb side. Near its setup limit f5's output was pushed out by a data edge
that itself moved with VREG, and at VREG 1.375 V the edge slipped by a cycle. With the retiming mended, the
inverter pair ahead of f5's clock adds its own slope, and the fb path reads -2816 ps/V at sc. In the third
attempt the sc figure is from the final div8 and the other corners are from div8 without the wider counter,
which leaves the fb path unchanged within 1 ps/V. The smaller loads centre the five differences about zero.

The figures of the design are from ``python3 benches/paths.py --corner CORNER`` (schematic with tankbuf and div2
extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - fb, reference against VREG
     - Difference against VREG
     - Difference against VDD
   * - tt
     - -1183, -1132 ps/V
     - -51.6 ps/V
     - -0.4 ps/V
   * - ss
     - -1480, -1447 ps/V
     - -32.8 ps/V
     - -1.8 ps/V
   * - ff
     - -832, -838 ps/V
     - 6.1 ps/V
     - -0.8 ps/V
   * - sc
     - -2816, -2846 ps/V
     - 29.2 ps/V
     - -0.7 ps/V
   * - fh
     - -597, -553 ps/V
     - -43.8 ps/V
     - -0.9 ps/V
