=========================
Real-number model
=========================

1 Loop
======

The model is a SystemVerilog loop with real numbers,
``model/sd2_model_loop.sv``, that takes one iteration a clock from its
phases. ``model/sd2_model.sv`` drives it with ideal phases for the SNDR and
DC runs in Icarus (``make model``), and the logic testbench drives it from
the phase generator and DAC selects of ``rtl/sd2_logic.sv``. Voltages are
differential. At the start of phi1 the comparator decides from x2, and the
DAC level v is +vref for a one and -vref for a zero. On phi2 both
integrators take their charge, and x2 takes x1 as it was before that phi2:

.. code-block:: text

   e(x) = integral of dv / A(v) from 0 to x
   d1   = a1 (u + n - v - e1(x1)) / (1 + (1 + a1) / A1(x1))
   d2   = (a2 x1 - b2 v - (a2 + b2) e2(x2)) / (1 + (1 + a2 + b2) / A2(x2))
   x1   = x1 + settle(d1, tau1, slew1)
   x2   = x2 + settle(d2, tau2, slew2)

u is the input and n a Gaussian sample of the input-referred noise, drawn
from a seeded generator. A1 and A2 are the differential DC gains of OTA1
and OTA2 at the integrator's present differential output, interpolated
linearly between the rows of each OTA's gain table. e is the differential
input that the OTA needs to hold its output at x. It is integrated from the
table by trapezoids, is zero at zero output and is interpolated in the same
way.

The steps come from the charge balance at the summing nodes. With w the
charge input over Ci and c the sum of the sampling capacitors over Ci, the
output after the transfer x' obeys x' + (1 + c) e(x') = x + e(x) + w, and
d1 and d2 are that balance solved to first order about the present output.
For a constant gain A they reduce to the usual leaky integrator, which keeps
(1 + 1/A) / (1 + (1 + c)/A) of its state and passes 1 / (1 + (1 + c)/A) of
its input. Where the gain falls at large outputs, the step falls with it,
and the output stops where the OTA's output no longer follows its input.
No swing limit is set apart from the table. Beyond the table's end rows
the gain of the end row is kept and e grows at that gain.

settle() moves the output by a step d with a linear time constant tau and a
slew limit. The step settles as d (1 - exp(-tset/tau)) when |d| <= slew tau,
and otherwise slews for |d|/slew - tau and settles linearly for the rest of
tset. The comparator decides on x2 plus its offset, with its threshold moved
by half the hysteresis against the last decision.

Some parts of the leakage are still estimates:

* The gain and e are taken at the output before the transfer and held for
  the whole step. A step that runs into the falling part of the curve
  therefore overshoots the settled charge balance by up to its own size,
  at most a1 (|u| + vref) for x1.
* The curves are static. They are swept with the phases held in the phi2
  state and the CMFB node held at its DC value by a fixture, so the output
  common mode stays exactly at its reference. The clocked CMFB at large
  swings is not in them.
* The OTA's systematic offset is removed, because e is zero at zero output.
* tau and slew come from steps that start at zero output, and do not
  depend on the output.

2 Parameters
============

The model bench (``python3 -m sd2.model_bench sndr``, the bench model of
signoff/sd2.toml) simulates the blocks at the corner that signoff sets,
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and prints every
scalar parameter with its unit before it runs the model. It writes the
parameters to ``model_params.txt``, one name and value a line, and the gain
tables as rows of ``gain1`` or ``gain2``, differential output (V) and gain,
in rising output. The model stops with an error on a row it cannot read, on
a table whose output does not rise, on a gain that is not positive, on a
table that does not span zero output and on a table given together with
gain1_db or gain2_db. Without a table it takes a constant gain1_db and
gain2_db (80 dB by default, as in the logic testbench).

The table below gives where each parameter comes from.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - a1, a2, b2
     - unit capacitor counts of circuits/sd2_int1.sp and sd2_int2.sp
   * - vref
     - refp - refn of the benches, 0.6 V
   * - gain1, gain2 tables
     - DC sweep of each OTA on its own, its inputs driven by a servo that
       sets vid = vset - vod, vset from -1.5 to +1.5 V in 5 mV steps with
       reltol 1e-6 and vntol 1e-9, gain = deriv(vod) / deriv(vid); the rows
       run from zero output outward while vod rises and the gain stays
       positive
   * - tau1, tau2
     - a 20 mV step through Cs into each OTA in its integrator (Ci as
       feedback), the time from 10% to 1% of the step over ln 10
   * - slew1, slew2
     - the full-scale step (1.2 V) in the same circuit, the steepest slope
       between 20% and 80% of the output step
   * - tset
     - half a clock less 2.5 ns of gaps, 33.7 ns
   * - cmp_offset
     - the comparator's decisions on a staircase of -4 to +4 mV, the
       midpoint between the last zero and the first one
   * - cmp_hyst
     - zero; cmp_decide finds no wrong decision on alternating 1 mV inputs,
       and the staircase does not measure it
   * - noise
     - kT/C of both phases on both sides, 4kT/Cs1 with Cs1 from the unit
       capacitor measured at the corner, and OTA1's band noise from .noise
       (an estimate, since ngspice has no periodic noise analysis), spread
       as white noise over the Nyquist band (times OSR)

The bench fails a sweep whose ends do not fall below unity gain, since the
model would then keep a gain that the OTA was never seen to lose. It also
fails a sweep whose gain at zero output differs by more than 1 dB from the
OTA's .ac gain at 10 Hz (gain1_db and gain2_db, printed for that check and
not passed to the model). The OTA is instantiated from the pin list that
the simulated netlist declares. For an OTA without a vcm pin the CMFB
fixture holds the output common mode at the OTA's own ``vcmo``.

3 Figures
=========

The bench runs the model for 65,536 clocks at -20, -15, -10, -6, -4, -3, -2
and -1 dBFS with a 5 kHz input and prints the largest in-band SNDR as
sndr_db (``sd2/sndr.py``: 4-term Blackman-Harris window, signal over the
window's main lobe of +-4 bins, DC's lobe excluded, band to 107.8 kHz). The
bench model_dc takes the whole modulator on transistors at a DC input
(mod_dc's deck): in a sign-off run it reads the bitstream of mod_dc's run
at the same corner and input from the folder beside its own, once that run's
read-out has ended (it checks up to 360 times, 10 s apart, and fails if
the run failed or had not ended), and elsewhere it runs the deck itself,
which doubled the CPU time of CI's whole-modulator runs. It extracts the
parameters at the same corner, runs the model
from the same zero state over the same 44 clocks before its window (28 to
the release at 2 us and the 16-clock warm-up), and prints agreement, the
difference of the two triangular-weighted means over the specification's
128 bits.

The model gave the figures below in the sign-off run of commit 16e9191
(``signoff run signoff/sd2.toml``, benches model and model_dc), its
parameters from block runs with the extracted OTA1 and the schematic of
every other block. The agreement column gives the three DC inputs -0.5, 0
and +0.5.

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db, dB
     - Peak at, dBFS
     - agreement at -0.5, 0, +0.5
   * - tt
     - 71.32
     - -2
     - 0, 0.00048, 0
   * - ss_cold
     - 70.83
     - -2
     - 0.00144, 0, 0
   * - ff_hot
     - 71.45
     - -2
     - 0.00096, 0, 0.00048

``make model-records`` takes the parameters at tt and writes the records
too long for CI to ``doc/model_records.rst``: SNDR against amplitude from
-80 dBFS, the gain tables at a few outputs, and a 2^18-point spectrum.
