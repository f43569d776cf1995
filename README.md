# nistat-sd2

nistat-sd2 is a second-order, one-bit switched-capacitor delta-sigma modulator for the wide-band sensing channel of a wearable medical patch. It is hard IP on IHP SG13G2 with sg13_lv devices, runs from 1.2 V (1.08 to 1.32 V, 0 to 70 C), and is clocked at 13.8 MHz with an oversampling ratio of 64, which gives a 107.8 kHz signal band. Two delaying integrators in the Boser-Wooley arrangement, each built around a fully differential folded-cascode OTA with switched-capacitor common-mode feedback, drive a track-and-latch comparator. Every OTA transistor, its bias network included, is a trapezoidal association of minimum-length transistors (TAT). The whole circuit is written as transistor-level SPICE, the logic that the loop needs is kit standard cells, OTA1 is drawn in Magic and simulated from its extracted netlist, a real-number SystemVerilog model of the loop carries the SNDR rows, and the same logic in SystemVerilog runs through the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

```
 vinp/n --S1(phi1d)--+--S4(phi2d, q)-- refp/refn      x1 --S1'(phi1d)--+--S5'(phi2d)-- vcm
                     Cs1 (4 Cu)                                         Cs2 (6 Cu)
 vcmi --S2(phi1e)----+--S3(phi2)--+                   vcm --S6'(phi1d)--+--S4'(phi2d, q)-- refp/refn
                                  |                                     Cd2 (1 Cu)
                                  +--Ci1 (48 Cu)--+                     (Cs2 and Cd2 share S2', S3')
                                  +--[ OTA1 ]-----+-- x1                +--Ci2 (24 Cu)--+
                                      CMFB C1 = 10 C2                   +--[ OTA2 ]-----+-- x2 --[ comparator ]--[ SR ]-- q --[ flop ]-- bs
 clk --[ clkgen ]-- phi1e phi1d phi2 phi2d, DAC selects      [ bias, start-up ]-- 10 uA to OTA1, 5 uA to OTA2
```

Cu is a cap_cmim of 7 x 7 um (about 74.6 fF). The coefficients are a1 = b1 = 1/12, a2 = 1/4 and b2 = 1/24, which keep the noise transfer function at (1 - z^-1)^2 and the bitstream of the ideal loop of a1 = b1 = 1/6, a2 = 1/2, b2 = 1/6, while x1 needs about 0.165 V and x2 0.13 V of differential swing at -1 dBFS. Each OTA sets its own output common mode at vdd/2 (doc/ota.rst, section 1).

## 2 Results

