# weyref

weyref is a nanowatt voltage and current reference, delivered as hard IP for the always-on
domain of a SKY130 power-management chip. It gives a trimmed VREF of about 0.5 V into a 2 pF
gate load and a 20 nA bias current IBIAS. It draws about 225 nA at tt, 1.8 V and 27 °C, from a
1.62 to 1.98 V supply over 0 to 70 °C. The supply current rises at fast process and 70 °C
(277.4 nA at ff, 70 °C and 1.62 V in the crossing runs, extracted core, without the resistor
coefficient), and exceeds 300 nA at ff_hot with the continuous library's coefficient.

One segmented `res_xhigh_po` string of 0.5 MOhm units does three jobs. Segments R1 and R3 set
the PTAT current IP of a beta multiplier (MN1 : MN2 = 1 : 8). A forcing amplifier holds node X
at the VBE of a PNP, so that the CTAT current IC flows through R2 and the shared R3. PMOS copies
a·IP + b·IC are summed into ROUT. Every voltage is a ratio of segments times ΔV or VBE, so VREF
is set by ratio matching:

    ΔV   = IP·(R1 + R3) + IC·R3
    VBE  = IC·(R2 + R3) + IP·R3
    VREF = ROUT·(a·IP + b·IC),   a = 1 + code/244,  b = 1

```
            VDD ──┬──────────────┬────────────────┬───────────────┬─────────────┐
                  │              │                │               │             │
           ┌──────┴─────┐ GP,GPC ┌┴────────────┐ GC ┌────────────┴┐  ┌─────────┴───┐
           │ weyref_    ├────────┤ weyref_core ├────┤ weyref_ctat │  │ weyref_     │
  NG ──────┤ startup    │  NG    │ MN1/MN2,     │ X  │ PNP, 5T amp │  │ biastrim    │── IBO
           └────────────┘        │ PMOS mirrors,├────┤ Cc GC-VDD   │  │ 14+1+2+4+8  │
                                 │ R1 R2 R3 ROUT│    └─────┬───────┘  └─────────────┘
           ┌────────────┐  GP    │              │          │ VBE            │ IBO
TC_TRIM ───┤ weyref_    ├────────┤              ├── VREF   │          ┌─────┴──────┐
[6:0]      │ tctrim     │ VREF   └──┬───┬───────┘          └──────────┤ weyref_    ├── TEST
           └────────────┘           │   │ VSUB, VPTAT, S4           │ testmux    ├── IBIAS
                                    │   └──────────────────────────┤ TEST_SEL   │
                                    └── VREF ──────────────────────┤ [2:0]      │
                                                                    └────────────┘
```

The datasheet, `doc/datasheet.md`, is the user guide for an integrator: pins, operating
conditions, results at each corner with the core as schematic and as extracted, the test modes
and the trim procedure step by step. Its figures still come from the runs at commit c20fd55,
where only the core was extracted. Writing it again needs a schematic run beside the CI run
(`make schematic-run`, then `make datasheet`), which has not been run since the other blocks
were drawn; the Results below are from the CI run with five blocks extracted.

## Results

Every figure below comes from ngspice with the kit's models at each corner (tt: 1.8 V, 27 °C;
ss_cold: ss, 1.62 V, 0 °C, high R and C; ff_hot: ff, 1.98 V, 70 °C, low R and C). It simulates
the extracted layouts of the core, the CTAT stage, the start-up and both trims (each
`build/BLOCK.gds`, extracted by Magic), with the test multiplexer as its schematic (see
`signoff/pending`, `testmux_layout_key`). TC trim and bias trim figures are at 27 °C at each
corner.

