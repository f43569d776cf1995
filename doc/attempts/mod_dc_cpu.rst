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
