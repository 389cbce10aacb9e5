# weyref nanowatt voltage and current reference

weyref is a voltage and current reference for the always-on domain of a SKY130 power-management
chip, delivered as hard IP. It gives a trimmed reference voltage VREF of about 0.5 V into a gate
load of up to 2 pF and a bias current IBIAS of 20 nA, and draws about {{supply_current}} nA
at tt, 1.8 V and 27 °C, from a 1.62 to 1.98 V supply over 0 to 70 °C. The supply current rises at
fast process and 70 °C (277.4 nA at ff, 70 °C and 1.62 V in the crossing runs, extracted core,
without the resistor coefficient), and exceeds 300 nA at ff_hot with the continuous library's
coefficient. After one trim at 27 °C its temperature coefficient is at most {{tc}} ppm/°C at the
three corners simulated, with the original resistor model's coefficient (see Results).

The core is a beta multiplier that shares one segmented `res_xhigh_po` resistor string of 0.5 MΩ
units. The string sets the PTAT current IP of the beta multiplier and the CTAT current IC, which a
forcing amplifier draws from the VBE of a PNP. PMOS copies of the two currents are summed into the
output segment ROUT, so VREF is set by ratios of segments and mirrors. A 7-bit TC trim switches the
PTAT weight in VREF, and a 4-bit bias trim scales IBIAS. A test multiplexer brings the inner nodes,
VREF and IBIAS to one pin for the trim at 27 °C.

## Pins

| Pin | Type | Vmin (V) | Vmax (V) | Function |
|---|---|---|---|---|
| VDD | supply | 1.62 | 1.98 | supply |
| VSS | ground | 0 | 0 | ground, also the substrate tap |
| VREF | analog output | {{vref_lowest_v}} | {{vref_highest_v}} | reference voltage, about 0.5 V after trim, source resistance about 9 MΩ |
| IBIAS | analog output | 0.2 | VDD − 0.5 | 20 nA sourced into a grounded NMOS diode |
| TC_TRIM6..TC_TRIM0 | digital input, static | 0 | VDD | TC trim code, default 1000000 |
| BIAS_TRIM3..BIAS_TRIM0 | digital input, static | 0 | VDD | bias trim code, default 0111 |
| TEST_SEL2..TEST_SEL0 | digital input, static | 0 | VDD | test select, 000 for normal operation |
| TEST | analog | 0 | VDD | test multiplexer output, see Test modes |

*The VREF range is that of TC codes 0 to 127 at 27 °C over the three corners (tc_trim testbench),
and the IBIAS range is the node voltage range over which the compliance testbench holds IBIAS.
{{extracted_source}}.*

The digital inputs take 1.8 V CMOS levels from the same supply and must follow it during a supply
ramp. Drive each one from always-on logic or tie it to VDD or VSS, because every trim and test
input acts at all times and a floating one leaves its switches undefined.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | °C |
| Capacitance on VREF (gate load, no DC load) | | | 2 | pF |
| IBIAS node voltage | 0.2 | | VDD − 0.5 | V |
| Meter resistance on TEST | 10 | | | GΩ |
| Supply ramp from zero to VDD, as simulated | 0.01 | | 10 | ms |

The results below are simulated at three corners: tt (typical process, 1.8 V, 27 °C), ss_cold
(slow process, 1.62 V, 0 °C, high resistors and capacitors) and ff_hot (fast process, 1.98 V,
70 °C, low resistors and capacitors). The testbenches load VREF with a 2 pF NMOS gate and IBIAS
with a grounded NMOS diode, feed VDD through 1 Ω and ramp it from zero.

## Results

Each figure is given twice, with the beta-multiplier core as its schematic and as extracted from
its layout. The other blocks are schematics in both. Trim figures are read at 27 °C at each corner.
The temperature coefficient is measured by the box method over 0 to 70 °C. ngspice drops the
temperature coefficient of the `res_xhigh_po` body. The tc testbench restores it, and the model and
the trim procedure use it, with the value of the kit's original model file of the device:
tc1 = −1.47e-3 at typical resistors (−1.62e-3 at res high, −1.32e-3 at res low) and tc2 = 2.7e-6.
The continuous library, which the sign-off loads, gives tc1 = −1.47e-3 − 5e-7·rs with rs the sheet
resistance, that is −2.47e-3 at typical (−2.62e-3 at res high, −2.32e-3 at res low). Every
temperature coefficient in this datasheet holds for the original file's value alone. With the
continuous library's value, the procedure's trim still meets 75 ppm/°C at tt, ss_cold and ff_hot,
but misses the 40 ppm/°C stretch at tt and ss_cold.

<!-- datasheet: results -->

## Using VREF

VREF is the top of the output segment ROUT, fed by cascoded current sources, so its source
resistance is about 9 MΩ. It is meant to drive the gate of your next stage and nothing else.

