==========================================
Whole-modulator run time and step control
==========================================

1 Circuit
=========

The runs below are mod_dc at tt on the schematic with the lean switches,
the rebuilt phase generator and the unsliced OTA2: 418 MOS instances in
``sd2_modulator`` and 32 in the bench's load flop, 450 in all, against 762
in the first landing. Every run is one ngspice process on one thread, with
rst_n released at 2 us and a 12.5 us stop time. The supply is 0.5 ohm with
2 nF of decoupling on vdd unless a row says otherwise. CPU times are the
user time of ngspice with four to nine other simulations sharing the eight
cores, so they read somewhat higher than on an idle machine.

2 Short runs, first 4 us
========================

These runs differ only in the step control of the transient, at dcin = 0.5.
They were read with ``.options acct`` on copies of the deck.

.. list-table::
   :header-rows: 1

   * - Step control
     - CPU s
     - Accepted points
     - Iterations
     - Result
   * - reltol 1e-3, max step 2 ns, gear, trtol 7
     - 117.6
     - 9,981
     - 58,485
     - ran to the end
   * - as above, trtol 20
     - 77.9
     - 6,086
     - 39,237
     - ran to the end
   * - as above, trap in place of gear
     - 79.4
     - 6,741
     - 40,290
     - ran to the end
   * - max step 4 ns, gear, trtol 7
     - 25.9
     - 1,987
     - 26,384
     - stopped at 1.2 us, so its time counts for nothing

