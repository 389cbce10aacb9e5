Design failures
===============

Each entry gives the failing run, its cause and the fix that is in the design now, or says
that it is not repaired yet.
Each says whether its figures are from the schematic or from the extracted core. Entries
before the drawn core are from the schematic.

Start-up stuck behind closed cascodes
-------------------------------------

``signoff sim signoff/weyref.toml startup --corner ss_cold``: VREF rose to 1.5 V
and the supply current to 1.8 uA for 12 ms after the 10 ms ramp, so the error
10 ms after the ramp was 199 %. The injector pulled the core's PMOS gate line GP
low, but the cascode gate line GPC stayed near VDD because MN2 was still off, so
the cascodes blocked every mirror branch and NG stayed at ground. The injector
now pulls GPC low. That opens the cascodes and, through the MP2C diode, pulls GP
down as well. The three corners then meet both start-up rows.

TC trim gate line settling for 20 ms
------------------------------------

``startup --corner tt`` with the first TC trim: 4.8 % error 10 ms after the 10 ms
ramp and 9.4 % after the 10 us ramp. The trim gate line GT was charged by IP/16,
about 1.3 nA, into some 28 pF of array gate, so VREF settled only after about
20 ms. The fold now gives IP/4 into 61 diode units of half the former gate area,
which settles GT within a few ms, and both start-up rows read under 0.001 %.

Supply rejection set by MN2's drain
-----------------------------------

``psrr --corner tt``: 36.1 dB at 10 Hz. VPTAT moved 3.3 mV per volt of VDD
because MN2's drain sat on GPC and followed the supply, and drain-induced
barrier lowering in MN2 changed the beta multiplier's current. An lvt NMOS
cascode with its gate on NG now holds MN2's drain, and the same bench reads
53.5 dB.

TC trim span short after the cascode
------------------------------------

``tc_trim --corner tt``: after the MN2 cascode, IP fell and the span from
code 64 up was 45.06 mV against the 45 mV limit. The trim diode now has 61
units instead of 64, so that one unit carries IP/244, and the mean step is
about 0.75 mV at typical.

False DC operating points
-------------------------

``mismatch --corner tt`` (sample 7) and ``testmode --corner tt`` (code 010):
``.op`` landed on points with 227 uA of supply current and VSUB at -2314 V.
The kit's behavioural ``res_xhigh_po`` lets the DC solver settle on such points.
The bench fixture now sets ``.nodeset`` hints on the core's nodes, and every
deck that starts from ``.op`` still fails when the point lies outside the
conducting window of VREF and supply current.

TC trim units and switches
--------------------------

In the first cut of the TC trim at tt, lvt array units ran 10 % high against
their diode because the diode's drain sat 1 V closer to the source than the
array's. The units are ``pfet_01v8``, whose larger VSG brings the two drain
voltages together. A single l=20 NMOS fold output ran 12 % high for the same
reason, so each fold unit carries an lvt l=1 device on top. One switch a bit
gave each bit a fixed junction leakage, which made the 63 to 64 step 0.809 mV
at ff and 27 C. There is now one switch a unit, so the leakage scales with the
bit weight.

Bench faults
------------

``tc --corner tt`` first gave the same box TC at three codes, and a restored
curve with no VBE curvature. The ngspice ``reset`` that applies a new resistor
factor also drops an earlier ``alter`` and the deck's own temperature. The
bench now sets the code with ``alterparam`` and the temperature with
``option temp`` after each ``reset``.

Plain TC sweep on a false point
-------------------------------

``signoff run signoff/weyref.toml`` (whole run, schematic): the tc bench gave no
``tc_ppm`` at tt and ff_hot because its plain sweep, the one without the
restored resistor coefficient, landed on a false point at one temperature
(tt at 35 C: VREF 1.797 V and 221 uA; ff_hot at 5 C: VREF 1.977 V and 370 uA),
with the string's nodes down to -2309 V at VSUB. The sweep set its code with
``alter`` and went on from the previous temperature's point. Solving each point
afresh after a ``reset`` did not help: ``tc --corner ff_hot`` still landed on the
same point at 5 C, and a ``dc temp`` sweep in 0.25 C steps landed there at 3.5 C
alone. The hints then covered only the core's nine nodes. The bench now takes
every node voltage of the reference at the corner's 27 C point and sets them all
as hints for every later solve; ``tc --corner ff_hot`` then solved every point
(14.6 ppm/C), and a point outside the conducting window still fails the bench.

Ripple shift set by the solver's tolerance
------------------------------------------

``signoff sim signoff/weyref.toml ripple --corner tt`` at ngspice's default
reltol of 1e-3 gave a mean VREF shift of 1.05 mV with a 35 ns maximum step;
copies of the same run gave 0.43 mV at 70 ns, 1.39 mV at 17.5 ns and 0.81 mV at
250 ns. The figure followed the step, not the circuit. Each Newton solve stops
within reltol of VREF, some 0.5 mV, and these residuals do not average out over
1000 supply edges. Copies of the tt run at other settings read:

