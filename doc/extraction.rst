What extraction changed
=======================

Before the blocks were drawn, each schematic carried a guessed wire load on every net, 5 fF to
VSS inside a block and 20 fF on a port. The tables below give the capacitance that Magic
extracts from each drawn block (``signoff extract`` of the block's configuration, capacitance
only, MIM and device capacitance left out) on the nets where a load changes a figure. The
extraction puts most of a gate line's wiring on its own rail, which the design rules allow, and
the coupling to any other net is listed where it is 1 fF or more.

Core
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Net
     - Guessed (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - GP
     - 20
     - 216.2
     - VDD 142.8, GC 15.9, S4 15.1, s1 9.4, GPC 7.9
   * - GC
     - 20
     - 133.3
     - VDD 94.8, GP 15.9, s2 5.5, S4 5.4
   * - GPC
     - 20
     - 131.1
     - VDD 71.7, NG 16.9, VSS 8.9, GP 7.9, VREF 5.7
   * - NG
     - 20
     - 230.9
     - VSS 148.7, n2 30.2, VPTAT 28.0, GPC 16.9
   * - X
     - 20
     - 58.8
     - VSS 21.9, VREF 14.0, VPTAT 12.7
   * - VREF
     - 20
     - 67.3
     - VSS 17.7, VDD 14.7, X 14.0, VPTAT 11.8

GP couples 15.1 fF to S4, MPB's drain, whose wire runs to its port beside the upper row's GP
line. S4 carries b·IC at a steady level outside test mode, so the coupling only matters at a
TEST_SEL 110 select, where the testmode bench covers it.

CTAT stage
----------

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Net
     - Guessed (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - GC
     - 20
     - 169.0
     - VDD 154.6, VSS 9.8, d1 3.3
   * - X
     - 20
     - 19.2
     - VSS 9.9, VBE 3.4, tail 2.5, d1 2.2
   * - VBE
     - 20
     - 26.1
     - VSS 13.9, X 3.4, GPC 1.7, VDD 1.6, d1 1.6
   * - tail
     - 5
     - 8.4
     - X 2.5, VSS 2.0, d1 2.0, VBE 1.2
   * - d1
     - 5
     - 44.3
     - VDD 30.0, GC 3.3, VSS 3.1, X 2.2, GP 2.0
   * - s1
     - 5
     - 9.9
     - VDD 4.0, GP 3.2, GPC 1.7

GC keeps 14.5 fF to nets other than VDD against its 6.4 pF of compensation MIM, and X couples
0.4 fF to GC, so the forcing loop's poles do not move measurably. The compensation capacitor is
drawn as four w=20 l=20 MIM units, because the kit's generator stops at 30 µm a side, and the
schematic writes the four units.

TC trim
-------

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Net
     - Guessed (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - GT
     - 5
     - 1334
     - VDD 890, B6 206, B5 100, B4 59, B3 38, B2 21
   * - NF
     - 5
     - 109
     - VSS 88, VDD 4.9
   * - VREF
     - 20
     - 66.6
     - B6 23.0, VSS 13.9, B5 11.3, B4 5.6, E6 3.7
   * - B6
     - 5
     - 331
     - GT 206, B5 43, VDD 28, VREF 23
   * - B0
     - 5
     - 28
     - B1 9.8, VDD 8.3, GT 6.1

The bit drains run over the long gates of their own units, so GT couples 440 fF to the B nets,
each in proportion to its weight. That is under 1 % of GT's capacitance to VDD (its MIM and the
gates of its 188 units), so a supply edge still leaves its VGS still.

Bias trim
---------

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Net
     - Guessed (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - GP
     - 20
     - 98.0
     - VDD 70.2, VSS 6.9, pp1 to pp3 5.1 each, GC 3.2
   * - GC
     - 20
     - 100.4
     - VDD 74.0, VSS 5.5, pc1 to pc3 5.1 each, GP 3.2
   * - NB
     - 5
     - 97.0
     - VSS 73.0, VDD 7.8, GSW3 4.0, GPC 4.0
   * - GB
     - 5
     - 548
     - VDD 506, UD 19.0
   * - UD
     - 5
     - 34.5
     - GB 19.0, VDD 11.9
   * - IBO
     - 20
     - 5.0
     - VSS 1.5, VDD 1.4, GOC 1.2

The unit source nodes of the output array extract at 0.63 to 0.64 fF each, alike over the
array.
