Mismatch runs
=============

``make mismatch-tc`` runs the tc bench on fixed-seed mismatch samples (30 at tt, 10 each at
ss_cold and ff_hot) and tc_trim on ten tt samples, outside CI, and
``benches/mismatch_summary.py`` prints every sample's TC after the fixed-target 27 C trim, after
the trim procedure's trim and at its own least-TC code. The own code is found by a search over the whole code range: VREF
against temperature is drawn linearly between the swept curves of codes 0 and 127 for every
code, and the best of these is then confirmed by sweeping it and its neighbours until a local
least TC holds. Every TC is the box TC over 0 to 70 C with the kit's resistor coefficient
restored, on the extracted core with the other blocks as schematics.

Trim procedure on the extracted core
------------------------------------

``make mismatch-tc`` at commit 0eaf975, run as its three tc ``signoff sim`` commands in turn
with -j 5 (tc_trim was not run again, since the TC trim has not changed since commit 487898d),
and ``benches/mismatch_summary.py`` on the three run folders. tc took about 32 min for the 30 tt
samples, 15 min for ss_cold and 21 min for ff_hot, with the schematic run sharing the machine. Each sample is now also trimmed by the trim procedure from its simulated TEST readings
at 27 C, and its TC is read at the procedure's code beside the fixed-target code and the own
least-TC code. tt sample 21 gave no figures: at code 75 and 60 C no supply ramp re-solved the
DC point (VREF stayed near 0 V with the supply current on a false state), and it is kept below
as a listed miss.

The procedure leaves no sample at ss_cold or ff_hot over 75 ppm/C and one at tt (sample 24, 78.0
ppm/C at code 39, where its own code 50 reads 5.3), against 7 of 29 after the fixed-target
trim. It lands within one code of the own code in 29 of 49 samples. The samples it misses keep
the procedure's known-code tests as listed misses (``tests/cases/trim_known_codes.txt``, typed
out by ``make trim-cases``). Offline on the same readings, taking half of the 1/T law for the b
copy's gain error and none for a0 lands within three codes of every sample, which suggests that
the kit's mismatch of these moderate-inversion copies does not fall as 1/T as the model's does.
That fit is taken from the samples it would be judged on, so it is not in the procedure; a
fresh sample set must confirm it first.

| Corner | Samples | Fixed TC mean, sigma, worst | Over 75 | Procedure TC mean, sigma, worst | Over 75 | Own TC mean, sigma, worst | Distance mean, worst | Procedure distance mean, worst | Step max worst | Carry worst | Step runs failed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 10 | 47.3, 19.4, 71.7 | 0 | 8.3, 3.4, 13.5 | 0 | 4.7, 1.0, 6.0 | 7.3, 11 | 0.8, 2 | – | – | 0 |
| ss_cold | 10 | 26.9, 17.0, 66.6 | 0 | 11.0, 3.8, 18.6 | 0 | 6.7, 0.9, 7.9 | 3.9, 10 | 1.2, 2 | – | – | 0 |
| tt | 29 | 57.8, 45.5, 202.6 | 7 | 17.6, 14.8, 78.0 | 1 | 5.6, 1.1, 7.6 | 8.8, 31 | 2.3, 11 | – | – | 0 |