======================  ==============  ================
Settings                shift (mV)      run time (min)
======================  ==============  ================
reltol 1e-4, gear       0.112           11 to 12
reltol 1e-5, gear       0.0019          25 to 26
reltol 1e-5, trap       0.0010          25
reltol 1e-5, gear,      0.0058          18
trtol 50
======================  ==============  ================

Steps of 100, 250 and 500 ns gave the same figure at each reltol, because the
truncation error holds the step near 100 ns. The circuit's own shift is a few
uV, uncertain by about 0.01 mV going by the spread at 1e-5; no run at 1e-6 was
made. The deck now runs at reltol 1e-5, gear, trtol 50, and ``post.py ripple``
fails a record with a step over the deck's 250 ns maximum. The earlier 1.05,
1.55 and 0.72 mV at tt, ss_cold and ff_hot were solver error. The start-up
bench at tt reads the same VREF, IBIAS and 10 ms error at reltol 1e-5, and a
10 us error of 0.00000 % in place of 0.00185 %, so it stays at the default.
Times are from runs with two to four other ngspice runs alongside on this
machine.

Ripple bench time
-----------------

The ripple bench has to integrate 500 us of 1 MHz ripple through the whole
reference: 582 MOSFETs (355 in the TC trim, 131 in the bias trim, 64 in the test
multiplexer) and 85 behavioural ``res_xhigh_po`` units. Loading the matrix took
43.6 s of 57.3 s for a 60 us copy of the tt run; device evaluation sets the time.
Attempts to bring one corner under 3 minutes:

1. Solver options at the default reltol (KLU, sparse, bypass, gear): no gain.
2. A 250 ns maximum step at the default reltol: 40 % less time, but a different
   figure (0.81 in place of 1.05 mV), which showed the figure was solver error.
3. One switch a bit in the TC trim in place of one a unit (582 to 462 MOSFETs):
   26 % less transient time, but the 63 to 64 step in ``tc_trim --corner ff_hot``
   rose from 0.762 to 0.786 mV against the 0.8 mV limit; reverted.
4. trtol 50 at reltol 1e-5: a quarter to a half less time than trtol 7 (tt 18
   against 26 min, ss_cold 13.5 against 23.6, ff_hot 22.3 against 30.0), with
   the shift moved by at most 0.004 mV (ss_cold 0.0094 against 0.0073 mV, ff_hot
   0.0041 against 0.0018 mV); kept.

A converged figure costs 13 to 22 minutes at one corner here, and the bench's
time-out is set to 60 minutes.

Resistor coefficient restored at 1.68 times the original model file's
---------------------------------------------------------------------

The tc bench restored tc1 = -2.47e-3 at every corner. That value is what the continuous
library's ``res_xhigh_po`` body card writes, -1.47e-3 - 5e-7 x rs, at typical resistors: rs in
the continuous card is the sheet resistance (2000, 2300 and 1700), so that card gives -2.47e-3
at typical; the benches use the original file's -1.47e-3. The original model file of the device
writes -1.47e-3 - 5e-7 x var_mult x rsheet, and var_mult is 0 at typical resistors and +-0.15
at res high and low, so its tc1 is -1.47e-3, -1.62e-3 and -1.32e-3. The lone-segment check used
the same constant as the restoring code, so it could not fail. The bench now parses the body
and head coefficients from the original model file and var_mult from the kit's corner file
(``weyref/resistor.py``), and the segment check computes the head and body resistance from the
parsed values by a separate path. The zero-TC target found again at tt is 0.497327 V. With the
original file's coefficient, ``signoff sim signoff/weyref.toml tc`` on the schematic reads
9.17, 20.79 and 22.24 ppm/C at tt, ss_cold and ff_hot (codes 64, 68 and 61), where the constant
-2.47e-3 gave 8.3, 13.3 and 14.6. With the old target and the original file's coefficient tt
read 42.45 ppm/C.

An earlier version of this note read rs in the continuous card as var_mult x 2000, and the
README and the datasheet then called the original file's value the coefficient that ngspice
drops from the library the sign-off loads. Both values are the kit's, and the specification
names neither; the documents now name the original file's value behind every TC figure and give
the continuous library's value beside it. Their statements on that value (75 ppm/°C still met at
the three corners, the 40 ppm/°C stretch missed at tt and ss_cold, over 300 nA from the supply
at ff_hot) come from one run of the whole reference with all six blocks extracted and the
continuous value restored in the same way, made outside the project's benches; no bench or
configuration of the project restores that value, and none of its recorded runs gives those
figures.

False DC points in the trim sweeps
----------------------------------