Run: `signoff run signoff/weyref.toml` called by `.ci/run` on a clean clone of commit 293f686
with an empty HOME, 2026-12-26. The whole CI run took 24 min 25 s on 8 cores with nothing else
on the machine, the whole reference's spec check 1300 s and its two planted faults 114 s, with
the six block configurations running beside it. It ended SIGNOFF PASS, and each block's own
configuration ended SIGNOFF PASS (DRC clean in KLayout and Magic, LVS match, its locked row met
on its extracted netlist at every corner). A dash marks a row judged at typical alone. signoff's
own table labels the rows "met on the schematic" although five of the six blocks are extracted
in each run.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VREF, default codes (V) | 0.4969 | 0.4954 | 0.4980 | 0.475 to 0.525 at tt, 0.45 to 0.55 |
| IBIAS, default codes (nA) | 19.23 | 16.62 | 22.43 | 17 to 23 at tt, 14 to 29 |
| TC after one 27 °C trim by the trim procedure, box 0 to 70 °C, original resistor model's coefficient (ppm/°C) | 6.8 | 8.4 | 11.1 | at most 75 (stretch 40) |
| TC code picked by the procedure / least-TC code among it and its neighbours | 65 / 65 | 65 / 66 | 64 / 65 | – |
| IBIAS at 0 / 70 °C with the original resistor model's coefficient restored (nA) | 18.84 / 19.92 | 15.96 / 17.11 | 22.62 / 23.67 | 14 to 29 |
| Supply current, test mode off (nA) | 224.2 | – | – | at most 300 at tt |
| VREF error 10 ms after a 10 µs ramp (%) | 2e-05 | 6e-05 | 1e-05 | at most 1 |
| VREF error 10 ms after a 10 ms ramp (%) | 1e-05 | 3e-05 | 0 | at most 1 |
| VREF peak during a 10 µs / 10 ms ramp (V) | 0.4969 / 0.4986 | 0.4954 / 0.4957 | 0.4980 / 0.4996 | at most 0.6 |
| Time to within 1 % after a 10 µs / 10 ms ramp (ms) | 3.15 / 0.00 | 4.35 / 1.31 | 2.05 / 0.00 | at most 10 |
| Start-up injector current after release (pA) | 1.684 | 1.439 | 2.061 | at most 20 |
| Supply rejection at 10 Hz (dB) | 52.8 | 51.3 | 53.5 | at least 35 |
| Mean VREF shift, 100 mVpp 1 MHz ripple (mV) | 0.449 | 0.512 | 0.266 | at most 5 (stretch 2) |
| IC copy ratio shift under ripple (%) | 0.01334 | 0.01223 | 0.00036 | at most 0.4 |
| Untrimmed VREF sigma over mean, 30 samples | 0.0097 | – | – | at most 0.02 |
| IBIAS error after trim by the procedure (%) | 1.01 | 1.54 | 1.07 | at most 5 |
| Largest bias-trim step (% of untrimmed) | 4.81 | 4.75 | 4.77 | at most 6 |
| Bias-trim range (of untrimmed) | 0.6682 / 1.3795 | 0.6682 / 1.3788 | 0.6681 / 1.3791 | 0.70 or less to 1.35 or more |
| IBIAS change from 0.2 V to VDD − 0.5 V (%) | 0.064 | 0.053 | 0.074 | at most 1 |
| Largest TC-trim step (mV) | 0.754 | 0.743 | 0.764 | at most 0.8 |
| TC-trim step 63 to 64 (mV) | 0.751 | 0.740 | 0.762 | at most 0.8 |
| TC-trim span down / up from code 64 (mV) | 48.2 / 47.3 | 47.5 / 46.6 | 48.9 / 47.9 | at least 45 each |
| VBE loop phase / gain margin (°, dB) | 60.3 / 29.6 | 59.7 / 29.0 | 62.6 / 30.5 | at least 45 / 10 |
| Worst VREF error 5 ms after any TEST_SEL change, 110 included (mV) | 0.059 | 0.131 | 0.021 | at most 1 |
| Charged pad against a discharged one, VREF excursion (mV) | 0.179 | 0.126 | 0.294 | at most 1 |
| TEST at 110 against the VREF node, TC code 64 / 0 (mV) | 0.096 / 0.035 | 0.094 / 0.063 | 0.125 / 0.007 | at most 1 |
| b·IC left in ROUT at 110 (% of b·IC) | 3e-07 | 8e-07 | 2e-07 | at most 0.1 |
| Model against transistors, TC codes 0, 64, 127 at 0, 27, 70 °C (mV) | 0.36 | 0.39 | 0.41 | at most 2 |
| Model's TC-trim span down / up (mV) | 48.3 / 47.5 | 47.6 / 46.8 | 48.9 / 48.2 | at least 45 each |

