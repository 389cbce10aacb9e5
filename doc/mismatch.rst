Mismatch runs
=============

``make mismatch-tc`` runs the tc bench on fixed-seed mismatch samples (30 at tt, 10 each at
ss_cold and ff_hot) and tc_trim on ten tt samples, outside CI, and
``benches/mismatch_summary.py`` prints every sample's TC after the fixed-target 27 C trim and
at its own least-TC code. The own code is found by a search over the whole code range: VREF
against temperature is drawn linearly between the swept curves of codes 0 and 127 for every
code, and the best of these is then confirmed by sweeping it and its neighbours until a local
least TC holds. Every TC is the box TC over 0 to 70 C with the kit's resistor coefficient
restored, on the extracted core with the other blocks as schematics.

Run on the extracted core
-------------------------

``signoff sim -j 4 --out build/mismatch_tc/tt benches/mismatch_tc.toml tc_mismatch --corner tt
--samples 30`` at commit f38883f. That commit differs from the one described in the README
only in the test-mode bias resistor of the test multiplexer (five units in place of one long
unit, both clamped to VSS and carrying no current while the test mode is off). The run was
stopped after 55 minutes to leave the machine to CI, so it is incomplete: of the 30 samples,
13 finished, 11 stopped on an error and 6 had not finished. ss_cold, ff_hot and the TC-trim
steps under mismatch were not run.

| Sample | Fixed-target code | TC (ppm/C) | Own code | TC (ppm/C) | Codes apart |
|---|---|---|---|---|---|
| 2 | 61 | 48.08 | 69 | 6.41 | 8 |
| 5 | 62 | 41.30 | 69 | 6.57 | 7 |
| 9 | 65 | 49.57 | 73 | 6.28 | 8 |
| 10 | 66 | 6.60 | 66 | 6.60 | 0 |
| 13 | 55 | 69.67 | 66 | 5.76 | 11 |
| 14 | 63 | 34.22 | 69 | 6.60 | 6 |
| 16 | 72 | 63.49 | 62 | 5.11 | 10 |
| 17 | 62 | 58.20 | 72 | 7.39 | 10 |
| 20 | 65 | 28.03 | 61 | 4.16 | 4 |
| 23 | 51 | 129.03 | 71 | 6.11 | 20 |
| 24 | 79 | 188.32 | 51 | 5.47 | 28 |
| 25 | 62 | 27.12 | 58 | 4.48 | 4 |
| 28 | 60 | 15.02 | 62 | 4.64 | 2 |

Over these 13 samples the fixed-target trim gives 58.4 ppm/C mean (sigma 49.6) and 188.3
worst, with 2 of 13 over the 75 ppm/C of the specification, and each part's own code gives 4.2
to 7.4 ppm/C (mean 5.8). The own code lies 0 to 28 codes from the fixed-target code (mean 9).
The own-code figure is what the trim procedure must reach. For comparison, a 10-sample run of
the first landing on the schematic gave 47.7 ppm/C mean and 109 worst after the fixed-target
trim and 7.4 to 12.0 at the own code (the design review, finding 18).

The 11 samples that stopped (3, 4, 7, 8, 11, 12, 15, 18, 19, 21, 22) each had a DC point that
landed on a false state of the behavioural string resistors, and its supply-ramp re-solve also
ended outside the conducting window (for example sample 3 at 35 C: VREF 1.1 mV with 2.6 mA
through the supply and VSUB near 6 kV after 40 ms). The ramp in ``benches/tc.py`` is one
100 us segment with a 20 us maximum step, the form that also landed the start-up bench on false
points until it was written as ten segments with a 10 us maximum step. These samples are kept
as failing cases; the run stays on the pending list until a complete run is recorded.