The figures of the table were printed by the CI run of 2026-12-24 on a clean clone of commit da408a4 (`.ci/run` with an empty HOME, `signoff run signoff/sd2_ota.toml` and `signoff run signoff/sd2.toml`, OTA1 redrawn, mod_dc with 3 fF on every net), which ended SIGNOFF PASS for sd2_ota and SIGNOFF OPEN for sd2 in 28 min 49 s and 171 CPU min; its figures other than mod_dc's and model_dc's equal those of the CI run of f1d4d9e line for line. "Extracted" means OTA1 from its drawn layout (section 3) with every other block from its schematic; every bench that holds OTA1 simulates it so. The datasheet (`doc/datasheet.rst`) gives the same figures in a table generated from this run. Every locked row of the specification is met at every corner; the run ends SIGNOFF OPEN because seven of the project's own rows miss and stand in `signoff/pending` with their figures.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| dc_mean_typ, mean error at -0.5, 0, +0.5 | 0.01 max | 0.00096, 0.00048, 0.00048 | | | extracted | mod_dc, CI | met |
| dc_mean, mean error at every corner | 0.015 max | as above | 0.00096, 0.00048, 0.00096 | 0.00096, 0.00048, 0.00096 | extracted | mod_dc, CI | met |
| power | 1.5 mW max | 0.896 mW | | | extracted | mod_dc, CI | met |
| ota_gain, OTA1 lowest differential DC gain over +-0.2 V | 50 dB min | 58.5 dB | 60.2 dB | 57.2 dB | extracted | ota_ac, CI | met |
| ota_pm, OTA1 phase margin, lower state | 60 deg min | 65.5 deg | 74.7 deg | 64.8 deg | extracted | ota_ac, CI | met |
| ota_cm_pm, OTA1 common-mode margin | 45 deg min | 96.0 deg | 122.5 deg | 96.1 deg | extracted | ota_ac, CI | met |
| settling, 0.4 V step to 0.1% | 30 ns max | 8.1 ns | 10.6 ns | 8.0 ns | extracted | int1_step, CI | met |
| ota_offset, sigma of 30 samples | 3 mV max | 2.47 mV | | | extracted | ota_offset, CI | met |
| ota2_pm, OTA2 phase margin, lower state | 60 deg min | 63.4 deg | 63.8 deg | 62.2 deg | schematic | ota2_ac, CI | met |
| ota2_cm_pm, OTA2 common-mode margin | 45 deg min | 88.4 deg | 88.4 deg | 88.7 deg | schematic | ota2_ac, CI | met |
| bias_startup | 2 us max | 0.92 us | 1.07 us | 0.91 us | extracted (OTA1 as a load) | bias_start, CI | met |
| ota1_noise, OTA1 input noise at 1 kHz (estimate) | 330 nV/rtHz max | 153 | 153 | 152 | extracted | ota_noise, CI | met |
| sndr, peak SNDR | 66 dB min | 71.3 dB | 71.6 dB | 70.7 dB | model | model, CI | met |
| sndr_stretch | 72 dB min, gates nothing | 71.3 dB | 71.6 dB | 70.7 dB | model | model, CI | missed, printed |
| model_agreement, at -0.5, 0, +0.5 | 0.01 max | 0.00048, 0.00048, 0 | 0.00096, 0.00048, 0.00048 | 0.00096, 0.00048, 0.00048 | model and extracted | model_dc, CI | met |
| logic_bench, testbench failures, RTL and gates | 0 max | 0 | | | logic | logic_tb, CI | met |
| logic_reset, unknown outputs after release | 0 max | 0 | | | logic | logic_tb, CI | met |
| logic_slack_slow, worst slack, slow Liberty | 0 ns min | 1.03 ns | | | logic, routed | logic_flow, CI | met |
| logic_slack_fast, worst slack, fast Liberty | 0 ns min | 1.27 ns | | | logic, routed | logic_flow, CI | met |
| logic_route, routing, antenna and electrical violations | 0 max | 0 | | | logic, routed | logic_flow, CI | met |

The project's own rows of the headroom and the common mode, in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| ota_gain_ss_hot, OTA1 over +-0.2 V at ss, 70 C, 1.08 V | 50 dB min | 54.0 dB (at the crossing) | | | extracted | met |
| ota_gain_ff_low, OTA1 over +-0.2 V at ff, 70 C, 1.08 V | 50 dB min | 46.3 dB (at the crossing) | | | extracted | missed, pending |
| ota_vds_margin, OTA1 at zero and +-0.2 V | 0 mV min | 23.9 mV | 30.1 mV | -15.4 mV | extracted | missed, pending |
| ota_vds_margin_zero, OTA1 at zero output | 50 mV min | 52.4 mV | 40.7 mV | 74.6 mV | extracted | missed, pending |
| ota2_gain, OTA2 over +-0.16 V | 40 dB min | 53.3 dB | 54.4 dB | 52.6 dB | schematic | met |
| ota2_gain_ss_hot, ota2_gain_ff_low, at the two crossings | 40 dB min | 51.3 and 48.0 dB | | | schematic | met |
| ota2_vds_margin, OTA2 at zero and +-0.16 V | 0 mV min | 51.6 mV | 46.5 mV | 24.8 mV | schematic | met |
| ota2_vds_margin_zero, OTA2 at zero output | 50 mV min | 64.1 mV | 46.5 mV | 67.3 mV | schematic | missed, pending |
| int1_cm, x1's common mode at clocks 31 to 38 | 25 mV max | 58.8 mV | 105 mV | 10.6 mV | extracted | missed, pending |
| int1_cm_release, clocks 26 to 28 | 25 mV max | 94.9 mV | 173 mV | 19.0 mV | extracted | missed, pending |
| int2_cm, x2's common mode at clocks 58 to 64 | 25 mV max | 11.5 mV | 19.2 mV | 3.4 mV | schematic OTA2 | met |
| int2_cm_release, clocks 26 to 28 | 25 mV max | 56.3 mV | 120 mV | 7.7 mV | schematic OTA2 | missed, pending |

