* ============================================================================
* supply_refs.sp  ramped supply, references and common modes
* ============================================================================
* The including deck sets tramp, vrefp and vrefn. Every source starts at
* 0 V and ramps with the supply, so the run starts from the zero state.

* Regulated rail, 0.5 ohm, with 2 nF of board and package decoupling on vdd.
* Without the capacitor, vdd was a node of femtosecond time constant that
* the phase drivers' spikes hit at every edge.
VSUP vsup 0 pwl(0 0 {tramp} {vdd})
RSUP vsup vdd 0.5
CDEC vdd 0 2n
VSS vss 0 0

VREFP refp_s 0 pwl(0 0 {tramp} {vrefp})
VREFN refn_s 0 pwl(0 0 {tramp} {vrefn})
VVCM vcm_s 0 pwl(0 0 {tramp} 0.6)
VVCMI vcmi_s 0 pwl(0 0 {tramp} 0.75)
RREFP refp_s refp 100
RREFN refn_s refn 100
RVCM vcm_s vcm 100
RVCMI vcmi_s vcmi 100
