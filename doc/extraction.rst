What extraction changed
=======================

Before the blocks were drawn, each schematic carried a guessed wire load on every net, 5 fF to
VSS inside a block and 20 fF on a port. The tables below give the capacitance that Magic
extracts from each drawn block as drawn at commit 293f686 (``signoff extract`` of the block's configuration, capacitance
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

Start-up
--------

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Net
     - Guessed (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - SEN
     - 5
     - 28.0
     - VSS 14.7, VDD 8.2, HB 1.5, GP 1.4
   * - HB
     - 5
     - 25.8
     - VSS 19.9, VDD 3.1, SEN 1.5
   * - D
     - 5
     - 23.4
     - VDD 19.1, NG 1.1
   * - EN
     - 5
     - 10.0
     - VSS 7.1
   * - NG
     - 20
     - 16.4
     - VSS 12.9, VDD 1.6, D 1.1
   * - GP
     - 20
     - 64.8
     - VDD 45.6, VSS 4.2, each inner node of the detector about 1.8

The first drawing, with an eight-deep NG divider, coupled D and SEN onto the divider's middle
node by 0.01 to 0.15 fF. That node sat between two devices carrying tens of pA, and the coupling
made ngspice take about 26 Newton iterations a step during the 10 ms ramp (19.5 minutes for the
tt run against 76 s for the schematic). The divider is now two devices and SEN's bus starts
right of it.

Test multiplexer
----------------

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Net
     - Guessed (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - TEST
     - 20
     - 86.8
     - IBO 27.8, buf_tp 8.0, VSS 6.3, S4 6.1
   * - vref_sw
     - 5
     - 113.1
     - vref_sw_n 57.2, VSS 16.9, vbe_t 5.6
   * - vref_s
     - 5
     - 41.9
     - vptat_s 11.1, pb 8.5, VSS 6.4
   * - vref_t, vbe_t (timers)
     - 5
     - 38.6, 40.7
     - VSS 25.6, 23.9
   * - pb (pre-charge bias)
     - 5
     - 331.8
     - VDD 76.0, VSS 56.2, vref_on_n 54.9, vref_on 54.3
   * - buf
     - 5
     - 57.8
     - VSS 18.3, buf_tail 14.1, vbe_on 8.7
   * - S4
     - 20
     - 50.4
     - dump_on 16.9, VSS 10.0, ts2_p 7.0, TS2 2.0
   * - IBIAS, IBO
     - 20
     - 62.4, 69.7
     - IBO to IBIAS 27.4, IBO to TEST 27.8

The tap string nodes extract at about 1 fF each, alike over the strings. S4, the drain of the
core's MPB, first ran on a trunk between TEST's and the decode lines', with 6.1 fF to TEST and
23 fF to ``vbe_on_n``. Charge put on S4 flows through MPBC into VREF, so a pad charged to VDD
moved VREF by 7.0 to 7.4 mV more than a discharged one (row ``testmode_charged_pad``, limit
1 mV). S4 now runs on the outermost trunk beside the VDD trunk, and its coupling to TEST is under
1 fF. What is left is to the pull-down's own gate ``dump_on`` and to the TS2 select line, which
move only at a select.

Rows that moved
---------------

The clean-clone CI run at commit 293f686 simulates the core, CTAT stage, start-up and both trims
as extracted and the test multiplexer as its schematic. Against the CI run at commit c20fd55,
where only the core was extracted, these rows moved by more than a tenth of their margin to the
nearest limit of the specification:

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 38

   * - Row (corners)
     - Before
     - Now
     - Reason
   * - Mean VREF shift under 1 MHz ripple, mV (tt, ss_cold, ff_hot)
     - 0.063, 0.051, 0.006
     - 0.449, 0.512, 0.266
     - Not isolated by a run. The extracted gate lines now carry coupling to nodes other than
       their rail (GT 440 fF to the B nets, GP 15 fF to S4, GP and GC 5 fF to each series node
       of the bias trim), which rectify a supply edge as a VGS ripple would. Still under the
       stretch limit of 2 mV
   * - Largest TC-trim step, mV (tt, ss_cold, ff_hot)
     - 0.762, 0.757, 0.769
     - 0.754, 0.743, 0.764
     - The TC trim's copy of IP is now drawn as the core's two halves, as the core's own
       devices are, so the copy no longer carries 1 % more than the core's unit
   * - TC-trim step 63 to 64, mV (tt, ss_cold)
     - 0.760, 0.753
     - 0.751, 0.740
     - As the largest step
   * - TC-trim span down, mV (tt, ss_cold)
     - 48.7, 48.3
     - 48.2, 47.5
     - As the largest step; the margin to 45 mV falls by a fifth at ss_cold
   * - TC-trim span up, mV (tt, ss_cold)
     - 47.8, 47.4
     - 47.3, 46.6
     - As the largest step; 1.6 mV is left to 45 mV at ss_cold
   * - Model's TC-trim span down / up, mV (tt, ss_cold)
     - 48.8 / 48.0, 48.4 / 47.6
     - 48.3 / 47.5, 47.6 / 46.8
     - The model takes its trim ratios from the TC-trim block bench, so it follows the circuit
   * - IBIAS error after trim, % (tt, ss_cold)
     - 2.02, 0.69
     - 1.01, 1.54
     - The bias trim's copies of IP and IC are drawn as halves, which moves the untrimmed
       IBIAS and so the code that the procedure picks
   * - Untrimmed VREF sigma over mean (tt)
     - 0.0119
     - 0.0097
     - Each half of a split copy draws its own mismatch, and every sample is now solved from
       the supply ramp. The same 30 seeds

No other row of the whole reference moved by a tenth of its margin. The loop's phase margin
moved from 61.3° to 60.3° at tt and the TC after trim from 8.1 to 11.1 ppm/°C at ff_hot, both
under a tenth of their margins.
