# nistat-sd2

nistat-sd2 is a second-order, one-bit switched-capacitor delta-sigma modulator for the wide-band sensing channel of a wearable medical patch. It is hard IP on IHP SG13G2 with sg13_lv devices, runs from 1.2 V (1.08 to 1.32 V, 0 to 70 C), and is clocked at 13.8 MHz with an oversampling ratio of 64, which gives a 107.8 kHz signal band. Two delaying integrators in the Boser-Wooley arrangement, each built around a fully differential folded-cascode OTA with switched-capacitor common-mode feedback, drive a track-and-latch comparator. Every OTA transistor, its bias network included, is a trapezoidal association of minimum-length transistors (TAT). The whole circuit is written as transistor-level SPICE, and the logic that the loop needs is kit standard cells.

## 1 Block diagram

```
 vinp/n --S1(phi1d)--+--S4(phi2d, q)-- refp/refn      x1 --S1'(phi1d)--+--S5'(phi2d)-- vcm
                     Cs1 (4 Cu)                                         Cs2 (6 Cu)
 vcmi --S2(phi1e)----+--S3(phi2)--+                   vcm --S6'(phi1d)--+--S4'(phi2d, q)-- refp/refn
                                  |                                     Cd2 (2 Cu)
                                  +--Ci1 (24 Cu)--+                     (Cs2 and Cd2 share S2', S3')
                                  +--[ OTA1 ]-----+-- x1                +--Ci2 (12 Cu)--+
                                      CMFB C1 = 10 C2                   +--[ OTA2 ]-----+-- x2 --[ comparator ]--[ SR ]-- q --[ flop ]-- bs
 clk --[ clkgen ]-- phi1e phi1d phi2 phi2d, DAC selects      [ bias, start-up ]-- 10 uA to OTA1, 5 uA to OTA2
```

Cu is a cap_cmim of 7 x 7 um (about 74.6 fF). The coefficients are a1 = b1 = 1/6, a2 = 1/2 and b2 = 1/6, which keep the noise transfer function at (1 - z^-1)^2.

## 2 Results

Every figure below comes from the schematic; nothing is drawn or extracted yet, and the model is not written. The run "CI" is `signoff run signoff/sd2.toml` on a clean clone (2026-12-23, 8 cores). Rows that are not met, or not measured, stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| dc_mean_typ, mean error at -0.5, 0, +0.5 | 0.01 max | not measured | | | schematic | CI | open: mod_dc exceeds the 30-minute bench time-out |
| dc_mean, mean error at every corner | 0.015 max | not measured | not measured | not measured | schematic | CI | open, as above |
| power | 1.5 mW max | not measured | | | schematic | CI | open, as above |
| ota_gain, OTA1 DC gain | 50 dB min | 53.8 dB | 55.0 dB | 51.9 dB | schematic | CI | met on the schematic |
| ota_pm, OTA1 phase margin, lower state | 60 deg min | 78.3 deg | 82.4 deg | 77.1 deg | schematic | CI | met on the schematic |
| ota_cm_pm, OTA1 common-mode margin | 45 deg min | 97.8 deg | 97.2 deg | 98.6 deg | schematic | CI | met on the schematic |
| settling, 0.4 V step to 0.1% | 30 ns max | 15.2 ns | 18.4 ns | 12.8 ns | schematic | CI | met on the schematic |
| ota_offset, sigma of 30 samples | 3 mV max | 20.0 mV | | | schematic | CI | open |
| ota2_pm, OTA2 phase margin, lower state | 60 deg min | 68.9 deg | 68.1 deg | 69.0 deg | schematic | CI | met on the schematic |
| ota2_cm_pm, OTA2 common-mode margin | 45 deg min | 102.1 deg | 101.0 deg | 103.1 deg | schematic | CI | met on the schematic |
| bias_startup, from the start of the ramp | 2 us max | 0.92 us | 1.06 us | 0.91 us | schematic | CI | met on the schematic |
| sndr, peak SNDR | 66 dB min | | | | model | | open: model not built |
| model_agreement | 0.01 max | | | | model | | open: model not built |
| logic rows (bench, reset, slack, route) | | | | | logic | | open: logic not written |

The full-scale opposite-bit step settles in 15.4 ns (tt), 18.6 ns (ss_cold) and 12.9 ns (ff_hot) in the same CI run. The rows of the design review are in `doc/design_review.rst`; their figures over the three corners are a2 = 0.493 to 0.500 and b2 = 0.166 (int2_coef, CI), 104 ohm for S3 in series with S4 (125 ohm at ss_cold, sw_ron, CI), non-overlap gaps of 1.21 to 2.25 ns over the three corners (clk_phases, CI) and no wrong comparator decision at any corner (cmp_decide, CI). OTA1's input noise at 1 kHz is 370 to 379 nV/rtHz over the corners, an estimate from .noise because ngspice has no periodic noise analysis (ota_noise, CI); the budget of 330 nV/rtHz is not met.

Run time (DR-11): a whole-modulator run did not finish inside signoff's 30-minute bench time-out in the CI run, with nine runs sharing eight cores. Runs by hand at tt took about 145 CPU seconds per simulated microsecond at a relative tolerance of 1e-4 and about 44 at 1e-3 over the first 2.5 us, so one 16 us run takes well over the 6 CPU-minute budget. The CI run took 81 minutes of wall time and 547 CPU minutes on 8 cores, against the 30-minute aim. It ended SIGNOFF FAIL only because the three time-outs of mod_dc were not yet on the list of open items; they are listed now.

## 3 Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 with pip, and the sign-off command `signoff`, which is installed on the chip machines of this workplace and judges every row. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages and runs the modulator on transistors at typical with DC inputs of -0.5, 0 and +0.5 of full scale, printing the bitstream mean, its error and the supply power of each run |
| `make test` | Installs the Python packages, runs the tests of the measurement code, prints `signoff/pending` and runs `signoff run signoff/sd2.toml` whole |

`.ci/run` calls `make test`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file: `sd2_ota`, `sd2_bias`, `sd2_comparator`, `sd2_clkgen`, the four switch cells, the two integrators and the top `sd2_modulator` |
| `benches/` | Plain ngspice decks, one for each bench of the sign-off configuration |
| `sd2/` | Measurement code (the triangular-weighted bitstream mean) |
| `tests/` | Tests of the measurement code; inputs written here are in `tests/cases/` |
| `signoff/` | The configuration `sd2.toml`, its locked limits and the list of open items |
| `doc/` | OTA sizing, design review, design failures and attempts |
