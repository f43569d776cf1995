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

The figures below come from the schematic, from the sign-off run named in each row.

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
