Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second reading of
the plan added two cases. The table keeps each finding that held, in the terms of this design,
with the bench or row that covers it now or the step that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Supply ripple rectified in MPC but not in filtered IC copies, so b drops and VREF falls
       20 to 100 mV
     - high
     - MPC and every IC copy sit on the one gate line GC, bypassed only to VDD, with nothing
       between them
     - ``ripple`` at every corner prints ``ic_ratio_shift_pct``, held under 0.4 % by the row
       ``ripple_copy_ratio``
   * - 2
     - A 27 C trim to a fixed VREF is not a zero-TC trim when b, the amplifier offset or the
       pair differ from nominal
     - high
     - The trim procedure computes each part's zero-TC code from TEST readings. Until it
       exists, ``tc`` and ``bias_trim`` trim to the typical zero-TC VREF
       (``benches/tc_target.txt``)
     - Pending: trim procedure and the model's trim-yield Monte Carlo
   * - 3
     - ngspice drops the string's temperature coefficient, which moves the silicon zero-TC
       point
     - high
     - ``tc`` scales each segment's body length by the kit's tc1 and tc2 at every
       temperature and prints ``tc_plain_ppm`` beside ``tc_ppm``
     - ``tc`` prints ``segment_tc_error_pct`` (row ``restored_segment``, a lone segment within
       1 %) and ``restored_shift_70c_mv``
   * - 4
     - VREF and IBIAS never reach a pin, so a trim can't read them
     - high
     - TEST_SEL codes 100 (VREF) and 101 (IBIAS steered to TEST)
     - ``testmode`` rows ``testmode_read_vref`` and ``testmode_read_ibias``
   * - 5
     - A Miller capacitor across MPC gives a right-half-plane zero that caps the phase margin
     - high
     - No Miller capacitor. A 3.2 pF MIM from GC to VDD makes GC the dominant pole
     - ``loop`` at every corner, rows ``loop_phase_margin`` and ``loop_gain_margin``
   * - 6
     - A narrow TC-trim LSB shifts with width-dependent threshold, so the up-span fails at
       a corner
     - medium
     - Every trim unit and every GT diode unit is the same ``pfet_01v8`` w=2 l=20 and the
       fold ratios are counts, so the step follows ROUT·IP/244 at each corner
     - ``tc_trim`` at every corner, with ``carry_step_mv`` held by ``tc_trim_carry``
   * - 7
     - Start-up leakage at ff and 70 C moves VREF by up to 2.5 mV where a 27 C trim can't see it
     - medium
     - The injector is a long ``nfet_01v8`` held at VGS near zero after release
     - ``startup`` prints ``startup_off_pa`` at every corner, row ``startup_off_current``
       (20 pA)
   * - 8
     - Benches report from a false or unsettled state (fallen-back ``.op``, zero-current
       ``.op``, a cut-short run keeping an old measure)
     - medium
     - Decks that start from ``.op`` fail outside the conducting window of VREF and supply
       current. Records are written with ``wrdata`` and measured in Python, which fails on a
       record that stops short of its end time. The ripple deck runs at reltol 1e-5, where
       its sub-mV figure no longer follows the solver, and fails a step over its maximum
     - ``tests/test_post.py``: a cut-short second start-up run, a false 10 us state, a
       cut-short ripple run and a ripple step over the maximum all fail. Pending: the
       planted fault that disables the start-up
   * - 9
     - Pad and meter capacitance on VPTAT shorts R1 + R3 and lets the core oscillate
     - medium
     - Each voltage tap passes 20 string units (10 MOhm) before its transmission gate
     - ``testmode`` at every corner, with 50 pF and 10 GOhm on TEST. It reads each tap and,
       in place of a loop gain, selects VPTAT onto a discharged pad and checks VREF 5 ms
       later (row ``testmode_vptat_recovery``)
   * - 10
     - A false state after the 10 us ramp passes every start-up row when each error is taken
       against its own run's settled value
     - high
     - Both errors are taken against the settled VREF of the 10 ms run, and each run must
       settle (last 10 ms under 0.1 %) inside the conducting window
     - ``startup`` at every corner; ``tests/test_post.py`` case with the 10 us run settled at
       0.2 V
   * - 11
     - Readings at 27 C can't separate a·IP from b·IC, so a 1 % IP copy error with a 0.8 %
       IC copy error leaves about 36 ppm/C that no code change shows
     - high
     - Not built yet. The trim procedure must read VREF with the b·IC copy switched out of
       ROUT through a spare TEST_SEL code, and the residual mirror error enters the TC budget
     - Pending: trim procedure (with the spare test code in the test multiplexer)