The model bench at the same corners (parameters from the block benches, the same extracted blocks) gives
the trim-yield Monte Carlo and the output noise estimate:

| Figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Parts at 75 / 40 ppm/°C or better after the procedure's trim (%) | 100 / 96.5 | 100 / 96.5 | 100 / 97.0 |
| TC after trim, median / 95th percentile / worst (ppm/°C) | 13.3 / 33.4 / 60.9 | 13.8 / 35.6 / 58.6 | 12.8 / 33.8 / 68.8 |
| TC at each part's own least-TC code, worst (ppm/°C) | 10.7 | 11.6 | 10.8 |
| Procedure's code against the own code, mean / largest distance | 2.1 / 9 | 2.1 / 9 | 2.2 / 11 |
| IBIAS error after trim, worst part (%) | 2.4 | 2.3 | 3.3 |
| Largest TC-trim step of a part, median / 95th percentile (mV) | 0.849 / 0.986 | 0.839 / 0.974 | 0.859 / 0.995 |
| Parts with a TC-trim step over 0.8 mV (%) | 83.0 | 73.0 | 87.0 |
| Output noise 0.1 to 10 Hz, estimate from .noise with the string added (µV rms) | 20.99 | 21.94 | 19.89 |

The ripple deck runs at reltol 1e-5 (gear, trtol 50). The shift is 0.27 to 0.51 mV with the blocks
extracted, against 6 to 63 µV with their schematics, and uncertain by about 0.01 mV; at ngspice's default tolerance the same circuit read about 1 mV, which was solver
error (see the design failure notes).

The tc bench trims with the trim procedure from simulated TEST readings and restores the original
model file's resistor coefficient (see Resistor temperature coefficient); without it the same
circuit reads 57.7, 68.7 and 59.7 ppm/°C at tt, ss_cold and ff_hot (`tc_plain_ppm`). Under
mismatch the procedure leaves 1 of 49 samples over 75 ppm/°C (tt sample 24, 78.0 ppm/°C), where a trim to the typical zero-TC VREF
left 7 of 30 tt samples over, and the TC trim steps by up to 1.11 mV at the carries of its
binary array, over the 0.8 mV limit (`make mismatch-tc` at commits 0eaf975 and 487898d,
extracted core). The design notes Mismatch runs and Crossing runs give the runs.

The full table of the last run is written to `build/signoff/weyref/spec/table.md`. Rows still
unmet, and every part not built yet, are listed in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | about 0.5 V, source resistance 9 MOhm, for a gate load of up to 2 pF and no DC load |
| IBIAS | output | 20 nA sourced into a grounded NMOS diode, from 0.2 V to VDD − 0.5 V, over which it moves at most 0.074 % (compliance bench in the CI run above, tt, ss_cold and ff_hot, extracted blocks) |
| TC_TRIM6..TC_TRIM0 | input | static, default 1000000; each code adds IP/244 to the ROUT current |
| BIAS_TRIM3..BIAS_TRIM0 | input | static, default 0111; IBIAS = (14 + code)/21 of the code-7 current |
| TEST_SEL2..TEST_SEL0 | input | static: 000 off with TEST discharged, 001 VBE, 010 VSUB, 011 VPTAT, 100 VREF, 101 IBIAS steered to TEST, 110 VREF with the b·IC copy switched out of ROUT (ROUT·a·IP, 0.20 to 0.28 V at TC code 64 and 0.180 to 0.184 V at code 0, where the trim procedure reads it), 111 off with TEST discharged |
| TEST | analog | voltages read with a meter of 10 GOhm or more; IBIAS read as a current with TEST held at the load's voltage |