A DC load draws VREF down by its current times 9 MΩ. A leakage of 100 pA lowers VREF by 0.9 mV,
which is more than one TC trim step, and 1 nA lowers it by 9 mV.

A switching or clocked load, such as a comparator input, a sampling capacitor or a chopper, kicks
charge into VREF. The charge settles through 9 MΩ and the 2 pF of the gate load with a time
constant of about 18 µs. For example, 10 fC moves VREF by 5 mV, and it takes about 70 µs to come
back within 0.1 mV. A load that takes a charge Q on every cycle of a clock at frequency f also
draws a mean current Q·f, which shifts VREF by Q·f·9 MΩ (10 fC at 100 kHz draws 1 nA and costs
9 mV). If your load switches or draws current, buffer VREF. The reference has not been simulated
with more than 2 pF on VREF.

## Using IBIAS

IBIAS sources 20 nA into a grounded NMOS diode. With its node held anywhere from 0.2 V to
VDD − 0.5 V, IBIAS moves by at most {{ibias_compliance}} % at every corner of the extracted-core
run. IBIAS does not move
with the TC trim code. The bias trim sets IBIAS to (14 + code)/21 of its value at code 7, in steps
of at most {{bias_trim_step}} %.

## Trim

The TC trim code adds IP/244 to the current into ROUT for each step, which moves VREF by at most
{{tc_trim_step}} mV a code at 27 °C in the extracted-core run. From the default code 64 the trim
reaches at least
{{tc_trim_down}} mV down and {{tc_trim_up}} mV up. The zero-TC code of a part depends on its
mismatch, so it must be computed from readings at 27 °C as described under Trim procedure.

Under mismatch the TC trim step reaches 0.81 to 1.11 mV at the carries of the binary array, over
the 0.8 mV of the specification (tc_trim testbench on 8 fixed-seed tt samples, extracted core,
commit 487898d). Seven bits leave the nominal step no room for unit and gain errors under 0.8 mV
over a span of ±45 mV.

<!-- datasheet: tc_trim -->

<!-- datasheet: bias_trim -->

## Test modes

TEST_SEL routes one quantity to TEST. Read voltages with a meter of 10 GΩ or more, and read IBIAS
as a current with TEST held at the voltage of the IBIAS load. Each voltage tap reaches TEST
through 10 MΩ of string units. When you select a tap, the multiplexer first prepares the pad for
about 0.8 ms (a follower copies VBE or VREF onto it, and for VSUB and VPTAT it is discharged) and
then connects the tap, so a pad left anywhere from 0 V to VDD disturbs the core no more than a
discharged one. Wait at least the times in the table before you read TEST or rely on VREF.

| TEST_SEL | TEST carries | VREF within 1 mV after (ms) | TEST settled after (ms) | Reading error |
|---|---|---|---|---|
| 000 | nothing, TEST discharged | {{vref_wait_code0_ms}} | – | – |
| 001 | VBE | {{vref_wait_code1_ms}} | {{read_wait_code1_ms}} | {{testmode_read_vbe}} mV |
| 010 | VSUB, the top of R3 | {{vref_wait_code2_ms}} | {{read_wait_code2_ms}} | {{testmode_read_vsub}} mV |
| 011 | VPTAT, the top of R1 | {{vref_wait_code3_ms}} | {{read_wait_code3_ms}} | {{testmode_read_vptat}} mV |
| 100 | VREF | {{vref_wait_code4_ms}} | {{read_wait_code4_ms}} | {{testmode_read_vref}} mV |
| 101 | IBIAS, steered to TEST | {{vref_wait_code5_ms}} | {{read_wait_code5_ms}} | {{testmode_read_ibias}} % |
| 110 | VREF with the b·IC copy switched out of ROUT, for the trim | {{vref_wait_code6_ms}} | {{read_wait_code6_ms}} | {{testmode_read_vref_b_out}} mV |
| 111 | nothing, TEST discharged | {{vref_wait_code7_ms}} | – | – |

*Waits after each select and reading errors, the worst over tt, ss_cold and ff_hot and over a pad
left at 0 V or at VDD (testmode testbench, 50 pF and 10 GΩ on TEST). {{extracted_source}}.*

A TC_TRIM change while TEST_SEL holds 100 gets no pre-charge. The pad then follows VREF through
about 19 MΩ (the tap string and the source resistance of VREF) into 50 pF, a time constant of
about 1 ms, so a step from code 0 to 127 needs about 7 ms to come within a tenth of a trim step
(estimated from the tt operating point). If you select 000 and then 100 again, the follower copies
VREF afresh and the wait in the table applies.

## Trim procedure

You trim each part once, at 27 °C and 1.8 V, from readings on TEST. The zero-TC code of a part
can't be found from its VREF alone, because a copy error in b·IC and a copy error in a·IP leave
the same VREF at 27 °C but different slopes. The readings at TEST_SEL 110 separate the two parts.
`weyref/trim.py` computes both codes from the readings. Give it a text file of `name = value`
lines in volts and amperes, and run `python3 -m weyref.trim readings.txt`.