The gain rows are the lowest differential DC gain (vod/vid) over the swing that the loop uses, at the output common mode's target and 25 mV either side, from a DC sweep of the open-loop fixture (doc/ota.rst, section 5). The ends of the swing and the zero-swing margin are short where four TATs and two degeneration drops meet a 1.08 V supply (doc/attempts/ota_headroom.rst), and the common mode misses where the CMFB's start-up error, set when the bias starts, is still decaying at its fixed (C1 + C2)/C2 time constant (doc/attempts/cmfb_startup.rst). The logic rows are judged once, without process corners, and the table shows them under tt. The other project rows hold at every corner in the same run: the switch time constant of S3, the weaker S4 and the 100 ohm reference source with Cs1 is 0.23 to 0.37 ns (0.4 max); S3 is 3.47 to 4.95 times stronger than S4 (3 min); S3 puts 24.3 fC on a held summing node at tt (30 fC max); the phase generator holds gaps of 1.10 to 2.25 ns and a lead of 0.51 to 0.96 ns; the second integrator gives a2 = 0.2492 to 0.2495 and b2 = 0.04190 to 0.04223; the comparator makes no wrong decision. In sd2_ota, the drawn cell alone gives 57.7 to 58.6 dB over the swing. Every planted fault was caught: a second DAC capacitor of two units (`tests/faults/cd2_two_units.patch`) by int2_b2_high (b2 = 0.0835 to 0.0840), a first integrating capacitor of 12 units (`tests/faults/ci1_twelve_units.patch`) by sndr (14.5 to 25.7 dB), the output flop on the rising clock edge (`tests/faults/flop_rising_edge.patch`) by logic_bench (194 failures) and the layout fault of section 3 by LVS. The stretch row sndr_stretch lies above this loop's ideal quantization limit at OSR 64 (about 71 dB) and is printed only.

Outside CI: `make dcsweep` on commit f6d9192 (doc/dc_sweep.rst) met dc_mean at all 27 of its points, the three ff_hot points that had stopped before included. `make crossings` on commit 184e7b7 (doc/crossings.rst) finds OTA1's headroom short at both hot, low-supply crossings (its gain over the swing 54.0 dB at ss, 70 C, 1.08 V and 46.3 dB at ff, 70 C, 1.08 V), OTA2's zero-swing margin short at three crossings, the switch time constant above 0.4 ns at two ss crossings (0.405 and 0.451 ns), b2 at 0.04300 at ff, 70 C, 1.08 V, the clocked common mode's start-up error at every crossing, and no operating point for the AC benches at three crossings; at ss, 70 C, 1.08 V with a DC input of 0.8 of full scale x1 stays within -0.203 to +0.181 V differential and the mean error is 0.0063. Each stands in `signoff/pending`. `make sine` (sd2/sine.py) is built, but its first transistor run stopped at 22.75 of its 300 us with a time step too small on vdd (doc/failures.rst, 10.5) and needs about 4.6 CPU hours, so the transistor sine record and its comparison with the model (69.0 dB on the same stimulus at tt) stand open in `signoff/pending`.