Digital inputs are 1.8 V CMOS levels from the same supply. Each voltage tap reaches TEST
through 10 MOhm. When you select a tap, the multiplexer first prepares the pad for about
0.8 ms (a follower copies VBE or VREF onto it, and for VSUB and VPTAT it is discharged) and then
connects the tap, so a pad left anywhere from 0 V to VDD disturbs the core no more than a
discharged one. Wait at least the times below before you read TEST or rely on VREF. They are
the worst of the pad at 0 V and at VDD over tt, ss_cold, ff_hot, ss 0 °C 1.98 V and ff 70 °C
1.62 V (testmode bench, schematic test multiplexer with the extracted core). tt, ss_cold and
ff_hot are taken again from the CI run above; the other two come from a testmode run made
before the reset NMOS of the powered-down test buffer was added.

The waits after each TEST_SEL select, and the reading error of each code, are given once, in the
datasheet's Test modes table.

Code 110 reads VREF as 100 does, through the same tap, timer and follower, with the b·IC copy
taken out of ROUT, so that TEST gives ROUT·a·IP apart from ROUT·b·IC. The multiplexer pulls the
core's port S4, the drain of MPB, to VSS through a long NMOS. The b·IC copy then flows to
ground, and the cascode MPBC is off because VREF, now its source, lies 0.36 V (ss_cold) to 1.26
V (ff_hot) under its gate GPC. In the other codes the off NMOS draws about 1.4 pA from S4 at tt
and 2.1 pA at ff_hot, 13 and 19 µV of VREF (operating points of the schematic core). At tt that
is ngspice's gmin of 1e-12 S across the junction at S4's 1.41 V, so in silicon the drain's real
leakage sets it. At 110 the two halves of the follower run with drains 0.24 V apart (0.48 and 0.24 V at
tt), so it leaves the pad about 10 mV above VREF where 100 leaves it 2 mV above (tt). When the
tap closes, that error settles through the tap's 10 MOhm and ROUT into 50 pF with a time
constant of about 1 ms, which is why the 110 waits are longer than those of 100. The testmode
bench reads, at commit e0c9413 (schematic test multiplexer with the extracted core):

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VREF at 110 (V) | 0.2312 | 0.2029 | 0.2763 | – |
| TEST at 110 against the VREF node (mV) | 0.096 | 0.095 | 0.125 | at most 1 |
| b·IC left in ROUT at 110 (% of b·IC) | 2e-6 | 1e-6 | 6e-6 | at most 0.1 |
| Worst VREF error 5 ms after any TEST_SEL change, 110 included (mV) | 0.060 | 0.133 | 0.020 | at most 1 |
| Charged pad against a discharged one, 110 included (mV) | 0.176 | 0.129 | 0.267 | at most 1 |

The b·IC left in ROUT is VREF at 110 less VREF with S4 held at VREF, where MPBC has no VDS,
over the same difference at 100, and these figures are at the solver's resolution. The
charged-pad figure of 110 counts from the closing of its tap, since VREF falls by about 0.27 V
at the select by design. Code 110 is left out of the largest VREF shift that a test code
causes.