1. Power the part with BIAS_TRIM at 0111 and wait for it to settle (see Start-up).
2. Set TC_TRIM to 0. Read `vref_0` at TEST_SEL 100, then `vref_a_0` at TEST_SEL 110.
3. Read `vref_64` and `vref_127` at TEST_SEL 100 with TC_TRIM at 64 and at 127. Select 000 and then
   100 again after each code change, so that the follower copies VREF onto the pad.
4. With TC_TRIM at 64, read `vbe`, `vsub` and `vptat` at TEST_SEL 001, 010 and 011.
5. Run the procedure. It prints `tc_code`. Set it and read VREF at that code and its two
   neighbours at TEST_SEL 100, add them to the file as `vref_at_CODE` lines (for example
   `vref_at_65`) and run it again. It checks these three readings against the others.
6. With the TC code set, select 101, hold TEST at the voltage of the IBIAS load, and read the
   current at BIAS_TRIM 0 and 15 as `ibias_0` and `ibias_15`. The procedure prints `bias_code`,
   the code whose IBIAS lies nearest 20 nA.

The procedure assumes a reading error of 0.2 mV rms or better, and 1 mV on the reading at 110
moves its pick by two to three codes. The waits in the Test modes table are to a 1 mV settling
bound, so wait at least 10 ms after every select before a trim reading. That wait is an estimate
from the pad's time constant of about 1 ms, not a simulated figure. VSUB is only about 12 mV,
so it serves as a check and weighs nothing in the code.

The procedure corrects every reading for the meter's loading through the tap string and the
node's own source resistance. It then takes b·IC as `vref_0` less `vref_a_0`, which is read at
code 0 because the trim units have no cascode and their current would move with VREF. It
estimates the gains of the a·IP and b·IC copies against the design, lets their errors fall as
1/T as threshold offsets do in weak inversion, predicts VREF from 0 to 70 °C at every code from
the equations of the reference with the original resistor model's coefficient, and picks the
code with the least box TC.

It stops with an error when a reading lies outside what a working part can give, when VREF does
not rise with the code, when the reading at 110 contradicts VREF, when VSUB lies more than 3 mV
from what VBE and VPTAT give, when the split of VREF into a·IP and b·IC lies more than 10 % from
the design's, or when a neighbour reading disagrees. A stop means a bad contact, a wrong select
or a faulty part.

An error that no 27 °C reading can see remains. A ratio error of the core mirror adds a constant
offset to the PTAT voltage of the pair, which the procedure can only weigh against a process
departure, and copy errors need not fall exactly as 1/T. On 49 fixed-seed mismatch samples of
the transistors (30 at tt, 10 each at ss_cold and ff_hot), the procedure landed within one code
of each part's own least-TC code in 29, and within 2 to 11 codes in the rest. It left one part
over 75 ppm/°C (a tt sample at 78.0 ppm/°C, whose own code gives 5.3), where a trim to a fixed
VREF left 7 of 29 tt samples over (make mismatch-tc at commit 0eaf975, extracted core; one more
tt sample gave no figures). The model's Monte Carlo is under Model.

<!-- datasheet: procedure_codes -->

## Temperature

<!-- datasheet: vref_temperature -->

The curves step by up to about 0.15 mV from one point to the next (at 5 and 60 °C), which is
about half of their spread. This run does not tell how much of that comes from the DC solutions
rather than the circuit, so the TC figures include it.

## Start-up

The start-up circuit injects current into the core's own branches until the core conducts, and
then releases. It never opens the output copies, so VREF does not follow VDD during a supply ramp.

<!-- datasheet: startup 10us -->

<!-- datasheet: startup 10ms -->

## Supply rejection

<!-- datasheet: psrr -->

## Noise

The noise of VREF is an estimate from the ngspice `.noise` analysis. The body of the kit's
`res_xhigh_po` resistor makes no noise there, so the thermal noise of every string segment is
added to it.

<!-- datasheet: noise -->

<!-- datasheet: noise_estimate -->

## Model

A Python model of the reference (`weyref/model.py`) holds its equations with parameters from
block testbenches at each corner: the core with X held by a bench amplifier, the CTAT stage with
its PNP biased from a copy of the core's own mirror diode, the TC-trim and bias-trim arrays, and
the unit mismatch of every device kind from the kit's own draws. It is compared with the whole
circuit at TC codes 0, 64 and 127 at 0, 27 and 70 °C, both with the original resistor model's
coefficient restored. Its Monte Carlo draws the copy, pair, amplifier, string and trim-unit
errors of each part, trims it with the trim procedure from readings with tester error, and
records its TC, its trim steps and its IBIAS error.

<!-- datasheet: model_agreement -->

<!-- datasheet: trim_yield -->
