Crossing runs
=============

``make crossings`` runs the startup, psrr, tc_trim, supply and bias_trim benches once at the
crossings of the specification's ranges, outside CI: fast and hot at low supply (ff, 70 C,
1.62 V), slow and cold at high supply (ss, 0 C, 1.98 V), the skewed corners sf and fs at 27 C,
and the passives against the transistors (ff, 70 C, 1.62 V with res and cap high; ss, 0 C,
1.98 V with res and cap low). The corners are defined in ``benches/crossings.toml``. Every run
simulates the extracted core with the other blocks as schematics. The rows named typical
(``vref_typical``, ``ibias_typical``, ``supply_current``) apply at tt alone and are not judged
here.

First run
---------

``signoff sim -j 5 --out build/crossings benches/crossings.toml startup psrr tc_trim supply
bias_trim --corner ...`` on the design with the new bias trim and the first new start-up,
before the test multiplexer repair. Two cases failed:

- startup at fs 27 C: after the 10 ms ramp the core stayed dead until 16 ms after the ramp
  (``error_10ms_pct`` 99.43, ``settle_10ms_ms`` 17.7). Mended in the start-up (design failure
  note "Start-up held off by leakage at fast PMOS and slow NMOS").
- psrr at ss 0 C 1.98 V: the operating point landed at VREF 1.293 V with -2.24 mA, and the
  deck stopped. Mended in the bench (design failure note "False operating point in the
  supply-rejection bench").

tc_trim at sf 27 C met its rows after one code (42) was solved again from a supply ramp.

Second run
----------

The same command on the design with the repaired start-up and the new test multiplexer. Every
startup and bias_trim row was met at all six crossings. Three cases failed:

- psrr at all six: the bench called a deck-log check by an old name and stopped
  (``AttributeError``). Mended in ``benches/ac.py``.
- supply at sf 27 C: the 10 us ramp settled on a false point of the string (VREF 1.80 V).
  The supply bench now ramps as the start-up bench does (gear, ten collinear segments, a 10 us
  maximum step).
- tc_trim at five of six: ngspice stopped on "out of range for ^" inside the test-mode bias
  string of the test multiplexer, which sat between two off devices, during the gmin steps of
  the code sweep. The top of that string is now clamped to VSS when the test mode is off.

| Figure | ff 70 C 1.62 V | ss 0 C 1.98 V | sf 27 C | fs 27 C | ff 70 C 1.62 V, passives high | ss 0 C 1.98 V, passives low |
|---|---|---|---|---|---|---|
| VREF (V) | 0.4977 | 0.4973 | 0.4977 | 0.4970 | 0.4949 | 0.5000 |
| IBIAS (nA) | 21.87 | 17.53 | 19.35 | 19.50 | 16.45 | 23.38 |
| VREF error 10 ms after the 10 us / 10 ms ramp (%) | 0.00001 / 0.00014 | 0.00001 / 0 | 0.00001 / 0 | 0.00001 / 0.00001 | 0.00002 / 0.00019 | 0 / 0 |
| VREF peak, 10 us / 10 ms ramp (V) | 0.4977 / 0.4984 | 0.5020 / 0.5070 | 0.4977 / 0.4984 | 0.4970 / 0.4970 | 0.4949 / 0.4957 | 0.5000 / 0.5008 |
| Time to 1 %, 10 us / 10 ms ramp (ms) | 3.05 / 0 | 3.87 / 0 | 3.10 / 0 | 2.80 / 3.08 | 3.05 / 0 | 2.92 / 0 |
| Start-up off current (pA) | 0.29 | 0.42 | 0.23 | 0.42 | 0.29 | 0.42 |
| IBIAS error after trim (%) | 1.42 | 1.43 | 1.62 | 2.21 | 0.18 | 1.20 |
| Largest bias-trim step (%) | 4.74 | 4.74 | 4.74 | 4.74 | 4.79 | 4.75 |
| Bias-trim range | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.378 | 0.668 to 1.379 |
| Supply current (nA) | 277.4 | 191.8 | failed | 224.8 | 204.9 | 259.8 |

The run took 31 min 38 s with -j 3 beside other runs; the code sweeps of tc_trim needed gmin
steps at every code and took about 16 minutes each.

Third run
---------

The same command at commit 5c78fa9, before the reset NMOS of the powered-down test buffer
(design failure note "Floating test buffer and gmin steps"), with -j 3. It was
stopped after 29 minutes to leave the machine to CI, when every startup, psrr, supply and
bias_trim run and tc_trim at ff 70 C 1.62 V had finished. Every row judged there was met.
tc_trim at ss 0 C 1.98 V with the passives low was run alone on the same circuits
(``signoff sim benches/crossings.toml tc_trim --corner ss_0_1v98_passives_low``) and met its
rows. tc_trim at the other four was then run on the same commit
(``signoff sim -j 4 --out build/x4 benches/crossings.toml tc_trim --corner
ss_0_1v98,sf_27,fs_27,ff_70_1v62_passives_high``, 17 min 9 s) and met its rows at each; one
code at sf 27 C (102) and one at fs 27 C (86) landed on false DC points and were solved again
from a supply ramp.

| Figure | ff 70 C 1.62 V | ss 0 C 1.98 V | sf 27 C | fs 27 C | ff 70 C 1.62 V, passives high | ss 0 C 1.98 V, passives low |
|---|---|---|---|---|---|---|
| VREF (V) | 0.4977 | 0.4973 | 0.4977 | 0.4970 | 0.4949 | 0.5000 |
| IBIAS (nA) | 21.87 | 17.53 | 19.35 | 19.50 | 16.45 | 23.38 |
| VREF error 10 ms after the 10 us / 10 ms ramp (%) | 0.00001 / 0.00014 | 0 / 0 | 0.00001 / 0 | 0.00001 / 0.00001 | 0.00001 / 0.00019 | 0 / 0 |
| VREF peak, 10 us / 10 ms ramp (V) | 0.4977 / 0.4984 | 0.5018 / 0.5070 | 0.4977 / 0.4984 | 0.4970 / 0.4970 | 0.4949 / 0.4957 | 0.5000 / 0.5008 |
| Time to 1 %, 10 us / 10 ms ramp (ms) | 3.04 / 0 | 3.87 / 0 | 3.10 / 0 | 2.80 / 3.08 | 3.05 / 0 | 2.93 / 0 |
| Start-up off current (pA) | 0.29 | 0.42 | 0.23 | 0.42 | 0.29 | 0.42 |
| Supply rejection at 10 Hz (dB) | 53.08 | 52.81 | 52.79 | 53.09 | 52.22 | 53.52 |
| Supply current (nA) | 277.4 | 191.9 | 226.8 | 224.7 | 204.9 | 259.7 |
| IBIAS error after trim (%) | 1.42 | 1.43 | 1.62 | 2.21 | 0.18 | 1.20 |
| Largest bias-trim step (%) | 4.74 | 4.74 | 4.74 | 4.74 | 4.79 | 4.75 |
| Bias-trim range | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.378 | 0.668 to 1.379 |
| Largest TC-trim step (mV) | 0.762 | 0.765 | 0.769 | 0.763 | 0.757 | 0.773 |
| TC-trim span down / up (mV) | 48.6 / 47.7 | 48.9 / 47.9 | 49.1 / 48.2 | 48.3 / 47.4 | 48.0 / 47.1 | 49.4 / 48.4 |
| TC-trim step 63 to 64 (mV) | 0.758 | 0.763 | 0.766 | 0.753 | 0.749 | 0.770 |

No psrr operating point in this run was false, so none was solved again; the re-solve itself
is shown at ss 0 C 1.98 V in the design failure note "False operating point in the
supply-rejection bench".

Fourth run
----------

The same command at commit 487898d, the design described in the README, with -j 3 beside the
mismatch runs (``signoff sim -j 3 --out build/crossings benches/crossings.toml startup psrr
tc_trim supply bias_trim --corner ff_70_1v62,ss_0_1v98,sf_27,fs_27,ff_70_1v62_passives_high,
ss_0_1v98_passives_low --samples 0``, 25 min 1 s). Every bench finished at all six crossings
and every row judged there was met; the command ends with status 1 only on ``ibias_typical``,
a row of tt alone (16.45 nA with the passives high). No point of tc_trim, psrr or the other
benches was false, so none was solved again from a supply ramp. The tc_trim code sweeps still
took dynamic gmin steps under signoff's hsa mode at some codes: 4 at ff 70 C 1.62 V, 66 at ss
0 C 1.98 V, all 128 at sf 27 C, 9 at fs 27 C, 7 at ff 70 C 1.62 V with the passives high and
50 at ss 0 C 1.98 V with the passives low (counted in each run's ngspice log); each still
landed on the conducting state.

| Figure | ff 70 C 1.62 V | ss 0 C 1.98 V | sf 27 C | fs 27 C | ff 70 C 1.62 V, passives high | ss 0 C 1.98 V, passives low |
|---|---|---|---|---|---|---|
| VREF (V) | 0.4977 | 0.4973 | 0.4977 | 0.4970 | 0.4949 | 0.5000 |
| IBIAS (nA) | 21.87 | 17.53 | 19.35 | 19.50 | 16.45 | 23.38 |
| VREF error 10 ms after the 10 us / 10 ms ramp (%) | 0.00001 / 0.00014 | 0 / 0 | 0 / 0 | 0 / 0.00001 | 0.00002 / 0.00019 | 0 / 0 |
| VREF peak, 10 us / 10 ms ramp (V) | 0.4977 / 0.4984 | 0.5018 / 0.5070 | 0.4977 / 0.4984 | 0.4970 / 0.4970 | 0.4949 / 0.4957 | 0.5000 / 0.5008 |
| Time to 1 %, 10 us / 10 ms ramp (ms) | 3.06 / 0 | 3.87 / 0 | 3.10 / 0 | 2.80 / 3.08 | 3.05 / 0 | 2.93 / 0 |
| Start-up off current (pA) | 0.29 | 0.42 | 0.23 | 0.42 | 0.29 | 0.42 |
| Supply rejection at 10 Hz (dB) | 53.08 | 52.81 | 52.79 | 53.09 | 52.22 | 53.52 |
| Supply current (nA) | 277.4 | 191.9 | 226.8 | 224.8 | 204.9 | 259.8 |
| IBIAS error after trim (%) | 1.42 | 1.43 | 1.62 | 2.21 | 0.18 | 1.20 |
| Largest bias-trim step (%) | 4.74 | 4.74 | 4.74 | 4.74 | 4.79 | 4.75 |
| Bias-trim range | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.379 | 0.668 to 1.378 | 0.668 to 1.379 |
| Largest TC-trim step (mV) | 0.760 | 0.765 | 0.769 | 0.763 | 0.757 | 0.773 |
| TC-trim span down / up (mV) | 48.6 / 47.7 | 48.9 / 47.9 | 49.1 / 48.2 | 48.3 / 47.4 | 48.0 / 47.1 | 49.4 / 48.4 |
| TC-trim step 63 to 64 (mV) | 0.756 | 0.762 | 0.766 | 0.753 | 0.749 | 0.770 |
