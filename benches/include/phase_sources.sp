* ============================================================================
* phase_sources.sp  phases and DAC selects from the bench, tt timing
* ============================================================================
* Timing of sd2_clkgen at tt under its switch loads (clk_phases): phi1e
* starts 1.8 ns after the rising clock edge and ends 0.3 ns after the
* falling one, phi1d follows it by 0.65 ns, and phi2 starts 1.5 ns after
* phi1d ends. Edges of 0.3 ns through 50 ohm stand for the drivers. q
* alternates every cycle, high from the second clock, so dp and dn take
* turns with phi2.

.param t0={tclk/2}
.param edge=0.3n
.param w1={tclk/2 - 1.5n}
.param w2={tclk/2 - 2.15n}
VP1E   p1e_s   0 pulse(0 {vdd} {t0 + 1.8n}  {edge} {edge} {w1 - edge} {tclk})
VP1EB  p1eb_s  0 pulse({vdd} 0 {t0 + 1.8n}  {edge} {edge} {w1 - edge} {tclk})
VP1D   p1d_s   0 pulse(0 {vdd} {t0 + 2.45n} {edge} {edge} {w1 - edge} {tclk})
VP1DB  p1db_s  0 pulse({vdd} 0 {t0 + 2.45n} {edge} {edge} {w1 - edge} {tclk})
VP2    p2_s    0 pulse(0 {vdd} {t0 + tclk/2 + 2.45n} {edge} {edge} {w2 - edge} {tclk})
VP2B   p2b_s   0 pulse({vdd} 0 {t0 + tclk/2 + 2.45n} {edge} {edge} {w2 - edge} {tclk})
VP2D   p2d_s   0 pulse(0 {vdd} {t0 + tclk/2 + 2.55n} {edge} {edge} {w2 - edge} {tclk})
VP2DB  p2db_s  0 pulse({vdd} 0 {t0 + tclk/2 + 2.55n} {edge} {edge} {w2 - edge} {tclk})
VDP    dp_s    0 pulse(0 {vdd} {t0 + tclk/2 + 2.6n} {edge} {edge} {w2 - edge - 0.1n} {2*tclk})
VDPB   dpb_s   0 pulse({vdd} 0 {t0 + tclk/2 + 2.6n} {edge} {edge} {w2 - edge - 0.1n} {2*tclk})
VDN    dn_s    0 pulse(0 {vdd} {t0 + 3*tclk/2 + 2.6n} {edge} {edge} {w2 - edge - 0.1n} {2*tclk})
VDNB   dnb_s   0 pulse({vdd} 0 {t0 + 3*tclk/2 + 2.6n} {edge} {edge} {w2 - edge - 0.1n} {2*tclk})
RP1E   p1e_s   phi1e  50
RP1EB  p1eb_s  phi1eb 50
RP1D   p1d_s   phi1d  50
RP1DB  p1db_s  phi1db 50
RP2    p2_s    phi2   50
RP2B   p2b_s   phi2b  50
RP2D   p2d_s   phi2d  50
RP2DB  p2db_s  phi2db 50
RDP    dp_s    dp     50
RDPB   dpb_s   dpb    50
RDN    dn_s    dn     50
RDNB   dnb_s   dnb    50