A TC_TRIM change while TEST_SEL holds 100 gets no pre-charge: the pad follows VREF through
about 19 MOhm (the tap string and VREF's own source resistance) into 50 pF, a time constant of
about 1 ms, so a step from code 0 to 127 needs about 7 ms to come within a tenth of a trim step
(estimated from the tt operating point). Selecting 000 and then 100 again has the follower
re-copy VREF, after which the wait above applies. A change straight between 100 and 110 gets no
pre-charge either. From 100 to 110 at tt, VREF came within 1 mV of its 110 level after 4.6 ms
and TEST within its reading error after 5.3 ms (a development deck with the testmode bench's
pad and meter, schematic test multiplexer with the extracted core, commit e0c9413). Select 000
in between to have the follower copy VREF again. A current of 13 to 21 pA flows from the
multiplexer into the pad over the corners, so VSUB reads about 0.12 to 0.20 mV high and VPTAT
about 0.07 mV high through the tap's 10 MOhm (testmode operating points, schematic).

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs every bench once at the typical corner and prints its figures |
| `make check` | runs the pytest tests, draws every block, then runs `signoff run` whole on each configuration in `signoff/` side by side, prints each run's output and `signoff/pending` |
| `make netlists` | types out the TC trim, bias trim and test multiplexer netlists again from their scripts |
| `make tc-target` | finds the typical zero-TC VREF that `make mismatch-tc` compares the trim procedure with (the fixed-target trim), and writes `benches/tc_target.txt` |
| `make noise` | estimates the 0.1 to 10 Hz output noise at one corner (`NOISE_CORNER=tt` by default) outside CI, in `build/noise/CORNER` |
| `make layout` | draws every leaf block that has a script in `layout/` with Magic into `build/BLOCK.gds` (`make layout-weyref_core` draws one) |
| `make layout-png` | draws the picture of the drawn blocks, `doc/weyref_layout.png`, with KLayout |
| `make crossings` | runs the startup, psrr, tc_trim, supply and bias_trim benches once at the crossings of the specification's ranges, outside CI |
| `make schematic-run` | runs every bench at tt, ss_cold and ff_hot with the core's schematic in place of its extracted layout (`signoff sim --schematic`) into `build/schematic`, outside CI, and writes the commit it ran at beside the run |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the extracted-core run in `build/signoff/weyref` and the schematic run in `build/schematic` (`EXTRACTED_RUN`, `SCHEMATIC_RUN`, `EXTRACTED_COMMIT` set others); it fails on any missing part unless `DATASHEET_FLAGS=--draft` |
| `make mismatch-tc` | runs tc on 30 fixed-seed mismatch samples at tt and 10 each at ss_cold and ff_hot, and tc_trim on 10 of the tt samples, outside CI, and prints every sample's TC after the fixed-target trim, after the trim procedure and at its own least-TC code, with the largest TC-trim step and the carry step; it fails if a tc_trim sample gave no figures |
| `make trim-cases` | types out the trim procedure's known-code test cases, `tests/cases/trim_known_codes.txt`, from the TEST readings and own least-TC codes of the last `make mismatch-tc` |
| `make trim-constants` | runs the model bench at the three corners and writes the trim procedure's constants, `weyref/trim_constants.json`, from the model's parameters |

CI runs `.ci/run`, which installs the packages and calls `make check`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, Magic's device generators and rules, KLayout's DRC deck |
| Magic 8.3 | draws every leaf block from its script in `layout/`, and extracts it for LVS and simulation |
| Netgen 1.5 | LVS of the drawn blocks |
| KLayout 0.30 | DRC of the drawn blocks and the layout picture |
| signoff | the project's sign-off: it runs the benches at the locked corners and holds each figure to the specification |
| Python 3.11 with numpy, pytest and matplotlib | measurements, bench scripts, tests and the datasheet plots; CI installs the three into a virtual environment in `build/venv` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`.

## Files

| Path | Holds |
|---|---|
| `spice/` | one block a file and the top `weyref.spice`; the core, CTAT stage and start-up are hand-written, the TC trim, bias trim and test multiplexer are typed out by the `gen_*.py` scripts beside them |
| `benches/` | ngspice decks, the fixture `dut.spi`, the command benches `tc.py`, `bias_trim.py` and `model.py`, the output noise estimate `noise.py`, and `post.py`, which turns the decks' records into figures |
| `weyref/measure.py` | the measurements (box TC, trim steps and spans, settled values, loop margins) |
| `weyref/model.py`, `weyref/trim.py` | the model of the reference with its trim-yield Monte Carlo, and the trim procedure with its constants `trim_constants.json` |
| `layout/` | one Magic Tcl script a drawn block, the drawing procedures they share (`draw.tcl`), and the script of the picture |
| `signoff/` | the configurations of the whole reference (`weyref.toml`) and of each drawn block (`weyref_BLOCK.toml`), the copies of the locked limits and the pending list |
| `tests/` | pytest tests and the inputs in `tests/cases/` |
| `doc/` | the design review table, the design failure notes, the crossing and mismatch records, the layout picture, and the datasheet `datasheet.md` with its plots, generated by `datasheet.py` from its template `datasheet_template.md` and the signoff runs (`make datasheet`) |

## Resistor temperature coefficient

ngspice drops the temperature coefficient of the kit's `res_xhigh_po` body, and the kit gives two
values for it. Its original model file gives tc1 = −1.47e-3 at typical resistors (−1.62e-3 at
res high, −1.32e-3 at res low). The continuous library, which the sign-off loads, gives
tc1 = −1.47e-3 − 5e-7·rs with rs the sheet resistance, that is −2.47e-3 at typical (−2.62e-3 at
res high, −2.32e-3 at res low). The tc bench, the model and the trim procedure use the original
file's value, and every TC figure in this README and the datasheet, nominal, under mismatch and
from the model, holds for that value alone. With the continuous library's value, the
procedure's trim still meets 75 ppm/°C at tt, ss_cold and ff_hot, but misses the 40 ppm/°C
stretch at tt and ss_cold.

Ratios cancel the coefficient everywhere except in the PNP bias. The tc bench restores the
original file's value by scaling each segment's body length by 1 + tc1·(T − 25) + tc2·(T − 25)²
and re-parsing the circuit at every temperature. It reads the body's tc1 and tc2 from the
original model file and the corner's var_mult from the kit's corner file at run time, checks
that a lone segment then follows the head and body resistance computed apart from those values
within 1 %, and prints the plain figure `tc_plain_ppm` beside `tc_ppm`. It also prints VREF and
IBIAS at 0 and 70 °C with the coefficient restored, because the other benches run there without
it.

## Output noise

The 0.1 to 10 Hz output noise of VREF is an estimate from ngspice's `.noise`.
`benches/noise.py` solves the whole reference at the default codes with the bench loads,
checks that the operating point conducts, solves a false one again from a supply ramp as the
tc bench does, and integrates the VREF spectrum from 0.1 to 10 Hz. Because the kit's
`res_xhigh_po` body is silent in `.noise` (only its heads make noise), the bench adds the
thermal noise of every segment body in its own copy of the netlist. A resistor of the body's
value on a private node drives a VCCS across the segment, which loads no node. Each body takes
the kit's resistance at the corner temperature, and the circuit has the coefficient restored
as in the tc bench. A lone unit segment must give 4kTR of its whole resistance within 1 %, or
the bench fails. The plain `.noise` part (transistors, PNP and resistor heads) and the added
string part are reported apart.

`make noise NOISE_CORNER=ss_cold` runs it at one corner in about 20 s and writes
`noise_spectrum.csv` (frequency, total and plain density in nV/√Hz) beside its decks. A
command bench can call `estimate(folder, header, netlist, vdd)` in `benches/noise.py`, which
returns the same figures.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output noise, 0.1 to 10 Hz (µV rms) | 20.95 | 21.86 | 19.87 |
| Plain `.noise` part (µV rms) | 20.69 | 21.58 | 19.61 |
| String body part (µV rms) | 3.33 | 3.49 | 3.19 |
| Density at 1 Hz (nV/√Hz) | 9425 | 9839 | 8917 |
| Density at 10 Hz (nV/√Hz) | 3834 | 3980 | 3677 |

These come from `make noise` at commit a6b5375 on the extracted core with the other blocks as
schematics. The flicker noise of the CTAT stage's PNP gives most of it (15.2 µV rms at tt, from
the kit's kf and af), followed by MN1 (7.6 µV rms) and the two halves of MP2 (4.8 µV rms each).

## Model and trim procedure

`weyref/model.py` holds the equations of the reference,

    ΔV = IP·(R1 + R3) + IC·R3,   X = VBE + offset = IC·(R2 + R3) + IP·R3,   VREF = ROUT·(a·IP + b·IC)/(1 + ROUT·G)

with currents carried as volts across one unit segment, so that only the string's ratios
enter. G is the load that the TC-trim array's off drains put on VREF in ngspice (the
simulator's gmin across 127 junctions, 127 pS). Its parameters come from block benches that
the model bench (`benches/model.py`) runs at the corner: the core alone with X held by a bench
amplifier (ΔV against IP, a0 and b, the latter two with MPB's drain pulled down as TEST_SEL 110
does), the CTAT stage with its PNP biased from a copy of the core's own diode (X and VBE
against IP), the TC-trim and bias-trim arrays fed from the same copy, and unit mismatch from the
kit's own draws on 40 copies of each device kind. The bench then solves the whole circuit at
TC codes 0, 64 and 127 at 0, 27 and 70 °C with the resistor coefficient restored, as the tc
bench does, and prints the largest difference as `agreement_mv`. It also prints the model's
nominal trim steps and spans, the trim-yield Monte Carlo (200 parts a corner, seed 1, every
copy, pair, amplifier, string and trim-unit error drawn, every part trimmed by the procedure
from readings with 0.2 mV rms of error) and the output noise estimate described above.

`weyref/trim.py` is the trim procedure. It takes the 27 °C TEST readings of a part (VREF at TC
codes 0, 64 and 127, VREF with b·IC switched out at code 0, VBE, VSUB and VPTAT), corrects them
for the meter's loading, splits VREF into ROUT·a·IP and ROUT·b·IC, estimates the gains of both
copies and of the trim array against the design and lets their errors fall as 1/T, takes the
part's departure from the design's ΔV as part fixed offset and part PTAT by their spreads,
predicts VREF over 0 to 70 °C at every code and picks the code of least box TC. Its constants
(`weyref/trim_constants.json`) are written by `make trim-constants` from the model's parameters
at the three corners. It checks every reading for range and consistency and confirms its pick
against VREF read at the two neighbouring codes, and it picks the bias code from IBIAS read at
bias codes 0 and 15. The tc and bias_trim benches trim with it from simulated TEST readings,
through the bench's 10 GOhm meter. The datasheet gives the procedure step by step.

## Layout

Every leaf block is drawn by its own short Magic Tcl script in `layout/` from the kit's device
generators, inside guard rings with well and substrate taps, and with every port labelled on
metal. The scripts share a few drawing procedures in `layout/draw.tcl`. Every copy of GP or GC is
drawn from the core's unit, two w=10 l=20 halves, and every schematic writes the halves as two
devices. `make layout` writes `build/BLOCK.gds` for each block, which its own configuration
`signoff/BLOCK.toml` checks (DRC in KLayout and Magic, LVS by Magic and Netgen) and
`signoff/weyref.toml` extracts, so that every row of the whole reference simulates the extracted
blocks. The test multiplexer is drawn and signs off alone, but the whole reference still
simulates its schematic: its drawn TEST track and S4 trunk couple a few fF of a pad or select
step into VREF (see `signoff/pending`, `testmux_layout_key`).

| Block | Matching and placement | Size (µm) | Area (µm²) |
|---|---|---|---|
| `weyref_core` | MN1 among the eight MN2 units in a 3 × 3 common centroid with dummies; MP1 with MP2 and MPB with MPC sharing centroids in one PMOS array; the string as one row of equal units with a dummy at each end, R1, R3, R2 and ROUT spread through it, and no metal over any body | 176.3 × 126.7 | 22,327 |
| `weyref_ctat` | the input pair and the load mirror each as a common-centroid quad with dummies; the PNP in its own ring, away from the pair; the compensation MIM, four w=20 l=20 units, beside GC | 112.0 × 60.4 | 6,765 |
| `weyref_tctrim` | the GT diode units and every bit's units in one array of equal units, each bit centred on the array's middle cell, in a ring of dummies; switches and inverters below the array | 195.6 × 145.1 | 28,384 |
| `weyref_biastrim` | the output units of GB in two mirrored columns, common-centroid by bit, with dummy rows; the quarter copies folded into rows of halves | 143.1 × 175.5 | 25,118 |
| `weyref_startup` | no matching; the detector, eight halves folded into two rows, and its off copy of two halves beside it in the same orientation; the divider and sinks in their own substrate ring | 160.1 × 45.0 | 7,199 |
| `weyref_testmux` | the tap strings and the bias resistor as one row of equal units with no metal over any body; the follower pair common-centroid; decode and timers in compact rows | 426.4 × 83.4 | 35,567 |

The areas are those that `signoff run` reports for each block's configuration in the
clean-clone CI run at commit 293f686. The blocks are
not yet placed together; the macro that places them with its pins comes next.

![weyref drawn blocks](doc/weyref_layout.png)