| Corner | Sample | Fixed code | Fixed TC (ppm/C) | Procedure code | Procedure TC (ppm/C) | Own code | Own TC (ppm/C) | Distance | Procedure distance | Step max (mV) | Carry (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 67 | 46.46 | 74 | 5.57 | 74 | 5.57 | 7 | 0 | – | – |
| ff_hot | 2 | 57 | 69.98 | 68 | 4.69 | 68 | 4.69 | 11 | 0 | – | – |
| ff_hot | 3 | 53 | 46.86 | 61 | 6.53 | 60 | 3.41 | 7 | 1 | – | – |
| ff_hot | 4 | 62 | 31.36 | 65 | 13.47 | 67 | 4.56 | 5 | 2 | – | – |
| ff_hot | 5 | 58 | 65.79 | 68 | 6.03 | 68 | 6.03 | 10 | 0 | – | – |
| ff_hot | 6 | 59 | 71.68 | 69 | 11.58 | 70 | 4.38 | 11 | 1 | – | – |
| ff_hot | 7 | 60 | 28.02 | 55 | 6.80 | 56 | 2.77 | 4 | 1 | – | – |
| ff_hot | 8 | 66 | 58.65 | 74 | 9.37 | 75 | 4.93 | 9 | 1 | – | – |
| ff_hot | 9 | 63 | 41.21 | 70 | 5.66 | 70 | 5.66 | 7 | 0 | – | – |
| ff_hot | 10 | 66 | 13.33 | 66 | 13.33 | 68 | 4.95 | 2 | 2 | – | – |
| ss_cold | 1 | 73 | 16.75 | 76 | 9.89 | 75 | 7.70 | 2 | 1 | – | – |
| ss_cold | 2 | 63 | 31.85 | 69 | 8.96 | 68 | 6.65 | 5 | 1 | – | – |
| ss_cold | 3 | 58 | 11.12 | 62 | 18.59 | 60 | 5.44 | 2 | 2 | – | – |
| ss_cold | 4 | 68 | 9.07 | 66 | 10.42 | 67 | 6.47 | 1 | 1 | – | – |
| ss_cold | 5 | 63 | 33.48 | 70 | 14.58 | 68 | 6.96 | 5 | 2 | – | – |
| ss_cold | 6 | 65 | 34.79 | 70 | 6.87 | 70 | 6.87 | 5 | 0 | – | – |
| ss_cold | 7 | 65 | 66.62 | 56 | 5.86 | 55 | 5.34 | 10 | 1 | – | – |
| ss_cold | 8 | 72 | 25.97 | 75 | 9.75 | 76 | 7.91 | 4 | 1 | – | – |
| ss_cold | 9 | 69 | 11.52 | 72 | 13.58 | 70 | 7.77 | 1 | 2 | – | – |
| ss_cold | 10 | 72 | 27.70 | 67 | 11.37 | 68 | 6.34 | 4 | 1 | – | – |
| tt | 1 | 70 | 29.53 | 75 | 7.47 | 75 | 7.47 | 5 | 0 | – | – |
| tt | 2 | 60 | 49.43 | 69 | 10.17 | 68 | 6.04 | 8 | 1 | – | – |
| tt | 3 | 56 | 23.58 | 61 | 10.85 | 60 | 4.34 | 4 | 1 | – | – |
| tt | 4 | 65 | 13.81 | 65 | 13.81 | 67 | 5.78 | 2 | 2 | – | – |
| tt | 5 | 61 | 45.12 | 69 | 8.25 | 68 | 5.96 | 7 | 1 | – | – |
| tt | 6 | 62 | 51.53 | 69 | 11.66 | 70 | 5.37 | 8 | 1 | – | – |
| tt | 7 | 62 | 45.09 | 56 | 4.64 | 56 | 4.64 | 6 | 0 | – | – |
| tt | 8 | 69 | 41.47 | 75 | 6.89 | 75 | 6.89 | 6 | 0 | – | – |
| tt | 9 | 66 | 25.72 | 71 | 9.27 | 70 | 6.62 | 4 | 1 | – | – |
| tt | 10 | 69 | 9.33 | 66 | 14.39 | 68 | 5.90 | 1 | 2 | – | – |
| tt | 11 | 55 | 68.45 | 69 | 23.47 | 66 | 5.74 | 11 | 3 | – | – |
| tt | 12 | 73 | 133.57 | 52 | 8.24 | 53 | 3.76 | 20 | 1 | – | – |
| tt | 13 | 56 | 81.37 | 73 | 30.06 | 69 | 5.75 | 13 | 4 | – | – |
| tt | 14 | 62 | 37.49 | 70 | 15.18 | 68 | 5.61 | 6 | 2 | – | – |
| tt | 15 | 64 | 24.54 | 60 | 9.17 | 61 | 4.10 | 3 | 1 | – | – |
| tt | 16 | 72 | 61.43 | 59 | 23.88 | 63 | 5.33 | 9 | 4 | – | – |
| tt | 17 | 62 | 61.21 | 71 | 10.40 | 72 | 6.25 | 10 | 1 | – | – |
| tt | 18 | 79 | 119.55 | 54 | 42.24 | 61 | 4.81 | 18 | 7 | – | – |
| tt | 19 | 59 | 60.08 | 73 | 31.24 | 69 | 7.27 | 10 | 4 | – | – |
| tt | 20 | 67 | 34.59 | 60 | 13.06 | 62 | 4.51 | 5 | 2 | – | – |
| tt | 21 | failed | failed | failed | failed | failed | failed | – | – | – | – |
| tt | 22 | 79 | 45.26 | 69 | 22.60 | 73 | 7.59 | 6 | 4 | – | – |
| tt | 23 | 52 | 123.19 | 72 | 7.94 | 71 | 6.36 | 19 | 1 | – | – |
| tt | 24 | 81 | 202.63 | 39 | 78.01 | 50 | 5.31 | 31 | 11 | – | – |
| tt | 25 | 63 | 26.57 | 60 | 7.16 | 59 | 4.25 | 4 | 1 | – | – |
| tt | 26 | 74 | 17.08 | 68 | 23.94 | 72 | 6.65 | 2 | 4 | – | – |
| tt | 27 | 76 | 78.59 | 60 | 23.38 | 63 | 6.46 | 13 | 3 | – | – |
| tt | 28 | 58 | 21.64 | 63 | 12.54 | 61 | 4.92 | 3 | 2 | – | – |
| tt | 29 | 61 | 10.60 | 63 | 5.10 | 63 | 5.10 | 2 | 0 | – | – |
| tt | 30 | 76 | 133.25 | 52 | 25.37 | 56 | 4.24 | 20 | 4 | – | – |

Run on the extracted core
-------------------------

``make mismatch-tc`` at commit 487898d, run as its four ``signoff sim`` commands in parallel
on one machine with -j 4 for tt and -j 2 for the others, and then
``benches/mismatch_summary.py`` on the four run folders. tc took 26 min 54 s for the 30 tt
samples, 10 min 32 s for ss_cold and 22 min 4 s for ff_hot, and tc_trim took 47 min 10 s for
its 10 tt samples (the machine shared by every run). Every tc sample finished. Two of the ten
tc_trim sample runs gave no figures: ngspice reported "out of range for ^" in the body of a
string segment during the gmin steps of the code sweep (samples 1 and 7), and the sign-off
takes a log with an error as a failed run. They are kept below as failed cases.

| Corner | Sample | Fixed code | Fixed TC (ppm/C) | Own code | Own TC (ppm/C) | Distance | Step max (mV) | Carry (mV) |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 63 | 55.86 | 72 | 6.03 | 9 | – | – |
| ff_hot | 2 | 57 | 68.55 | 68 | 5.14 | 11 | – | – |
| ff_hot | 3 | 52 | 43.20 | 59 | 4.15 | 7 | – | – |
| ff_hot | 4 | 65 | 16.17 | 67 | 6.36 | 2 | – | – |
| ff_hot | 5 | 59 | 68.37 | 70 | 5.39 | 11 | – | – |
| ff_hot | 6 | 54 | 71.10 | 65 | 5.90 | 11 | – | – |
| ff_hot | 7 | 67 | 52.92 | 59 | 3.37 | 8 | – | – |
| ff_hot | 8 | 65 | 39.82 | 71 | 4.89 | 6 | – | – |
| ff_hot | 9 | 67 | 22.50 | 70 | 5.24 | 3 | – | – |
| ff_hot | 10 | 66 | 7.55 | 67 | 5.71 | 1 | – | – |
| ss_cold | 1 | 69 | 22.94 | 72 | 8.57 | 3 | – | – |
| ss_cold | 2 | 62 | 36.57 | 68 | 7.11 | 6 | – | – |
| ss_cold | 3 | 57 | 7.44 | 58 | 5.05 | 1 | – | – |
| ss_cold | 4 | 71 | 24.28 | 68 | 7.21 | 3 | – | – |
| ss_cold | 5 | 64 | 36.19 | 70 | 7.38 | 6 | – | – |
| ss_cold | 6 | 59 | 38.50 | 65 | 6.38 | 6 | – | – |
| ss_cold | 7 | 72 | 89.11 | 59 | 5.28 | 13 | – | – |
| ss_cold | 8 | 71 | 10.77 | 72 | 8.17 | 1 | – | – |
| ss_cold | 9 | 73 | 15.05 | 71 | 7.43 | 2 | – | – |
| ss_cold | 10 | 72 | 35.38 | 67 | 6.91 | 5 | – | – |
| tt | 1 | 66 | 37.85 | 72 | 6.97 | 6 | failed | failed |
| tt | 2 | 59 | 54.45 | 68 | 6.46 | 9 | 0.8165 | 0.7901 |
| tt | 3 | 54 | 26.05 | 58 | 3.91 | 4 | 1.0676 | 1.0676 |
| tt | 4 | 68 | 6.72 | 68 | 6.72 | 0 | 1.1062 | 1.1062 |
| tt | 5 | 62 | 47.39 | 69 | 6.25 | 7 | 0.8479 | 0.7379 |
| tt | 6 | 56 | 56.86 | 65 | 7.71 | 9 | 0.9270 | 0.7089 |
| tt | 7 | 69 | 69.12 | 59 | 4.20 | 10 | failed | failed |
| tt | 8 | 68 | 24.15 | 72 | 7.93 | 4 | 0.8706 | 0.4346 |
| tt | 9 | 70 | 7.09 | 70 | 7.09 | 0 | 0.8100 | 0.5919 |
| tt | 10 | 69 | 17.08 | 67 | 6.51 | 2 | 0.9030 | 0.7216 |
| tt | 11 | 55 | 77.92 | 67 | 6.18 | 12 | – | – |
| tt | 12 | 81 | 157.01 | 57 | 4.14 | 24 | – | – |
| tt | 13 | 55 | 74.47 | 67 | 6.18 | 12 | – | – |
| tt | 14 | 64 | 33.43 | 70 | 6.80 | 6 | – | – |
| tt | 15 | 60 | 13.26 | 58 | 4.20 | 2 | – | – |
| tt | 16 | 72 | 70.60 | 61 | 4.73 | 11 | – | – |
| tt | 17 | 61 | 70.54 | 73 | 7.48 | 12 | – | – |
| tt | 18 | 76 | 123.66 | 57 | 4.02 | 19 | – | – |
| tt | 19 | 63 | 48.99 | 71 | 6.59 | 8 | – | – |
| tt | 20 | 66 | 40.23 | 60 | 4.41 | 6 | – | – |
| tt | 21 | 75 | 94.17 | 61 | 4.63 | 14 | – | – |
| tt | 22 | 76 | 33.75 | 71 | 6.19 | 5 | – | – |
| tt | 23 | 50 | 119.47 | 68 | 7.38 | 18 | – | – |
| tt | 24 | 78 | 198.35 | 48 | 4.67 | 30 | – | – |
| tt | 25 | 61 | 10.74 | 60 | 5.06 | 1 | – | – |
| tt | 26 | 73 | 22.12 | 70 | 6.20 | 3 | – | – |
| tt | 27 | 77 | 69.59 | 67 | 6.12 | 10 | – | – |
| tt | 28 | 60 | 21.61 | 63 | 4.89 | 3 | – | – |
| tt | 29 | 62 | 7.58 | 63 | 4.47 | 1 | – | – |
| tt | 30 | 73 | 116.43 | 55 | 5.50 | 18 | – | – |

| Corner | Samples | Fixed TC mean, sigma, worst | Over 75 | Own TC mean, sigma, worst | Distance mean, worst | Step max worst | Carry worst | Step runs failed |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 10 | 44.6, 22.9, 71.1 | 0 | 5.2, 0.9, 6.4 | 6.9, 11 | – | – | 0 |
| ss_cold | 10 | 31.6, 23.2, 89.1 | 1 | 6.9, 1.1, 8.6 | 4.6, 13 | – | – | 0 |
| tt | 30 | 58.4, 47.0, 198.3 | 7 | 5.8, 1.2, 7.9 | 8.9, 30 | 1.1062 | 1.1062 | 2 |

tc_trim runs that gave no figures (listed misses):
- tt sample 1: Error: 5.81162e+161, 2 out of range for ^
- tt sample 7: Error: 1.46966e+226, 2 out of range for ^

After the fixed-target 27 C trim, 7 of 30 tt samples (198 ppm/C worst), 1 of 10 ss_cold
samples and none of 10 ff_hot samples are over the 75 ppm/C of the specification. At each
part's own least-TC code the TC is 3.9 to 7.9 ppm/C at tt, 5.0 to 8.6 at ss_cold and 3.4 to 6.4
at ff_hot, and the own code lies 0 to 30 codes from the fixed-target code. The own-code figure
is what the trim procedure must reach. For comparison, a 10-sample run of the first landing on
the schematic gave 47.7 ppm/C mean and 109 worst after the fixed-target trim and 7.4 to 12.0 at
the own code (the design review, finding 18).

Under mismatch the TC trim steps by more than the 0.8 mV of the specification in every one of
the 8 tt samples with figures: the largest step is 0.81 to 1.11 mV, always at a carry of the
binary array (for example 15 to 16, 31 to 32 or 63 to 64), and the 63 to 64 carry alone is 0.43
to 1.11 mV. The mean step of a sample lies between 0.734 and 0.798 mV (0.759 mV without
mismatch), so the gain from the trim gate line to the array also moves by -3 to +5 %. Every sweep is monotonic. The cause and the way out are in
the design failure note "TC trim steps under mismatch"; the figure stays on the pending list.

tc on the 50 samples solved 46 DC points again from a supply ramp, all of them ending in the
conducting state: three whole temperature sweeps (tt sample 18 at code 58, tt sample 22 at
code 127, ff_hot sample 8 at code 72) in which ngspice stopped on "out of range for ^", and one
point at 70 C (ff_hot sample 5, code 71, VREF 2.99 V). One ramp (tt sample 18 at 5 C) did not
settle in its first form and settled as a 1 ms ramp.

Earlier runs
------------

Two earlier tt runs were stopped or left incomplete and are superseded. Samples draw different
values when the device count changes, so sample numbers do not carry over between them. At
commit f38883f, 13 of 30 samples finished in 55 minutes and 11 stopped where the supply-ramp
re-solve, then one 100 us segment with a 20 us maximum step, also ended on a false state (design
failure note "Re-solve ramp ending on false points"). At commit 08b3896, with the ramp in ten
segments, 29 samples finished (58.2 ppm/C mean and 187.2 worst after the fixed-target trim,
8 of 29 over 75 ppm/C, 3.8 to 8.2 ppm/C at the own code) and sample 22 reached the bench's
time-out while its whole-deck failures were solved point by point from ramps.
