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

Every figure below comes from the schematic; nothing is drawn or extracted yet, and the model is not written. The runs are `signoff sim signoff/sd2.toml BENCH` of the committed circuits (2026-12-23), named by bench; the whole `signoff run` is made by CI. Rows that are not met, or not measured, stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| dc_mean_typ, mean error at -0.5, 0, +0.5 | 0.01 max | 0.00048, 0, 0.00096 | | | schematic | mod_dc | met |
| dc_mean, mean error at every corner | 0.015 max | as above | 0.00048, 0, 0.00096 | stopped, 0.00048, stopped | schematic | mod_dc | open: two ff_hot runs stop with a time step too small on vdd |
| power | 1.5 mW max | 0.810 mW | | | schematic | mod_dc | met |
| ota_gain, OTA1 DC gain | 50 dB min | 53.8 dB | 55.0 dB | 51.9 dB | schematic | ota_ac | met |
| ota_pm, OTA1 phase margin, lower state | 60 deg min | 75.3 deg | 75.5 deg | 74.2 deg | schematic | ota_ac | met |
| ota_cm_pm, OTA1 common-mode margin | 45 deg min | 102.9 deg | 104.5 deg | 103.3 deg | schematic | ota_ac | met |
| settling, 0.4 V step to 0.1% | 30 ns max | 6.7 ns | 8.2 ns | 4.2 ns | schematic | int1_step | met |
| ota_offset, sigma of 30 samples | 3 mV max | 5.71 mV | | | schematic | ota_offset | open |
| ota2_pm, OTA2 phase margin, lower state | 60 deg min | 71.0 deg | 71.0 deg | 70.7 deg | schematic | ota2_ac | met |
| ota2_cm_pm, OTA2 common-mode margin | 45 deg min | 91.2 deg | 91.6 deg | 91.7 deg | schematic | ota2_ac | met |
| bias_startup | 2 us max | 0.92 us | 1.06 us | 0.91 us | schematic | bias_start | met |
| sndr, peak SNDR | 66 dB min | | | | model | | open: model not built |
| model_agreement | 0.01 max | | | | model | | open: model not built |
| logic rows (bench, reset, slack, route) | | | | | logic | | open: logic not written |

The project's switch rows hold at every corner: the time constant of S3, the weaker S4 and the 100 ohm reference source with Cs1 is 0.29, 0.37 and 0.23 ns (0.4 max, sw_ron), S3 is 3.47, 3.55 and 4.95 times stronger than S4 (3 min), and S3 puts 24.3 fC on a held summing node at tt (30 fC max, sw_charge; 21.0 and 26.8 fC at ss_cold and ff_hot). The phase generator holds gaps of 1.07 to 2.01 ns and a lead of 0.48 to 0.88 ns over the three corners (clk_phases), and the second integrator gives a2 = 0.497 to 0.498 and b2 = 0.166 (int2_coef).

Run time (DR-11, R-2): the modulator holds 418 MOS instances and the bench's load flop 32 more (762 and 34 before). One mod_dc run at tt and dcin = 0 took 346 CPU s (5.8 CPU minutes, 5:46 of wall time) with trapezoidal integration, a 2 ns maximum step and a relative tolerance of 1e-3, measured with `time` around `signoff sim signoff/sd2.toml mod_dc --corner tt --at dcin=0 -j 1` on an idle 8-core machine with three short benches beside it (doc/attempts/mod_dc_cpu.rst). That is under the 6-minute bound of a run but above the 5-minute aim, which stays open in `signoff/pending`. An ota_offset sample took 3.4 CPU minutes (two samples, 407 CPU s). The whole CI run (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-23) took 23 minutes of wall time and 155 CPU minutes (9,316 CPU s) and ended SIGNOFF OPEN; other simulations at low priority shared the cores for part of it. The bench supply is 0.5 ohm with 2 nF of board decoupling on vdd.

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