``signoff sim benches/crossings.toml tc_trim --corner sf_27`` on the schematic before the
repair: one code of the sweep landed at VREF 1.79 V with 1.39 mA through the supply and VSUB
at -2550 V, and the largest step read 1332.5 mV. Node hints do not prevent these points. Every
point of the tc, bias_trim, tc_trim and mismatch benches is now checked for conduction (VREF
0.3 to 0.7 V and supply current 50 to 600 nA, and in tc, bias_trim and tc_trim also VSUB and
VPTAT from -0.05 to 0.8 V), and a false or
crashed point is solved again from a supply ramp from zero, run 40 ms with gear and accepted
only if VREF moves less than 5 uV over its last 4 ms. At code 42 the ramp gives 0.480893 V
where a conducting DC point gives 0.480894 V (tt, extracted core, the sweep's loop forced to
re-solve that code). The first version of the re-solve loop in the tc_trim deck kept its count
in a vector, which the ramp's new plot hid, so the deck died on the first false point;
the count is now a shell variable. An ngspice pseudo-transient operating point (``optran`` with
a supply ramp) was tried instead of the ramp. At tt it landed on a false point (VREF 1.799 V),
and a copy of the psrr deck with a 10 ms ramp did not finish in 9 minutes, so it is not used.

Trapezoidal ringing in the re-solve ramps
-----------------------------------------

A forced re-solve of the mismatch deck's operating point with trapezoidal integration rang
after the ramp: VREF drifted 13 to 29 uV over the last 4 ms and the supply current read 261
against 215 nA. With gear the ramp gives 0.4969719 V against 0.496973 V from the operating
point (schematic, tt). Every ramp re-solve and the start-up bench use gear.

Ripple probes lost in the extracted core
----------------------------------------

The ripple bench took the MPC current from the drain-current probe of a core device.
Extraction renumbers devices, so the probe no longer exists in the extracted netlist. The deck
now takes the MPC current from the drop across R2 between the core's labelled nodes X and
VSUB, and the IC copy from a device in the bias trim, which stays schematic.

VREF at the rail during a fast supply ramp
------------------------------------------

``signoff sim signoff/weyref.toml startup`` with the first start-up (schematic start-up,
extracted core): during the 10 us ramp VREF rose to 1.774, 1.142 and 1.944 V at tt, ss_cold
and ff_hot, and to 0.748 V during the 10 ms ramp at ss_cold. The injector pulled the cascode
line GPC low, which opened every PMOS copy, the VREF and IBIAS copies included. The start-up
now injects 27 to 40 nA into MN1's diode NG and releases when IP/10 from the core mirror line
GP outweighs (IP + injection)/40 from MN1. The same bench reads peaks of 0.4976, 0.4974 and
0.4985 V after the 10 us ramp and 0.4984, 0.5026 and 0.4992 V during the 10 ms ramp.

Start-up held off with the supply up
------------------------------------

