mod_dc: whole modulator at a DC input
* ============================================================================
* mod_dc.sp  whole modulator on transistors at a DC input
* ============================================================================

.include ../circuits/sd2_modulator.sp

.param dcin=0
.param tramp=1u
.param vrefp=0.9
.param vrefn=0.3
.param trelease=2u
.param tclk={1/13.8e6}
.param nbits=128
.param tstart={trelease + 16.5*tclk}
* a sine on top of dcin for the sine record (make sine): amplitude as a
* fraction of full scale, zero phase at the first counted clock
.param amp=0
.param fin=0

* ----------------------------------------------------------------------------
* Supply, references, input
* ----------------------------------------------------------------------------

.include include/supply_refs.sp
VINP vinp_s 0 pwl(0 0 {tramp} {0.6 + 0.3*dcin})
VINN vinn_s 0 pwl(0 0 {tramp} {0.6 - 0.3*dcin})
VSINP vinp_t vinp_s sin(0 {0.3*amp} {fin} {tstart - tclk/2})
VSINN vinn_s vinn_t sin(0 {0.3*amp} {fin} {tstart - tclk/2})
RINP vinp_t vinp 100
RINN vinn_t vinn 100

* ----------------------------------------------------------------------------
* Clock from the start, reset released at trelease
* ----------------------------------------------------------------------------

VCLK clk_s 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
RCLK clk_s clk 50
VRST rst_s 0 pwl(0 0 {trelease} 0 {trelease + 0.5n} {vdd})
RRST rst_s rst_n 50

* ----------------------------------------------------------------------------
* Modulator, bs loaded by a kit flop
* ----------------------------------------------------------------------------

XDUT vinp vinn refp refn vcm vcmi clk rst_n bs vdd vss sd2_modulator
XLOAD bs_q clk bs rst_n vdd vss sg13g2_dfrbpq_1

.tran 1n {trelease + (17 + nbits)*tclk} 0 2n uic
* Step control from measured runs (doc/attempts/mod_dc_cpu.rst). Gear, because
* trapezoidal runs stopped at the phase generator's delay line at every corner
* (doc/failures.rst, 5.9). The figure is a count of bits.
* cshunt puts 3 fF from every net to ground, about the least wiring a net
* has. The delay cells' inner nodes otherwise hold only transistor charge,
* cross within one step, and leave the MOS model evaluating to NaN. With the
* redrawn OTA1, 2 fF stopped one of the nine CI runs (mod_dc_cpu.rst, 8).
.options reltol=1e-3 method=gear cshunt=3e-15
.meas tran isup avg i(VSUP) from={tstart} to={trelease + (16.5 + nbits)*tclk}
.meas tran power_mw param='-isup*vdd*1e3'
* x1's swing, differential and on each side, at the window start and over it
BX1D x1d 0 v=v(xdut.x1p)-v(xdut.x1n)
.meas tran x1_start find v(x1d) at={tstart}
.meas tran x1_max max v(x1d) from={tstart} to={trelease + (16.5 + nbits)*tclk}
.meas tran x1_min min v(x1d) from={tstart} to={trelease + (16.5 + nbits)*tclk}
.meas tran x1p_hi max v(xdut.x1p) from={tstart} to={trelease + (16.5 + nbits)*tclk}
.meas tran x1p_lo min v(xdut.x1p) from={tstart} to={trelease + (16.5 + nbits)*tclk}

* Only what the measures and bits.txt read is kept, which holds the memory
* of the 4096-clock sine record to a few megabytes.
.save v(clk) v(rst_n) v(bs) v(x1d) v(xdut.x1p) i(vsup)

.control
set wr_singlescale
set wr_vecnames
run
wrdata bits.txt v(clk) v(rst_n) v(bs)
quit
.endc

.end