Run time (DR-11, R-2): the modulator holds 470 kit MOS instances (146 in OTA1, 62 in OTA2) and the bench's load flop 32 more; with the redrawn OTA1 its extracted netlist adds 491 wiring capacitors. mod_dc runs with gear, a relative tolerance of 1e-3, a 2 ns maximum step and 3 fF from every net to ground, with which the nine CI points run past the kit's delay cells (doc/failures.rst, 5.9; doc/attempts/mod_dc_cpu.rst, section 8). In the CI run above (eight simulations at once on eight cores), a mod_dc run at tt took 767 to 789 s of wall time, single-threaded, above the 5-minute aim and the 6-minute bound, which stays open in `signoff/pending`. model_dc reads the bitstream of mod_dc's run at the same corner and input instead of simulating the modulator again, and fails 30 checks after that run has ended without a read-out. The whole CI run (empty HOME, 8 cores, a two-process investigation sharing the machine for its first 10 minutes) took 28 minutes 49 s of wall time and 171 CPU minutes (10,275 CPU s, `/usr/bin/time` around `.ci/run`), under the 30-minute aim and the 240 CPU minutes that a 2-core machine allows in 120 minutes. The last whole CI run, on a clean clone of commit 5129eeb (documents changed since da408a4; the datasheet's tables and curves regenerate from it byte for byte), took 40 minutes 27 s of wall time and 246 CPU minutes (14,766 CPU s, `/usr/bin/time` around `.ci/run`, 8 cores, no other job of this project running), above both: its mod_dc runs at tt took 1,067 to 1,102 s of wall time each (1,056 to 1,233 s over the nine, from their run folders' file times), so the same decks ran about 40% slower on this machine. It stands in `signoff/pending` (ci_cpu_time). The bench supply is 0.5 ohm with 2 nF of board decoupling on vdd.

## 3 Layout of OTA1

OTA1 (`sd2_ota`) and its CMFB are drawn by `layout/sd2_ota.tcl`, a Magic script written for this cell: the P half left of the centre line and the N half its mirror image, rows and Metal3 verticals placed per net by hand, the MD and MS units of each TAT interdigitated, the input pair as a common-centroid array over two rows with dummies inside its own ring of substrate ties, C1, C2 and the CMFB switches in a column outside each output, and the clock lines in a bus under a vss track. `make layout` writes `build/layout/sd2_ota.gds`, and `make extract` runs Magic's extraction, merges the drawn units back into the schematic's instances with the wiring capacitance kept (`sd2/extract.py`), so that every bench simulates the drawn cell with the schematic's 167 instances and mismatch draws, and prints a symmetry table of the differential nets' wiring. The configuration `signoff/sd2_ota.toml` (kind analog) checks the cell alone: zero DRC errors in the kit's deck, an LVS match, its differential DC gain over a +-0.2 V output at every corner (at least 50 dB), the shift of its clocked output common mode over that swing (`benches/ota_cm_shift.sp`, at most 10 mV), and a planted layout fault (the PMOS cascodes' drain-side gates wired to the NMOS cascode bias, `tests/faults/cascode_gate_on_vcn.patch`) that LVS catches. The cell measures 96.4 x 197.4 um (19,026 um2, a third of the first cut's 56,421 um2) with 2,279 fF of wiring capacitance, and its common mode moves by 0.010 to 0.030 mV over the swing (0.14 to 0.24 mV on the schematic, 38.9 to 40.2 mV on the first cut; `signoff sim` at each corner on commit cf79f83). `make layout-plot` renders `doc/sd2_ota_layout.png`, and `doc/ota.rst` (section 6) gives the figures and the symmetry table of the extracted cell.

## 4 Real-number model

`model/sd2_model_loop.sv` is a SystemVerilog model with real numbers of the loop, one iteration a clock from its phases (`model/sd2_model.sv` drives it with ideal phases), with integrator leakage that follows each OTA's differential gain against its output (a DC sweep of the OTA at the corner, in place of a constant gain and a clip), linear settling with a slew limit, comparator offset and input-referred noise (kT/C of both phases and OTA1's band noise from .noise, an estimate). The model bench (`python3 -m sd2.model_bench sndr`) simulates the blocks at the corner that signoff sets, prints every parameter with its unit, runs the model in Icarus at eight amplitudes from -20 to -1 dBFS with a 5 kHz input and prints the peak in-band SNDR (`sd2/sndr.py`, 4-term Blackman-Harris window, 107.8 kHz band). The bench model_dc runs the whole modulator on transistors and the model at the same DC input and corner and prints the difference of their triangular-weighted means over the specification's 128 clocks after the 16-clock warm-up. `doc/model.rst` gives the equations and where each parameter comes from. `make model PARAMS=file AMP=0.3` runs the model once, and `make model-records` writes the records too long for CI to `doc/model_records.rst` (SNDR against amplitude from -80 dBFS and a 2^18-point spectrum, at tt). `make sine` runs the whole modulator on transistors at tt with a -3 dBFS sine over 4096 clocks after the warm-up, and the model on the same stimulus, and writes both SNDRs, their spectra and the CPU time to `doc/sine_record.rst` (sd2/sine.py; hours on one core, outside CI). A planted circuit fault (Ci1 of 12 units, `tests/faults/ci1_twelve_units.patch`) moves the model's SNDR below its row at every corner.

## 5 Logic