In the first cut of the new start-up, the off GP copy of the release detector leaked the sense
node SEN high, so a core that was dead with the supply already up never enabled the injector:
SEN was still at 1.18 V after 100 ms (ss_cold, a deck started with ``uic``, schematic). An off
lvt nfet now leaks SEN to VSS at about five times the detector's off current (11.6 against
2.1 pA at tt, 205 against 39 pA at ff_hot), and the same run started the core after about
60 ms. A pfet_01v8 of w=0.42 l=20 in the injector stopped ngspice at ss ("Pclm is not
positive"), so the injector devices are w=0.5.

Bias-trim switches never fully on
---------------------------------

``signoff sim signoff/weyref.toml compliance`` on the earlier bias trim (schematic): IBIAS
changed by 1.77, 1.10 and 2.31 % over 0.2 V to VDD - 0.5 V at tt, ss_cold and ff_hot, worst
near the top of the range. Each pfet_01v8 switch sat in series with its unit's drain at a VSG
of 0.79 to 0.89 V, under its threshold of 1.07 to 1.12 V. Each switch now sits in its unit's
source with its gate at VSS when on, so its VSG is the supply (1.62 V against a threshold of
0.95 V at ss_cold) and it drops 16 to 21 uV. The units share one drain under an lvt output
cascode, and the same bench reads 0.066, 0.055 and 0.075 %. The unit count is now 14 fixed
units plus 1, 2, 4 and 8, so the high end of the range is 1.379 at every corner, against
1.3628 before, and 1.375 at worst in a five-sample mismatch run at tt.

Output cascode on the core's cascode line
-----------------------------------------

The first cut of the output cascode took its gate from GPC. GPC follows two core thresholds
against the cascode's one, so the shared drain sat 0.104 V under VDD at ff_hot and 0.346 V at
ss_cold, and at ff_hot the units left saturation (VSD 0.079 V against 0.049 V of saturation
voltage) and the compliance bench read 0.59 %. The cascode line GOC is now set by its own
dense lvt diode on a copy of the NMOS bias line NB, which keeps the drain 0.235 to 0.251 V
under VDD at all three corners (schematic).

Trapezoidal start-up step on a false point
------------------------------------------

With a 10 x 10 um bypass on GOC, a trapezoidal step at 6.77 ms of the 10 ms ramp (startup,
tt, schematic) landed on a false point of the behavioural resistor: string nodes near 3 kV,
the supply current at -8 mA, and VREF settled at 1.789 V. The same deck with gear started
cleanly. The start-up bench now integrates with gear for this reason and for the ringing of a
settled record under trapezoidal steps (a step-to-step swing of the supply current of up to
31 % at tt after the 10 us ramp, 0.00002 % with gear). The bench fails a settled window that
alternates from step to step. The bypass is 20 x 20 um.

Charged TEST pad drives the core
--------------------------------

The earlier test multiplexer charged the 50 pF pad only through each tap's 10 MOhm of string.
On the testmode bench with the pad precharged before each select (schematic, tt), selecting
VREF with the pad left at VDD drove VREF 592 mV off and left it 3.34 mV off at 5 ms; from 0 V
it was 1.26 mV off, and VPTAT from VDD 1.41 mV. When a voltage tap is selected, the multiplexer
now holds the tap switch open for about 0.8 ms at tt while it prepares the pad: a PMOS-input
follower drives TEST to VBE or VREF, and for VSUB and VPTAT the discharge switch pulls TEST to
0 V. The follower keeps following after its switch opens, so that the switch leaks nothing into
the reading. Codes 000, 110 and 111 discharge TEST through a long NMOS. The worst VREF error
5 ms after any select is now 0.0187, 0.0683 and 0.0038 mV at tt, ss_cold and ff_hot.

The first timer, a 1/24 copy of the test-mode bias onto 3 pF, fired after 0.29 ms at tt while
the pad coming down from VDD was still at 0.64 V. VREF then rose 67 mV and was 0.50 mV off at
5 ms. The timer is now a 1/40 copy onto 6 pF, and the follower's bias is raised four times
while it drives. With that raise kept on, code 001 drew 637 nA at tt, so the follower drops to
half its bias once it only follows.

False points with TEST floating
-------------------------------

At ss_cold code 110 landed at VREF 1.617 V with 132 uA through the supply and X at -1528 V,
while TEST and the follower's input floated. Codes 110 and 111 now discharge TEST as 000 does,
and the test-mode bias string rests at VSS when no tap is selected.

Test-mode bench: start state and false transients
-------------------------------------------------

ngspice takes a source's DC value, not its PWL value at t = 0, for a transient's operating
point, so the first select runs started in code 111; the deck now sets both together. With
trapezoidal steps the tester current alternated between 18.0 and 19.7 nA from step to step,
so the deck uses gear. The behavioural resistor gave false starting points at tt and ff_hot, a
false DC point at ss 0 C 1.98 V, and in one long transient a jump at the VBE hand-off with VSUB
at 4 kV. Every select now starts from the checked code-000 point, a false DC point is solved
again from code 000, and a run that leaves the supply range is run again with a 40 us step.

False operating point in the supply-rejection bench
---------------------------------------------------

``signoff sim benches/crossings.toml psrr --corner ss_0_1v98`` (extracted core): the hinted
operating point landed at VREF 1.293 V with -2.24 mA through the supply, and the deck stopped.
psrr and loop are now command benches (``benches/ac.py``). A false point is solved from a 40 ms
supply ramp with gear, every node voltage of the ramp's settled end is set as a nodeset, and
the operating point and AC runs are repeated about it. At ss 0 C 1.98 V the ramp ends at
0.497300 V and 191.0 nA and the bench reads 52.87 dB. Forcing the re-solve at tt gives
53.1199 dB against 53.1198 dB from the hinted point, and the same loop margins.

Start-up held off by leakage at fast PMOS and slow NMOS
-------------------------------------------------------

``signoff sim benches/crossings.toml startup --corner fs_27`` (schematic start-up, extracted
core): after the 10 ms ramp the core stayed dead until about 26 ms, so the bench read
``error_10ms_pct`` 99.43 and ``settle_10ms_ms`` 17.7. With the core dead, the sense node SEN
lay between the detector's off PMOS and the off lvt nfet leaker, and at fs the PMOS leaked
more, so SEN stayed high and the injector never turned on. With the supply held up and the
core dead (a development deck with SEN starting at VDD), the core started on its own leakage
after 29.6 ms at fs_27 and 56.0 ms at ss_cold.

SEN is now pulled down by a deliberate current: three copies of the bottom of a chain of
diodes from VDD (one pfet_01v8 and two nfet_01v8, each five w=0.5 l=20 in series), which sink
0.45 nA at tt, 33 pA at ss_cold and 4.4 nA at ff_hot. The detector is a full unit copy of IP
on GP, against (IP + injection)/80 from MN1. The hold current is at least 3.0 times the
detector's off current (ff, 70 C, 1.62 V) and IP is about 4.3 times the current pulling SEN
down at ff_hot. The bench now reads ``error_10ms_pct`` 0 and ``settle_10ms_ms`` 3.08 at fs_27,
and starts with the supply up take 2.07 ms at fs_27 and 6.56 ms at ss_cold. The chain's
current follows the supply and temperature, so the start-up draws 0.87 nA after release at tt
but 6.1 nA at ff_hot, over the 1 nA of the design rules (listed as pending).

False resistor points in the start-up ramp
------------------------------------------

With the new start-up and a 20 us maximum step, two runs of the 10 us ramp hit false points
of the string: at ss 0 C 1.98 V a 0.38 us step 3.2 us into the ramp landed at VSUB 2.8 kV, VREF
2.07 V and -2.2 mA, and at ss_cold X jumped to -466 V at 155 us and ngspice stopped on "Timestep
too small". The kit's ``res_xhigh_po`` body resistance turns negative at some hundreds of volts
across a segment, so a Newton step that overshoots can find a solution there. The bench now
writes each ramp as ten collinear PWL segments, each a breakpoint, with a 10 us maximum step.

Test-mode bias string out of range
----------------------------------

``make crossings`` (second run, schematic test multiplexer, extracted core): tc_trim stopped
at five of the six crossings on "out of range for ^" inside the test multiplexer's bias string,
five string units between the diode-connected PMOS and VSS that carry no current while the test
mode is off. During the gmin steps of the code sweep the nodes of that string ran off to
hundreds of volts. Clamping the top of the string to VSS when off cleared ff 70 C 1.62 V but
not ss 0 C 1.98 V with the passives low. The bias now flows through one long unit of the same
length, clamped to VSS when off, and tc_trim at ss 0 C 1.98 V with the passives low reads a
largest step of 0.773 mV with no error.

Re-solve ramp ending on false points
------------------------------------

``make mismatch-tc`` at tt (commit f38883f, extracted core): 11 of 24 samples stopped because
the supply ramp that re-solves a false DC point also ended on a false state, for example
sample 3 at 35 C with VREF 1.1 mV, 2.6 mA through the supply and VSUB near 6 kV after 40 ms.
The ramp was one 100 us segment with a 20 us maximum step, the form that had already landed
the start-up bench on false points. Run by hand on that sample's deck (35 C, code 54), the same
ramp ends at VSUB 396 V, and a ramp of ten 10 us segments with a 10 us maximum step ends in the
conducting state (VREF 0.4835 V, 228 nA). Every re-solve ramp (tc, bias_trim, tc_trim,
mismatch, compliance, psrr and loop) now takes that form. The next tt run (commit 08b3896)
re-solved 51 points of 30 samples with none ending on a false state.

In the run after that (commit 1b5c5f6), sample 18 at 5 C and code 58 ran away on this ramp too
(VSUB at -2 kV after 50 us, then "Timestep too small" at 35.5 ms), while a ramp of 1 ms, or
the 100 us ramp with a 5 us maximum step, settled at VREF 0.48362 V. A ramp that does not
settle is now tried again as a 1 ms ramp with a 10 us step, then a 1 ms ramp with a 2.5 us
step, and the point fails if none settles. In the complete run of ``make mismatch-tc`` (commit
487898d, mismatch runs in the design notes) that point settled on the second attempt, and all
46 re-solved points of the 50 samples ended conducting.

Floating test buffer and gmin steps
-----------------------------------

The tc_trim code sweep took gmin steps at 103 of 128 codes at tt in the clean-clone CI run
of 2026-12-25 (extracted core), 16 min 44 s alone for the sweep. A plain ngspice run of the
same deck takes one gmin step and 22 s; under signoff's ``ngbehavior=hsa`` most DC points
fail their Newton iterations, even for 1 mV supply steps. With the test multiplexer replaced
by a fixed IBO level there were none, and tying the powered-down pre-charge buffer's input,
its tail nodes or its output nodes to VSS through 1 GOhm each removed them: while the test
mode is off, all of them rest on leakage alone. A reset NMOS now holds the buffer output at
VSS while the buffer is off. By hand under hsa, the sweep then takes one gmin step (at the
first point) and reads VREF within 0.65 uV of the CI run's sweep at every code; ``signoff sim``
of tc_trim at tt takes no gmin step and 7 min 15 s with the machine shared (schematic test
multiplexer, extracted core), and of testmode at tt meets every row (select error 0.0175 mV,
charged pad 0.171 mV). Under hsa the sweep still needs about twelve times the Newton
iterations of a plain run (4191 against 351 for the operating point and the first 16 codes),
which is listed as pending. At the crossings (fourth crossing run, commit 487898d) the sweeps
still take gmin steps at 4 to 128 of the 128 codes, all landing on the conducting state.

TC trim steps under mismatch
----------------------------

``make mismatch-tc`` (commit 487898d, extracted core, tc_trim on 10 tt samples): the largest
TC-trim step is 0.81 to 1.11 mV in all 8 samples with figures, against 0.8 mV in the
specification and 0.7625 mV without mismatch. The binary array switches whole groups of unit
copies at each carry, so the 63 to 64 step compares 64 units with 63 others, and its spread
(about 0.2 mV sigma over these samples, 0.43 to 1.11 mV) follows the square root of the 127
units involved, about 2.5 % for each unit copy. The mean step also moves by -3 to +5 % with the
ratio of the trim gate line to the array. With seven bits and a ±45 mV span the nominal step
can't be below 0.709 mV, so the 0.8 mV limit leaves no room for either error. Not repaired in
this step: the way out is a finer step, so that an error of one step still stays under 0.8 mV
(an eighth bit at about 0.38 mV, or thermometer-coded upper bits with a smaller unit), which
changes the TC_TRIM port and the trim procedure and so needs the architecture review first. The
figure stays on the pending list.

Gmin steps of the TC-trim sweep under mismatch
----------------------------------------------

``make mismatch-tc`` (commit 487898d, extracted core): tc_trim gave no figures for tt samples 1
and 7. Under signoff's hsa mode the code sweep of every mismatch sample fell back to gmin
stepping 25 to 93 times, and in these two a gmin step drove the solution so far that a
segment's body squared a value of about 1e161 and overflowed ("out of range for ^"). ngspice
went on and finished the sweep, but the sign-off takes a log with an error as a failed run. By
hand under hsa, sample 1 fails the same way (27 gmin steps, 509 s). Raising the DC sweep's
iteration limit (itl2) to 200 removed the error from sample 7 but not from sample 1 (33 gmin
steps, 664 s), and 1000 gave more errors in both, so neither is used. Not repaired: the sweep
must stop falling back to gmin steps under mismatch, which is the same open cause as the
tc_trim bench's time.

TEST_SEL 110 by the b cascode's gate alone
------------------------------------------

The first way to take b·IC out of ROUT for code 110 gave MPBC's gate a line of its own and
pulled that line to VDD. Operating points of the whole reference with MPBC's gate tied to VDD
(schematic core, a development deck with the bench fixture, against the same point with S4
held at VREF) left 0.063 % of b·IC in ROUT at tt, 0.65 % at ff, 27 C and 1.8 V, and 8.9 % at
ff_hot, where VREF read 0.2961 V against 0.2762 V with the copy fully out. MPB then has nowhere
to send its current, so S4 rises to within 3 mV of VDD and the lvt cascode sits at VSG = 0 with
1.7 V across it. A lone w=20 l=2 unit passes 2.9 nA there at ff and 70 C. A 27 C trim reading
of a fast part would carry that error into its split of a·IP from b·IC.

MPBC's gate now stays on GPC, and code 110 pulls MPB's drain S4, a new port of the core, to VSS
through a long NMOS in the test multiplexer. The b·IC copy then flows to ground and MPBC is off
with VREF, now its source, 0.36 to 1.26 V under its gate. ``signoff sim signoff/weyref.toml
testmode`` at commit e0c9413 (schematic test multiplexer, extracted core) reads 2e-6, 1e-6 and
6e-6 % of b·IC left in ROUT at tt, ss_cold and ff_hot. Code 110 no longer discharges TEST: it
reads VREF through the tap, timer and follower of code 100.

Model's trim array read against a mirror diode of the wrong shape
-----------------------------------------------------------------

The first model bench at ss_cold (development run between commits 8077adb and 161050d,
extracted core) agreed with the transistors within 1.96 mV, against 2 mV, and its error grew
with the TC code: the model's trim span was 1.4 % short. Its TC-trim, CTAT and bias-trim block
benches made GP and GPC from a bench replica of the core's mirror diode and cascode in the
schematic's sizes, one w=20 device each, carrying IP. The drawn core has each of them as two
w=10 fingers, and the kit's threshold depends on width, so at IP the replica's GP sat 0.9 mV above
the core's and every copy read from it carried about 2 % less. The replicas are now copied from
the core's own devices in the netlist that the sign-off gives, as drawn or as in the schematic.
The same ss_cold run then agreed within 0.44 mV.

Core block bench on a false state of the ROUT string
----------------------------------------------------

The model's core block bench solves the core alone with X held by a bench amplifier. With the
fold-unit fault planted, the hints of the whole circuit moved, and the core's third point at
10 C landed with VREF at -2.9e8 V: the ROUT segments' behavioural resistor on a false state. A
later run at tt stopped on "out of range for ^" in a segment's body during gmin steps. Each
temperature is now its own deck, whose node hints are moved to that temperature (X down
1.9 mV/K, VPTAT as PTAT, string nodes kept at their place between the segment's ends, ROUT's
nodes lowered by the TC trim's share, which the core alone lacks), and a point whose VREF lies
outside its window is solved again at X moved by 0.3, -0.7 and 1.5 mV. The fits use the X that
was solved, so a moved point serves as well.

Trim procedure's b·IC reading at code 64
----------------------------------------

The procedure first read VREF with b·IC switched out at TC code 64, as planned. On the
transistors at tt (tc bench at commit 2604e8e, extracted core) it picked
code 62, three codes below the least-TC code. The reading at 110 was 1.04 mV above what the
model gave, although VREF itself agreed within 0.01 mV. The trim units have no cascode, so
their current moves with VREF, and between VREF at 0.50 V (code 100) and 0.23 V (code 110) the
code-64 trim current rose about 1.2 %. The procedure now reads b·IC out at code 0, where the
core's cascoded a0 copy alone feeds ROUT, and the model's core block bench measures a0 and b
with MPB's drain pulled down as code 110 does. The tc bench at tt (commit 195a8df) then picked code 64, the
least-TC code among its neighbours (7.55 ppm/°C).

The same runs showed the TC-trim array drawing 63 pA out of VREF at code 0 at every corner. It
is ngspice's gmin of 1e-12 S across the 127 off drains of the array (1.5e-13 A with gmin at
1e-15 S), a load of 127 pS that lowers VREF by about 0.57 mV in every simulation of the
reference. The model carries it as a conductance on VREF, measured by its TC-trim block bench,
so that its like-for-like comparison holds. Silicon has only the drains' real leakage.

Trim procedure's dV offset read as PTAT
---------------------------------------

The first procedure scaled the part's departure from the design's dV with temperature as if
it were PTAT. A mismatch offset of the pair or of the core mirror MP1 : MP2 stays fixed over
temperature, so a model part with dV 1.5 mV high was trimmed to 42 ppm/°C where its own code
gives 5.3, and the model's trim yield at tt was 97.5 % at 75 ppm/°C with a worst part at 112
(model bench at tt, commit 195a8df, extracted core). The procedure now splits the departure into
a fixed offset and a PTAT part by their spreads, the offset's from the unit mismatch bench and
the PTAT part's from dV over the three corners. The model bench in the CI run at commit c20fd55
gives 100 % at 75 ppm/°C and a worst part of 57 to 61 ppm/°C at the three corners.

Core block deck stopped by a gmin step
--------------------------------------

The schematic run at commit 4e2779f stopped the model bench at ff_hot: the core block's deck at
15 C printed every figure, but one of its points had passed through gmin steps in which a ROUT
segment's body raised a value of 2.9e163 ("out of range for ^"), and the bench takes any error
line as a failed deck. A core deck that stops now runs again with every X target moved by
0.37 mV and then by -0.61 mV, which takes the solver another way. The same corner then ran
clean on its second deck (model bench with ``--schematic`` at ff_hot, commit 870ae73's tree).

Mismatch sample whose re-solve never settles
--------------------------------------------

``make mismatch-tc`` at commit 0eaf975 gave no figures for tt sample 21. Its sweep of code 75
stopped on an "out of range for ^" in a gmin step, and the supply ramps that solve each point
again then ended at 60 C with VREF at 1.8 mV and the supply current at -2.6 mA, a false state of
the behavioural resistor, in all three ramp attempts. Not repaired: the sample stays a listed
miss of the mismatch summary and of the procedure's known-code cases, and it is on the pending
list with the procedure's other mismatch results.

Start-up hold chain scaled by stacking
--------------------------------------

``signoff sim -j 5 signoff/weyref_startup.toml startup`` (schematic start-up) with the
detector scaled to IP/8 and each diode of the hold chain stacked forty deep: the core stayed
dead for 28 ms after the 10 ms ramp at fs 27 °C. The kit's combined models have no MOSFET
longer than 20 µm, so an eight times weaker chain takes forty w=0.5 l=20 devices a diode, and
ngspice's gmin of 1e-12 S across every junction drains about 1 pA from each of the stack's
nodes. The chain fell twenty times at fs 27 °C but only eight at ff_hot, and the hold lost to
the detector's off current at fs 27 °C (1.6 against 1.1 in a dead-core operating point of the
schematic). A four-diode chain gave a margin of 1.1 there. The hold is now an off copy of a
quarter of the detector, two halves with their gates at VDD, mirrored twice onto the sense
node, and the detector is IP/16.

Start-up's deep stacks in the DC sweeps
---------------------------------------

``signoff run signoff/weyref.toml`` with the first leak-copy start-up (an eight-deep off copy,
six sinks and an eight-deep NG divider of 1/320): the tc_trim sweep ran over 30 minutes at each
corner where it had taken 4 to 8, and ripple over 45. A sweep of 16 codes at tt took 2 min 59 s
against 1 min 9 s with the earlier start-up, with 20 gmin-stepping notes against 2. With the
off copy cut to two halves and the divider to two devices it took 1 min 11 s with 2 notes:
the divider's seven inner nodes, each carrying tens of pA from NG, were what sent each point
into gmin stepping. The ripple deck took 21 minutes at tt once it set ngspice's default chgtol
again, against over 45 under the configuration's 0.1 fC.

False points from the extracted blocks' small nodes
---------------------------------------------------

``signoff run signoff/weyref_testmux.toml`` with the drawn test multiplexer failed at ss_cold:
TEST read 2.36 V and the supply drew 3.3 mA after the 10 µs ramp. At about 5 µs into the ramp
one 13 ns step put string nodes of the kit's behavioural resistor at -2.5 kV. The extracted
string and timer nodes carry a few fF, too little for the step control under the default
charge tolerance of 10 fC, and the run passed with ground capacitors alone. The same class of
point stopped the bias trim's block bench at tt under trapezoidal integration (VREF 1.48 V,
0.96 mA) and the TC trim's at ss_cold in one of five runs (VREF -0.80 V). Every configuration
now runs with ``chgtol=1e-16``, and the block bench integrates with gear.

