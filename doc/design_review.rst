Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second reading of
the plan added two cases (findings 1 to 11). The first landing was then run outside its three
corners and under mismatch, and read again (findings 12 to 19). The changes that repaired it in
the start-up, the test multiplexer and the bias-trim switches alter the architecture, so they
were read by a reviewer with no part in them before they landed (findings 20 to 24), and the
crossing runs added finding 25, the logs of a CI run finding 26 and the complete mismatch run
finding 27. The TEST_SEL 110 reading through the core's new port S4, the trim procedure and the
model were read by a reviewer with no part in them, by reading and hand calculation with the
model's own equations (findings 28 to 33). The plan for drawing every leaf block was read again
(findings 34 to 46), and the start-up's new hold was read by a reviewer with no part in it
before it was drawn (findings 47 on). The table keeps each finding that held, in the terms
of this design, with the bench or row that covers it now or the step that brings it.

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
   * - 12
     - The tc bench restores 1.68 times the original model file's resistor coefficient
       (tc1 = -2.47e-3 at every corner), and the lone-segment check passes by construction
     - high
     - ``tc`` parses tc1, tc2 and var_mult from the kit's model files for the corner, checks
       the lone segment against the head and body resistance computed apart from the parsed
       values, and trims to the zero-TC VREF found again at tt (0.497327 V); rs in the
       continuous card is the sheet resistance (2000, 2300 and 1700), so that card gives
       tc1 = -2.47e-3 at typical; the benches use the original file's -1.47e-3
     - ``tc`` at every corner (rows ``restored_segment``, ``ibias_restored_0c`` and
       ``ibias_restored_70c``), ``tests/test_resistor.py``
   * - 13
     - Benches print from false DC points at sf, at ss 0 C 1.98 V and with the passives
       crossed, and tc stops under mismatch with "out of range for ^"
     - high
     - Every point of tc, bias_trim, tc_trim, mismatch, compliance, psrr and loop is checked
       for conduction, and a false or crashed point is solved again from a supply ramp with
       gear, in ten 10 us segments with a 10 us maximum step, tried again as a 1 ms ramp and
       then with a 2.5 us step if it does not settle. psrr and loop then set every node of the
       ramp's end as a nodeset for their operating point and AC runs. testmode solves a false point again from the checked
       code-000 point
     - ``make crossings`` and ``make mismatch-tc`` (46 points re-solved in 50 samples, all
       conducting); ``tests/test_tc_trim.py`` (a sweep with one false point),
       ``tests/test_tc.py`` (ramp attempts), ``tests/test_ac.py``
   * - 14
     - The settled start-up record alternates from step to step under trapezoidal
       integration, so the digits of ``error_10us_pct`` are noise
     - medium
     - The startup bench integrates with gear and fails a settled window that alternates
     - ``startup`` at every corner; ``tests/test_post.py`` alternating and clean records
   * - 15
     - VREF reaches 1.1 to 1.9 V during a 10 us supply ramp because the injector opens every
       PMOS copy
     - medium
     - The start-up injects 27 to 40 nA into MN1's diode NG and releases on a comparison of
       IP/10 from GP with (IP + injection)/40 from MN1; an off lvt nfet leaks its sense node
       low so that a dead core with the supply up is enabled again
     - ``startup`` rows ``startup_vref_peak_10us``, ``startup_vref_peak_10ms`` (0.6 V) and
       ``startup_settle_10us``, ``startup_settle_10ms`` (10 ms) at every corner; the planted
       fault ``tests/faults/startup_disabled.patch`` fails ``startup_10us``
   * - 16
     - A charged TEST pad disturbs the core for milliseconds when the next tap is selected
     - high
     - When a tap is selected, the tap switch is held open for about 0.8 ms while a follower
       drives TEST to VBE or VREF, or the discharge switch pulls it to 0 V for VSUB and VPTAT.
       Codes 000 and 111 discharge TEST, and 110 reads VREF as 100 does. The README gives
       the wait after each code
     - ``testmode`` with the pad precharged to 0 V and to VDD before each code, row
       ``testmode_select_error`` (1 mV 5 ms after any select)
   * - 17
     - The bias-trim switches never turn fully on, so IBIAS falls 1.8 % at 1.3 V (tt)
     - medium
     - Each switch sits in its unit's source with VSG = VDD; the units share one drain
       under an lvt cascode on its own bias line. 14 fixed units put the range's high end at
       1.379
     - ``compliance`` at every corner, row ``ibias_compliance`` (1 %); ``bias_trim`` rows
   * - 18
     - A fixed-target 27 C trim fails under mismatch (2 of 10 samples over 75 ppm/C)
     - high
     - Not repaired in this step: the trim procedure must find each part's own zero-TC code
       from 27 C readings. ``make mismatch-tc`` prints the fixed-target and own-code TC of
       every sample
     - ``make mismatch-tc`` on the extracted core: after the fixed-target trim 7 of 30 tt
       samples (198 ppm/C worst) and 1 of 10 ss_cold samples are over 75 ppm/C (mismatch runs
       in the design notes). Pending: trim procedure
   * - 19
     - Weak-inversion copy errors carry a TC that 27 C readings can't see
     - medium
     - MN1 and the eight MN2 units are common-centroid with dummies, and MP1 with MP2 and MPB
       with MPC share a centroid in one PMOS array in the drawn core
     - Own-code TC of ``make mismatch-tc`` on the extracted core: 3.9 to 7.9 ppm/C on 30 tt
       samples, 5.0 to 8.6 on 10 ss_cold and 3.4 to 6.4 on 10 ff_hot (mismatch runs in the
       design notes). Pending: the model's copy errors as threshold offsets
   * - 20
     - testmode and compliance would pass an operating point that fell back to a transient
       one, if it landed inside the conducting window
     - low
     - ``post.py`` fails a deck log in which an operating point fell back to a transient one
     - ``tests/test_post.py`` (a log with the fallback)
   * - 21
     - ``testmode_select_error`` passes a broken pad pre-charge: the first timer left VREF
       67 mV off during the select and 0.50 mV off at 5 ms
     - low
     - testmode prints how much further VREF moves after a select from a pad at VDD than from
       a discharged pad, over every code
     - Row ``testmode_charged_pad`` (1 mV) at every corner
   * - 22
     - Every select runs from code 000, so a circuit whose timer did not reset on a change from
       one tap to another, or out of 101, would pass
     - low
     - Not built: live selects from another tap and from 101 cost about 15 s each on a bench
       already over its time aim
     - Pending: ``testmode_live_select``
   * - 23
     - A TC_TRIM step with TEST_SEL at 100 gets no pre-charge; the pad follows through about
       19 MOhm into 50 pF (about 1 ms), about 7 ms to a tenth of a trim step from code 0 to 127
     - low
     - The wait is stated in the README; the trim procedure must allow it or select 000 and
       100 again
     - Pending: trim procedure
   * - 24
     - 13 to 21 pA flow from the multiplexer into the pad, so VSUB reads 0.12 to 0.20 mV high
       (1.1 to 1.6 %)
     - low
     - Stated in the README; the trim procedure must weigh the VSUB reading for it
     - ``testmode`` read-error rows; pending: trim procedure
   * - 25
     - At fs 27 C the core stays dead for 16 ms after a 10 ms ramp: the start-up's sense node
       sits between two off devices, and the PMOS leak wins
     - high
     - A chain of diodes from VDD holds the sense node toward injection with 33 pA to 4.4 nA,
       which a full unit copy of IP on GP overcomes once the core conducts
     - ``make crossings`` (startup at fs_27); ``startup`` at every corner. Pending: the
       start-up current after release, over 1 nA at ff_hot
   * - 26
     - Under signoff's hsa mode the DC points of the benches fell back to gmin stepping
       (tc_trim at 103 of 128 codes at tt), because the powered-down pre-charge buffer rested
       on leakage alone
     - medium
     - A reset NMOS holds the buffer output at VSS while the buffer is off
     - ``tc_trim`` and ``testmode`` at tt (design failure notes, floating test buffer). Pending:
       the sweep still needs about twelve times the Newton iterations of a plain run, and
       takes gmin steps at 4 to 128 codes at the crossings (crossing runs in the design notes)
       and under mismatch, where it stopped 2 of 10 tc_trim samples
       (``mismatch_tc_trim_runs``)
   * - 27
     - Under mismatch the TC trim steps by 0.81 to 1.11 mV at the carries of the binary array
       (8 of 8 tt samples over 0.8 mV)
     - high
     - Not repaired in this step: with seven bits and a ±45 mV span the nominal step can't go
       below 0.709 mV, so the unit and gain errors need a finer step (an eighth bit, or
       thermometer-coded upper bits), which changes the TC_TRIM port and needs the architecture
       review
     - ``make mismatch-tc`` (tc_trim on 10 tt samples, design failure note "TC trim steps under
       mismatch"). Pending: ``mismatch_tc_trim_step``
   * - 28
     - The trim procedure scaled the part's departure from the design's dV as PTAT, but the
       pair and the core mirror offset dV by a fixed amount: a part with dV 1.5 mV high was
       trimmed to 42 ppm/°C where its own code gives 5.3. The mirror MP1 : MP2 sets most of it
       (sigma about 0.8 mV, beside the 0.22 mV that the plan gave the pair alone)
     - high
     - The departure is split into a fixed offset and a PTAT part by their spreads, the
       mismatch offset from the unit mismatch bench against the process spread of dV over the
       three corners (0.70 fixed at typical). Part of a process departure is now read as
       fixed, which costs a nominal ss or ff part a few ppm/°C
     - ``model`` trim yield at every corner; the procedure's tests (a part 1.5 mV high and
       low); ``make mismatch-tc`` (procedure against own code on the transistors)
   * - 29
     - The test-mode waits are stated to a 1 mV settling bound, where the procedure's readings
       need about 0.2 mV: 1 mV on the b·IC-out reading moves the pick by 2 to 3 codes
     - medium
     - Not repaired: the datasheet asks for 10 ms after each select for a trim reading, an
       estimate from the pad's 1 ms time constant, not a simulated figure
     - Pending: ``trim_reading_wait``
   * - 30
     - Code 110 was characterised at TC code 64 only, but the procedure reads it at code 0,
       where VREF at 110 is about 0.18 V at tt and lower at ss_cold
     - medium
     - The tc bench reads 110 at code 0 at every corner and its row holds the TEST reading
       against the node to 1 mV. The waits and the follower's offset at code 0 are not run
     - ``tc`` row ``tc_read_vref_b_out_0``. Pending: ``trim_reading_wait``
   * - 31
     - Simulator artefacts stated as device figures: the trim array's 63 pA out of VREF at
       code 0 and the S4 pull-down's 1.4 pA are ngspice's gmin of 1e-12 S across the junctions,
       which the procedure read as a 0.11 % loss on both copies
     - low
     - The model carries the array's load as a conductance measured by its block bench, the
       procedure divides it out as the simulations' load on VREF, and the texts call it gmin
     - ``model`` at every corner (like-for-like agreement)
   * - 32
     - Errors common to both copies, a ROUT ratio error and the trim array's gain, read as
       copy errors or not at all: ROUT 1 % long picks code 69 against 65
     - low
     - The array's gain error now falls as 1/T like the copies'. A ROUT ratio error is left: the
       Monte Carlo with every error drawn keeps its yield within 0.5 % without it
     - ``model`` trim yield
   * - 33
     - Pending list, README and results table stale after the change
     - low
     - Updated from the CI run of the landing
     - CI on a clean clone
   * - 34
     - The drawn core split every W=20 PMOS into two w=10 halves, which LVS merges, while every
       copy of GP and GC in the other blocks was one w=20 device. In weak inversion two halves
       carry about 1 % less than one whole device (tt, VSG 0.4 V), so IBIAS moved from 19.23 nA
       on the schematic to 19.42 nA extracted and the TC-trim step from 0.7546 to 0.7623 mV
     - medium
     - Every copy of GP or GC in every block is drawn from the core's w=10 l=20 cell, and every
       schematic writes the two halves as two devices, the core's own included
     - LVS of every drawn block in its analog configuration
   * - 35
     - The core's met2 bundle coupled the gate lines to each other and to nets of the other
       rail: GP to GC 30 fF, GPC to NG 27 fF, X to VREF 19 fF, and the loop's phase margin fell
       from 62.9° to 61.3° at tt
     - low
     - The global tracks run NG beside VSS and the PMOS gate lines beside VDD, with a rail wire
       between every two lines of different reference and a VDD wire between the two PMOS rows'
       gate lines. Extraction now gives GP to GC 15.9 fF, GPC to NG 16.9 fF and X to VREF
       14.0 fF (``signoff extract`` of the core at commit 293f686). NG to VPTAT stays at 28 fF, because it is
       MN2's own gate-to-source overlap
     - ``loop`` and ``ripple`` on the extracted core in the CI run
   * - 36
     - Met3 trunks covered the bodies of string units 1, 2, 7, 62 and 63 and not their matched
       partners, and metal over a poly body shifts it by an amount the kit does not model
     - medium
     - X, VREF, VPTAT, VSUB and the bottom VSS track leave the string on met2 below its heads and
       rise on met3 beyond its right end. A reading of the GDS with KLayout finds no met2, met3
       or met4 over any body, and the same 0.014 um² of head metal on each of the 65 units
     - LVS and DRC of the core; the reading of the GDS (``layout/weyref_core.tcl`` comments)
   * - 37
     - The IP is not yet a hard macro: no outline, pin map, LEF or Verilog stub, no supply
       current at the crossings, power-up behaviour, AC ripple on VREF, decoupling advice or
       absolute limits in the datasheet, a layout picture without pin names or scale, and two
       sets of test-mode waits
     - high for integration
     - Every leaf block is drawn. The README gives each block's area and one picture of the
       drawn blocks with port names and a scale bar, and keeps one set of waits. The macro, its
       LEF, Verilog stub and pin table with absolute limits come with the macro
     - The macro's step and its configuration
   * - 38
     - The trim procedure divides every copy gain by a VREF load that is ngspice's gmin across
       the trim array's drains, and reads IBIAS with TEST held at the part's own simulated load
       voltage, which a tester can't know
     - low
     - Not repaired in this step
     - Pending: the trim procedure's step
   * - 39
     - The restored-segment row compares the length-scaled segment with a resistance computed
       from the same parse of the kit's coefficient, so a wrong parse passes
     - low
     - Not repaired in this step. The fix is a plain resistor carrying the kit's tc1 and tc2,
       which ngspice applies itself, as the reference
     - Pending: the trim procedure's step
   * - 40
     - The mismatch deck had no post step, so the deck-log check never read its log for an
       operating point that fell back to a transient one
     - low
     - ``benches/post.py mismatch`` checks the log of every sample
     - ``mismatch`` (row ``vref_sigma``); ``tests/test_post.py`` fallen-back and clean logs
   * - 41
     - The TC row is met on nominal parts (6.8 to 8.1 ppm/°C), while the project's mismatch
       run leaves tt sample 24 at 78.0 ppm/°C and an unseen draw of 16 samples one at 63.2
     - medium
     - Not repaired in this step: the eighth bit and the procedure that holds every part
     - ``make mismatch-tc``; pending ``mismatch_tc_procedure``
   * - 42
     - loop, psrr, tc and bias_trim named only the core in ``cell`` and added the other blocks
       from ``spice/``, so a drawn block would still be judged as its schematic
     - high
     - Every command bench names the six leaf blocks in ``cell``, and the scripts stop with an
       error when a block is missing or when a block with a layout key in the configuration
       arrives without Magic's extraction note
     - ``tests/test_tc.py`` (a drawn block given as a schematic, a block left out, and the
       schematic run); every command bench in the CI run
   * - 43
     - "Every part under 40 ppm/°C" contradicts the budget: the amplifier's offset drift and
       the pair's ΔVT give about 21 ppm/°C at 1σ, invisible to 27 °C readings
     - high
     - Not repaired in this step: the aim of every part under 75 and 95 % under 40, and the
       model's yield by error source, come with the eighth bit
     - Pending: ``mismatch_tc_procedure``
   * - 44
     - A release current under 1 nA could not coexist with the fix of finding 25: the start-up
       drew 0.87 nA at tt and 6.1 nA at ff_hot after release, because its hold came from a
       diode chain that follows supply and temperature
     - high
     - The plan scaled the chain, detector and NG divider down about eight times. Under the
       kit's combined models no MOSFET is longer than 20 um, and the forty-deep stacks that
       this takes lose their current to ngspice's gmin at every junction (1 pA each), so the
       chain fell twenty times at fs 27 °C but only eight at ff_hot, and the hold lost to the
       detector's leak at fs 27 °C (core dead for 28 ms after a 10 ms ramp). The hold is now an
       off copy of a quarter of the detector (two halves in series, gates at VDD) mirrored
       twice onto the sense node, so it follows the detector's leak over process, temperature
       and supply. The detector is IP/16, eight halves in series, and the NG divider stays at
       1/80 of MN1. The drawn start-up draws 0.18 to 0.60 nA once the core runs at the five
       corners (``signoff run signoff/weyref_startup.toml`` in the clean-clone CI run at
       commit 293f686, extracted start-up)
     - ``weyref_startup`` configuration at five corners: ``startup_slow_ramp``,
       ``startup_fast_ramp``, ``startup_release``, ``startup_injector_off``
   * - 45
     - With eight bits the trim gate line GT would take twice as long to charge at power-up
     - medium
     - Keep GT's charging current to capacitance ratio when the array is widened
     - The eighth bit's step; ``startup_10us`` at every corner
   * - 46
     - An eight-bit array with a switch on every unit would make CI too slow
     - medium
     - One switch a bit sized by its weight, with both long benches timed before landing
     - The eighth bit's step; CI time on a clean clone
   * - 47
     - In a dead core that creeps (tt, 70 °C, 1.98 V, GP 88 mV under VDD, NG 0.13 V, injector
       held off), the detector carries its mirrored share of the core's leak as well as its own
       off current, while its off copy carries only the latter: hold against detector 1.30 at
       SEN = VDD/2 and 0.98 at 0.1 V with four sinks. Not a failure in a ramp, because the
       injector is on before GP leaves VDD, but a core left alone starts only after about 19 ms
     - medium
     - The hold now carries about 7 times the detector's own off current (two halves in
       series leak 3.1 to 3.8 times what eight do, and two sinks double it), against 4 before;
       the comment beside the hold says why
     - ``make crossings`` for the startup bench, with tt and fs at 70 °C and 1.98 V added to
       the crossings
   * - 48
     - The hold at the cool corners is mostly ngspice's gmin across the off copy's last drain:
       with ``gmin=1e-15`` the copy falls from 1.82 to 0.117 pA at tt, and hold against detector
       from 8.8 to 3.25 (tt), 4.0 to 3.39 (fs 27 °C) and 6.5 to 2.72 (sf, 70 °C, 1.98 V). It
       stays above one at every dead corner run
     - low
     - Stated here and in the design failure notes. The hold's margin at the corners where
       the detector leaks most (fs and ff at 70 °C) is the off copy's own current
     - The reviewer's dead-core decks; ``startup`` at five corners
   * - 49
     - The release current is highest at fs, 70 °C, 1.98 V, outside the start-up's corners:
       0.398 nA with four sinks, most of it the sinks
     - low
     - Under the limit. The crossing is added to ``benches/crossings.toml``, and the sinks
       now draw twice the hold copy's current, not four times the eight-deep copy's
     - ``make crossings`` for the startup bench
   * - 50
     - Dead-core decks at ss and ff, 0 °C, 1.98 V landed on the behavioural string's false
       points (VREF 1.98 V, mA from the supply)
     - low (bench)
     - None for the start-up; the startup bench itself settled there
     - ``make crossings`` (ss at 0 °C and 1.98 V)

The same reading found no fault in the S4 path itself. The pull-down holds S4 under 1 mV at
1.62 V and ss, MPBC is reverse-biased by 0.36 to 1.26 V at 110, S4 adds no capacitance to a
gate line, MPB keeps 0.50 V of headroom at ss_cold, and the pull-down can only remove b·IC, so
the VREF peak at power-up can only fall. The procedure's consistency checks stopped none of
20,000 good model parts at tt.
