tankbuf too slow at ss and -40 C
================================

At the sc corner (ss, 1.71 V, -40 C, VREG 1.425 V) tankbuf and the first div2 divided only up to 2.56 GHz on
the extracted cells, driven from the tank's least swing there (1.14 V differential peak, osc bench). Each stage
paired a pfet_01v8 with an nfet_01v8_lvt, and at ss and -40 C a 1 um pfet_01v8 carries 26 nA at
|Vgs| = Vds = VREG/2 against 1.9 uA for the nfet. The first stage biased itself at 0.54 V, and at 3.0 GHz
the clock swung only from -0.06 to 0.52 V, below VREG/2.

Every pfet is now a pfet_01v8_lvt of 0.35 um, its least length, and the stages grew from 4/2, 4/2 and 6/3 um
(pfet/nfet) to 6/4, 7/4 and 8/6 um. With lvt pfets at the old widths the first stage's gain at 3 GHz was still
about one, because the fixed wiring on gate and stage1 (7.7 and 6.1 fF extracted) is a large share of its load.
The squaring stage's pfet sets the clock's duty cycle at sc. With 6 um the clock was high 62 % of the period at
3.0 GHz, with 8 um 38 % at 3.3 GHz, and the first div2 needs both phases of its clock, so 7 um is used. The dummy side carries the same first and second stages. The drawn cell grew from 24.30 x 13.64 um
to 25.10 x 18.64 um, because the 0.35 um pfets need 1.3 um columns and the wider devices move both rails out.
Its wiring capacitance is 54.8 fF against 46.7 fF.

The div2 row is met at every corner with the first div2 of ``div2-slow-cold.rst``. The figures are from
``benches/div2.py --corner CORNER`` on the extracted cells, with the tank swing of each corner from the osc bench
(1.00, 0.90, 1.06, 1.14 and 0.76 V at tt, ss, ff, sc and fh). The figures before the change at tt, ss and ff are
the last CI run's, and those at sc and fh come from the same bench on the earlier extracted netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank swing
     - div2_fmax before
     - div2_fmax after
   * - tt
     - 1.00 V
     - 4.31 GHz
     - 4.81 GHz
   * - ss
     - 0.90 V
     - 3.38 GHz
     - 3.56 GHz
   * - ff
     - 1.06 V
     - 5.50 GHz
     - above 5.9 GHz
   * - sc
     - 1.14 V
     - 2.56 GHz
     - 3.38 GHz
   * - fh
     - 0.76 V
     - 5.75 GHz
     - 5.75 GHz

At sc with a swing of 0.80 V, the plan's least amplitude, the cells divide up to 3.06 GHz.

The larger input stages of tankbuf and outbuf load the tank more. The osc bench at sc (``benches/osc.py --corner
sc``, schematic with tankbuf and div2 extracted) reads the lowest and highest frequency covered as 2.467 and
2.987 GHz against 2.469 and 2.990 GHz before, the least overlap of adjacent codes as 56.9 MHz against 57.0 MHz,
and the least amplitude as 1.144 V against 1.145 V. The same bench at ss reads 2.225 and 2.741 GHz, 46.7 MHz and
0.96 V, but the oscillator's tail carried 5.0 mA in that run against 4.5 mA before, so those figures do not
isolate the buffers.