A planted fault that no longer reached the simulation
-----------------------------------------------------

Once the TC trim had its layout key, the planted fault that added a fifth diode unit to the
fold mirror patched only the schematic, and ``signoff sim`` kept simulating the unpatched
extracted trim (supply current 224.3 nA at tt, no row moved). The fault now adds fifteen GT
diode units, which the TC trim's layout script counts in the netlist and draws as well, so
the patched copy passes LVS and its extracted trim spans a fifth less.

Charged pad coupled into VREF through S4
----------------------------------------

``signoff run signoff/weyref.toml`` with every block but the start-up extracted: row
``testmode_charged_pad`` read 7.0 to 7.4 mV at the three corners against 1 mV, and even codes
000, 101 and 111, which connect no tap, moved VREF by 4.8 mV at a select from a pad at VDD.
The test multiplexer's layout ran S4, the drain of the core's MPB, on a met2 trunk 0.6 µm from
TEST's, with 6.1 fF between them, and 23 fF to the decode line ``vbe_on_n``. S4 sits between
MPB and its cascode MPBC, so the charge that a pad step puts on it flows into VREF's 2 pF
(11 fC for 1.8 V, about 5.5 mV). S4 now takes the outermost trunk, beside the VDD trunk, and its
extracted coupling to TEST is under 1 fF, but the row still read 4.6 to 5.1 mV at commit 9c551af:
TEST's met3 track also couples 2.9 fF onto ``vref_s``, the tap end of the VREF string, and S4
now lies beside the TS2 trunk (9 fF to the select lines). Not repaired yet: the whole reference
keeps the test multiplexer's schematic (0.18 mV at tt), and ``testmux_layout_key`` on the
pending list holds the drawn block's key until TEST and S4 are shielded.