About 80% of the accepted points lie in the 6 ns after each clock edge;
between the edges the maximum step sets the count. With a 1 ns maximum
step (the first landing's setting) there are about 2,800 points per
microsecond.

3 Whole runs, 12.5 us
=====================

Each whole run gives the triangular-weighted mean error of the 128 bits
and the supply power over the window. The bitstreams differ bit by bit
between settings, as a chaotic loop must, while the means agree.

.. list-table::
   :header-rows: 1

   * - Step control
     - dcin
     - CPU min
     - Error
     - Power, mW
     - Result
   * - 0.5 ohm with 2 nF behind 50 mohm of ESR, max step 1 ns, gear
     - 0.5
     - 1.8
     - 
     - 
     - stopped at 3.37 us, time step too small on vdd
   * - 2 nF straight on vdd, max step 1 ns, gear
     - 0.5
     - 7.4
     - 
     - 
     - stopped at 11.67 us, time step too small on vdd
   * - max step 2 ns, gear, trtol 7
     - 0.5
     - 7.7
     - 0.00048
     - 0.8092
     - ran to the end
   * - max step 2 ns, gear, trtol 7
     - 0
     - 7.5
     - 0.00048
     - 0.8093
     - ran to the end
   * - max step 2 ns, gear, trtol 20
     - 0.5
     - 4.4
     - 0.00048
     - 0.8094
     - ran to the end
   * - max step 2 ns, gear, trtol 20, nine runs over the corners
     - all
     - 
     - 
     - 
     - all nine stopped between 0.66 and 4.9 us, time step too small on vdd
   * - max step 2 ns, trap, trtol 7
     - 0.5
     - 4.6
     - 0.00096
     - 0.8102
     - ran to the end
   * - max step 2 ns, trap, trtol 7
     - 0
     - 5.1
     - 0.00000
     - 0.8104
     - ran to the end

Raising the transient iteration limit to 40 or gmin to 1e-11 did not move
the stop at 0.69 us of the trtol 20 run at dcin = 0, so the failures are
not a Newton iteration count. Gear with trtol 20 takes steps that the next
edge can't recover from. Trapezoidal integration, with its default
truncation tolerance, cuts the points by a third as trtol 20 did and ran
to the end wherever it was tried, so mod_dc used it with a 2 ns maximum
step and a relative tolerance of 1e-3, until the stops of section 4 made
it change to gear.

4 Runs that stopped, and the choice of gear
===========================================

The trapezoidal setting of section 3 stopped two of the nine CI runs at
ff_hot with "Timestep too small ... trouble with node vdd". Every stopped
run that was written out to its stop showed the phase generator's gap line
switching (doc/failures.rst, 5.9). The settings below were run on the
circuit of the time, one ngspice process each, four to nine at once on the
eight cores, so the CPU times read high. "Stopped" gives the simulated time
of the stop.

.. list-table::
   :header-rows: 1

   * - Circuit and step control
     - Runs
     - Result
     - CPU s a run
   * - landed circuit, trapezoidal, reltol 1e-3, 2 ns maximum step
     - CI, nine
     - ff_hot at dcin -0.5 and +0.5 stopped at 5.29 and 6.59 us
     - 346 at tt on an idle machine
   * - as above, xmu = 0.3
     - ff_hot at -0.5 and +0.5, tt at 0
     - +0.5 stopped at 5.15 us
     - 306 to 324
   * - OTA1 of attempt 3 (doc/attempts/ota_offset.rst), trapezoidal, chgtol 1e-15
     - ff_hot at -0.5 and +0.5, tt at 0, ss_cold at +0.5
     - ff_hot +0.5 stopped at 10.25 us
     - 470 to 519
   * - same circuit, gear, reltol 1e-3
     - ff_hot at -0.5 and +0.5, tt at 0, ss_cold at +0.5
     - all ran; a repeat at tt, dcin +0.5 stopped at 1.92 us
     - 425 to 479
   * - as above at tt, dcin +0.5, with reltol 2e-3, with trtol 12, or with
       five sink slices
     - one each
     - stopped at 3.34, 1.63 and 1.92 us
     -
   * - the failing runs stopped at 2.5 us, with gmin 1e-10, with 100
       transient iterations, with rshunt 1e9
     - two each
     - gmin and the iteration limit stopped at the same time; rshunt
       stopped one of the two
     -
   * - 3 fF wire loads on the phase generator's internal nets
     - trapezoidal and gear, four each
     - trapezoidal stopped at ff_hot +0.5 (3.44 us), gear at ff_hot -0.5
       (7.54 us)
     - 296 to 304 (trapezoidal), 415 to 433 (gear)
   * - wire loads, and the trim cell sg13g2_dlygate4sd1 in place of
       sg13g2_dlygate4sd2, trapezoidal
     - nine (CI's)
     - five stopped, between 0.71 and 9.71 us
     -
   * - as above, gear, reltol 1e-3, 2 ns maximum step
     - nine (CI's)
     - all ran; errors 0 to 0.00096
     - 556 (5,002 CPU s for the nine, eight at once)
   * - wire loads, the gap line as a buffer, a 28 kohm rppd and a 24 fF
       cap_cmim, trapezoidal
     - nine (CI's)
     - all nine stopped, between 1.05 and 9.03 us
     -

mod_dc therefore runs with gear, reltol 1e-3 and a 2 ns maximum step, on
the wire-loaded phase generator with the all-130 nm trim cell. That costs
about a third more CPU time than the trapezoidal setting did, and the run
is above the 5-minute aim; the figure measured on an idle machine is in the
README. The cause inside the long-channel delay cells was not found: the
same cells driven alone, with an ideal or a resistive supply, ran 400
cycles at ff_hot without a stop.

5 The stop traced, and three more settings
==========================================

With ngspice's debug output on (``set ngdebug``), every stop of section 4
that was rerun printed "node vdd is nan" before "Timestep too small": the
whole solution vector turns NaN, and vdd is only the first node that the
convergence test reads. The stop is therefore no supply or tolerance
problem. Rerun with every node saved over the last few steps, the stops at
ff_hot, dcin 0 (3.878 us) and at tt, dcin -0.5 (0.764 us, trapezoidal with
rshunt) showed the same event as section 4: in the last accepted step
(0.11 and 0.25 ns) the inner nodes of one gap-line delay cell moved by 0.5
to 1.05 V, and the cell's output or input was carried 50 mV past the rail.
Those nodes hold about 1 fC, a tenth of the default charge tolerance
(chgtol, 10 fC), which then sets the truncation tolerance, so the step
control lets such a node cross in one step; the Newton iteration of the
next point then evaluates the kit's MOS model to NaN.

The runs below are the nine CI points (three corners, dcin -0.5, 0, +0.5)
on the circuit of section 4 with its gear setting replaced as the row says,
eight to ten runs at once on the eight cores.

.. list-table::
   :header-rows: 1

   * - Step control
     - Runs
     - Result
     - CPU s a run
   * - gear, reltol 1e-3, 2 ns maximum step (mod_dc as committed)
     - tt, dcin +0.5
     - ran to the end, error 0.00096, 0.808 mW
     - 537 (``time`` around ``signoff sim``)
   * - trapezoidal, and 1 fF from every netlist node to ground (cshunt)
     - nine
     - four stopped (ff_hot at -0.5, 0 and +0.5, ss_cold at -0.5, between
       3.88 and 11.41 us)
     - 363 to 382 for the five that ran
   * - trapezoidal, rshunt 1e9 (1 nS on every matrix diagonal)
     - nine
     - five stopped between 0.76 and 3.73 us
     -
   * - trapezoidal, chgtol 1e-15
     - tt +0.5, ff_hot 0 (a stopped case)
     - both ran to the end
     - 636 and 646
   * - trapezoidal, chgtol 1e-16
     - six
     - ended unfinished after 13 minutes, far slower than gear
     -

A tenfold lower charge tolerance lets the step control see the delay
cells' inner nodes, and both runs tried went through, but it costs more
than gear. No setting tried gives a robust run under the 6-minute bound:
gear stays, and the row mod_dc_cpu_time stays open in signoff/pending. The
run would reach the bound only with about a third fewer time points or
instances. The phase generator's edges, where about 85% of the points lie
(87 points in the 4 ns after each clock edge with gear), and OTA1's 140
instances, which its offset needs, are what remains to work on.

Short runs to 2.6 us at tt (gear, one process each, four at once) then
tried the cheapest cuts in the phase generator and the bench. Attributing
each time point to the node that moved most in it puts about 90% of the
points in the phase generator (its NOR4 idle gate alone 19%, the two long
delay cells 20%), but the points are shared by everything that moves at the
time, so removing one cell's activity saves little:

.. list-table::
   :header-rows: 1

   * - Change
     - Time points
     - Newton iterations
   * - none
     - 8,136
     - 35,223
   * - idle gate as a NOR2 of phi1d and phi2d, without dp and dn
     - 8,016
     - 34,929
   * - as above, trim delay cell replaced by a buffer
     - 7,867
     - 33,384
   * - NOR2 idle gate, bench load flop replaced by an inverter input
     - 8,072
     - 34,785

Two more runs replaced the gap line itself: three buffers in place of the
three delay cells (a gap far too short, as a bound on what the line costs)
cut the Newton iterations from 35,223 to 29,212, and two inverters each
loading a 74 fF cap_cmim, then a buffer, to 29,505. The loaded inverters
gave gaps of 0.90 ns at ff_hot and 2.35 ns at ss_cold (clk_phases), a
spread that no capacitor size fits between the 1 ns and 2.5 ns limits,
because the inverters' drive and the capacitor corner move together. The
CPU seconds of these short runs varied by up to 40% between repeats of one
deck with the load on the machine, so the iteration counts are the
comparison. Even together these cuts would leave a whole run above the
bound, and each would weaken a margin (the S4 interlock, the gap at
ff_hot) or the bench's load, so none was taken.

6 Extracted OTA1, and 2 fF on every net
=======================================

With the drawn OTA1's merged extracted netlist in place, the CI run of
commit 47d9c01 (gear, reltol 1e-3, 2 ns maximum step) stopped three of
its nine mod_dc runs, at tt +0.5 (2.72 us) and ff_hot -0.5 and +0.5 (12.1
and 3.59 us), each with the NaN of section 5. The stopped decks were rerun
with one option added, one ngspice process each, eight to thirteen at once:

.. list-table::
   :header-rows: 1

   * - Added to gear, reltol 1e-3
     - Runs
     - Result
     - CPU s a run
   * - chgtol 1e-15
     - ff_hot +0.5
     - stopped at 2.03 us
     -
   * - chgtol 1e-15, chgtol 3e-15, trtol 3
     - tt +0.5, ff_hot -0.5
     - ended unfinished after 13 minutes, slower than the others
     -
   * - cshunt 1e-15 (1 fF from every netlist node to ground)
     - tt +0.5
     - ran to the end
     - 655
   * - cshunt 2e-15
     - ff_hot +0.5, then the nine CI points
     - all ten ran to the end; errors 0.00048 to 0.00096, 0.812 mW at tt
     - 603 to 686

The capacitors reach the inner nodes of the kit's delay cells, which
otherwise hold only transistor charge, so the step control no longer lets
them cross within one step. mod_dc runs with gear, reltol 1e-3 and 2 fF on
every net, about as fast as without it. The run stays above the 6-minute
bound.

7 CI's time
===========

The CI run of commit 47d9c01 took 190 CPU minutes (11,402 s) without the
model's benches: the nine mod_dc runs about 92, the 30 ota_offset samples
63 (126 s each with the extracted OTA1), int1_step 22 and int2_coef 15,
with 15 more for the planted fault that reruns int2_coef. model_dc adds
nine whole-modulator runs, so four benches were made cheaper, each checked
at its corners against the figures it gave before:

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Figures before and after
     - CPU s a run
   * - int1_step
     - 30 warm-up clocks in place of 50
     - settling 9.2, 20.2, 5.9 ns; 9.2, 20.0, 5.8 ns
     - 435 before
   * - int2_coef
     - 30 warm-up clocks in place of 60, phases from bench sources
       (benches/include/phase_sources.sp, tt timing of sd2_clkgen)
     - a2 0.4974 to 0.4979, b2 0.1662 to 0.1664; a2 0.4964 to 0.4989,
       b2 0.1666 to 0.1680
     - 294 before, 26 to 29 after
   * - ota_offset
     - phases from the same bench sources
     - sigma 1.67 mV; 2.55 mV (doc/attempts/ota_offset.rst)
     - 126 before, 29 after
   * - model_dc
     - 64-bit window, half of mod_dc's (doc/model.rst)
     - agreement 0.0019 at tt, +0.5
     - 376

8 Redrawn OTA1, and 3 fF on every net
=====================================

With the redrawn OTA1 (commit f1d4d9e) the CI run stopped mod_dc at
ff_hot, dcin 0 at 2.14 us with the NaN of section 5, and model_dc, which
reads that run's bits, waited for a read-out that signoff never wrote. The
other eight runs went through. The stop follows the step sequence, so it
moves with every change of the netlist.

A deck that repeats a stopped run from the start with trapezoidal
integration ran that case to the end (12.51 us, 649 CPU s in all, error
0.000481), but signoff reads the first run's "Timestep too small" in the
log and gives the row no value, so the repeat was dropped. The nine CI
points were then run with two fixed settings, four to ten simulations at
once on the eight cores (``signoff sim signoff/sd2.toml mod_dc -j 4`` on
clones of commit d8ccddb with the setting changed).

.. list-table::
   :header-rows: 1

   * - Step control (reltol 1e-3, 2 ns maximum step)
     - Result
     - Errors
   * - trapezoidal, 2 fF on every net
     - ff_hot, dcin +0.5 stopped at 7.65 us
     - 0 to 0.000481 in the eight that ran
   * - gear, 3 fF on every net
     - all nine ran to the end
     - 0.000481 to 0.000962

mod_dc runs with gear and 3 fF on every net. This is a choice that runs
the nine points of this netlist, not a cure: the sine record stopped in
every long run (doc/attempts/sine_record.rst). model_dc no longer waits
when ngspice has ended without a read-out: 30 checks after the end it
fails.