`rtl/sd2_logic.sv` is the logic of `circuits/sd2_clkgen.sp` in synthesizable SystemVerilog: the phase generator with its kit cells instantiated by name and kept, the DAC selects and the output flop, which is a register here and maps to the netlist's kit flop. A test (`tests/test_logic_views.py`) compares every kit cell and connection of the two views. Each phase waits for the other phase's lines through a gap line of its own, so the logic reaches a known state from the clock within one period, while rst_n clears only the output flop (doc/failures.rst, 9.1).

The bench logic_tb (`python3 -m sd2.logic_bench`) runs `rtl/tb/sd2_logic_tb.sv` around the model's loop, which takes its phases and DAC selects from the logic, in Icarus on the RTL and on the flow's synthesized netlist with the kit's cell models and an SDF at the typical corner. It checks phase order and non-overlap, the complements, the selects against q, bs against the q of the last falling edge and the triangular-weighted mean at one DC input (0.3 of full scale, within 0.01), counts unknown outputs at every clock edge after rst_n is released, and prints `failures` and `unknown_outputs`. The bench logic_flow (`python3 -m sd2.flow route`) runs OpenROAD-flow-scripts on the block with `flow/config.mk` and `flow/sd2_logic.sdc` (slow and fast corners, 5% derate, routed), times the routed block at each corner's Liberty alone and prints `slack_slow_ns`, `slack_fast_ns` and `violations` (detailed-route DRC, antenna and electrical-rule counts). The SDC cuts the phase generator's loop at its start gates, because the gaps are set and judged at transistor level. The planted logic fault `tests/faults/flop_rising_edge.patch` clocks the output flop on the rising edge.

## 6 Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic, KLayout, Icarus Verilog 13, Yosys with its built-in read_slang, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3.11 with pip (numpy, matplotlib, klayout, pytest), and the sign-off command `signoff`, which is installed on the chip machines of this workplace and judges every row. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages, draws and extracts OTA1, and runs the modulator on transistors at typical with DC inputs of -0.5, 0 and +0.5 of full scale, printing the bitstream mean, its error and the supply power of each run |
| `make test` | Installs the Python packages, runs the Python tests, prints `signoff/pending`, draws and extracts OTA1, and runs `signoff run` whole on `signoff/sd2_ota.toml` and `signoff/sd2.toml` |

`.ci/run` installs make and Icarus Verilog with apt where they are missing, stops with an error if another tool is missing, and calls `make test`. Other targets: `make layout` and `make extract` (OTA1's drawing and merged extracted netlist in `build/`), `make layout-plot` (the PNG in `doc/`), `make model PARAMS=file` (one model run in Icarus), `make model-records` (the model's long records in `doc/`) and `make datasheet RUN=label` (the datasheet's curves and tables from the sign-off run in `build/signoff/sd2`).

Two longer design runs stay outside CI and write their tables to `doc/`, failures included: `make dcsweep` runs the modulator at nine DC inputs across +-0.8 of full scale at each corner (`doc/dc_sweep.rst`, about 250 CPU minutes), and `make crossings` runs each block's shortest bench at the crossings of the specification's supply and temperature ranges and with the passive corners swapped (`doc/crossings.rst`; its last run took 20 minutes on eight cores).

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file: `sd2_ota`, `sd2_ota2`, `sd2_bias`, `sd2_comparator`, `sd2_clkgen`, the five switch cells, the two integrators and the top `sd2_modulator` |
| `layout/` | The Magic script that draws `sd2_ota`, and the GDS fix-up it needs |
| `sim/` | A Newton-limited build of the kit's PSP103 for the long modulator runs outside CI (doc/attempts/sine_record.rst, section 3) |
| `model/` | The real-number SystemVerilog model: the loop and its driver with ideal phases |
| `rtl/` | The logic in SystemVerilog and its testbench |
| `flow/` | The OpenROAD-flow-scripts configuration, constraints and hooks of the logic |
| `benches/` | Plain ngspice decks, one for each deck bench of the sign-off configurations |
| `sd2/` | Python: bitstream mean, SNDR, the model's and the logic's benches, the logic flow, the merged extraction, the datasheet's curves and tables, the layout plot and the runs outside CI |
| `tests/` | Python tests; inputs written here are in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | The configurations `sd2.toml` and `sd2_ota.toml`, the locked limits and the list of open items |
| `doc/` | The datasheet, OTA sizing and layout, the model, design review, design failures, attempts and the records made outside CI |