Mismatch samples voided by the string's power law
-------------------------------------------------

``signoff run signoff/weyref.toml`` with every block extracted: 5 of the 30 tt samples of the
mismatch deck gave no figure (samples 6, 7, 13, 24 and 27). Their operating point took gmin
steps, and an intermediate point overflowed the power law in the kit's behavioural string
resistor ("2.35555e+162, 2 out of range for ^"), which the sign-off takes as a failed run,
although the deck went on to print VREF. The drawn test multiplexer splits each tap segment
into four equal units, whose inner nodes carry no operating-point hint. The deck now solves
every sample from the supply ramp that it used only for a false point before; samples 1 to 7
then all gave figures (``signoff sim signoff/weyref.toml mismatch --corner tt --samples 7``,
6 min 51 s on three jobs).

Core block deck on the string's false point
-------------------------------------------

The clean-clone CI run at commit 9bda761, after the cascodes of the core, CTAT stage and bias
trim were written as their two drawn fingers: ``signoff run signoff/weyref_core.toml`` failed at
tt with VREF at 1.48 V and 0.96 mA from the supply after the 10 µs ramp, the behavioural
string's false point. The core's deck was the only block deck still on trapezoidal
integration, which had tipped the bias trim's deck onto the same point before. It now uses
gear, and the configuration ends SIGNOFF PASS (tt 0.496908 V, ss_cold 0.495412 V, ff_hot
0.498011 V, ``signoff run`` in a fresh clone of the fix, 30 s).
