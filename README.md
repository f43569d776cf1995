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

Every figure below comes from the schematic; nothing is drawn or extracted yet, and the model is not written. The figures of the table were printed by the CI run of 2026-12-23 (`.ci/run` on a clean clone of commit f01ca55, `signoff run signoff/sd2.toml`), which ended SIGNOFF OPEN: every row that it judged is met, and only the unbuilt model and logic rows failed, as `signoff/pending` lists them.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| dc_mean_typ, mean error at -0.5, 0, +0.5 | 0.01 max | 0.00048, 0.00048, 0.00096 | | | schematic | mod_dc, CI | met |
| dc_mean, mean error at every corner | 0.015 max | as above | 0.00048, 0.00048, 0.00096 | 0, 0.00048, 0.00096 | schematic | mod_dc, CI | met |
| power | 1.5 mW max | 0.809 mW | | | schematic | mod_dc, CI | met |
| ota_gain, OTA1 DC gain | 50 dB min | 53.5 dB | 54.8 dB | 51.5 dB | schematic | ota_ac, CI | met |
| ota_pm, OTA1 phase margin, lower state | 60 deg min | 67.9 deg | 67.3 deg | 67.6 deg | schematic | ota_ac, CI | met |
| ota_cm_pm, OTA1 common-mode margin | 45 deg min | 102.4 deg | 102.9 deg | 103.3 deg | schematic | ota_ac, CI | met |
| settling, 0.4 V step to 0.1% | 30 ns max | 7.9 ns | 10.1 ns | 6.0 ns | schematic | int1_step, CI | met |
| ota_offset, sigma of 30 samples | 3 mV max | 1.69 mV (-3.32 to +3.75) | | | schematic | ota_offset, CI | met |
| ota2_pm, OTA2 phase margin, lower state | 60 deg min | 71.0 deg | 71.0 deg | 70.7 deg | schematic | ota2_ac, CI | met |
| ota2_cm_pm, OTA2 common-mode margin | 45 deg min | 91.2 deg | 91.6 deg | 91.7 deg | schematic | ota2_ac, CI | met |
| bias_startup | 2 us max | 0.92 us | 1.07 us | 0.91 us | schematic | bias_start, CI | met |
| ota1_noise, OTA1 input noise at 1 kHz (estimate) | 330 nV/rtHz max | 154 | 154 | 154 | schematic | ota_noise, CI | met |
| sndr, peak SNDR | 66 dB min | | | | model | | open: model not built |
| model_agreement | 0.01 max | | | | model | | open: model not built |
| logic rows (bench, reset, slack, route) | | | | | logic | | open: logic not written |

The project's own rows hold at every corner in the same run: OTA1's gain at ss, 70 C, 1.08 V is 51.6 dB (ota_gain_ss_hot, 50 min); the switch time constant of S3, the weaker S4 and the 100 ohm reference source with Cs1 is 0.29, 0.37 and 0.23 ns (0.4 max); S3 is 3.47, 3.55 and 4.95 times stronger than S4 (3 min); S3 puts 24.3 fC on a held summing node at tt (30 fC max; 21.0 and 26.8 fC at ss_cold and ff_hot); the phase generator holds gaps of 1.10 to 2.17 ns and a lead of 0.50 to 0.94 ns; the second integrator gives a2 = 0.497 to 0.498 and b2 = 0.166; the comparator makes no wrong decision. The planted fault (a second DAC capacitor of three units, `tests/faults/cd2_three_units.patch`) was caught by int2_b2_high.

Outside CI, on the same circuits: `make dcsweep` (doc/dc_sweep.rst) met dc_mean at 24 of its 27 points with errors up to 0.0024, and three ff_hot runs (dcin -0.2, +0.2, +0.4) stopped with a time step too small inside the phase generator's delay line (doc/failures.rst, 5.9). `make crossings` (doc/crossings.rst) found OTA1's gain at 47.4 dB at ff, 70 C, 1.08 V, the switch time constant above 0.4 ns at two ss crossings (0.405 and 0.451 ns) and no operating point for ota_ac with ss devices and bcs passives; these stand in `signoff/pending`.

Run time (DR-11, R-2): the modulator holds 418 MOS instances and the bench's load flop 32 more (762 and 34 before). Trapezoidal integration stopped runs at every corner once the circuit changed (doc/attempts/mod_dc_cpu.rst, section 4), so mod_dc runs with gear, a relative tolerance of 1e-3 and a 2 ns maximum step. Nine such runs took 5,002 CPU s with eight of them at once on eight cores, about 9 CPU minutes a run, and one run at tt, dcin 0 took 598 CPU s (`time` around `signoff sim signoff/sd2.toml mod_dc --corner tt --at dcin=0 -j 1`, with eight crossing runs on the cores), against the 5-minute aim and the 6-minute bound; with trapezoidal integration a run had taken 346 CPU s (5.8 minutes) on an idle machine. An ota_offset sample takes about 1.3 CPU minutes (77 to 82 CPU s for four, with other runs on the cores). The whole CI run (`.ci/run` on a clean clone of f01ca55, empty HOME, 8 cores) took 27 minutes of wall time and 162 CPU minutes (9,746 CPU s), with no other simulation on the machine apart from one of a few seconds. The bench supply is 0.5 ohm with 2 nF of board decoupling on vdd.

## 3 Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 with pip, and the sign-off command `signoff`, which is installed on the chip machines of this workplace and judges every row. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages and runs the modulator on transistors at typical with DC inputs of -0.5, 0 and +0.5 of full scale, printing the bitstream mean, its error and the supply power of each run |
| `make test` | Installs the Python packages, runs the tests of the measurement code, prints `signoff/pending` and runs `signoff run signoff/sd2.toml` whole |

`.ci/run` calls `make test`.

Two longer design runs stay outside CI and write their tables to `doc/`, failures included: `make dcsweep` runs the modulator at nine DC inputs across +-0.8 of full scale at each corner (`doc/dc_sweep.rst`, about 250 CPU minutes), and `make crossings` runs each block's shortest bench at the crossings of the specification's supply and temperature ranges and with the passive corners swapped (`doc/crossings.rst`; its last run took 20 minutes on eight cores).

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file: `sd2_ota`, `sd2_bias`, `sd2_comparator`, `sd2_clkgen`, the four switch cells, the two integrators and the top `sd2_modulator` |
| `benches/` | Plain ngspice decks, one for each bench of the sign-off configuration |
| `sd2/` | Measurement code (the triangular-weighted bitstream mean) and the runs outside CI (`runs.py`) |
| `tests/` | Tests of the measurement code; inputs written here are in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | The configuration `sd2.toml`, its locked limits and the list of open items |
| `doc/` | OTA sizing, design review, design failures and attempts |
