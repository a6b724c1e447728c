* driver stack
.subckt stack_driver b1 e1 c3 t2 t3 vss

* common-emitter position
* Sixteen separate Nx=1 instances at 0.375 mA each (0.375 mA per Nx, fT near 240 GHz), so that
* their area draws average; copies made with m would share one draw.
xq1a c1 b1 e1 vss npn13G2 Nx=1
xq1b c1 b1 e1 vss npn13G2 Nx=1
xq1c c1 b1 e1 vss npn13G2 Nx=1
xq1d c1 b1 e1 vss npn13G2 Nx=1
xq1e c1 b1 e1 vss npn13G2 Nx=1
xq1f c1 b1 e1 vss npn13G2 Nx=1
xq1g c1 b1 e1 vss npn13G2 Nx=1
xq1h c1 b1 e1 vss npn13G2 Nx=1
xq1i c1 b1 e1 vss npn13G2 Nx=1
xq1j c1 b1 e1 vss npn13G2 Nx=1
xq1k c1 b1 e1 vss npn13G2 Nx=1
xq1l c1 b1 e1 vss npn13G2 Nx=1
xq1m c1 b1 e1 vss npn13G2 Nx=1
xq1n c1 b1 e1 vss npn13G2 Nx=1
xq1o c1 b1 e1 vss npn13G2 Nx=1
xq1p c1 b1 e1 vss npn13G2 Nx=1

* first common-base position
xq2a c2 b2 c1 vss npn13G2 Nx=1
xq2b c2 b2 c1 vss npn13G2 Nx=1
xq2c c2 b2 c1 vss npn13G2 Nx=1
xq2d c2 b2 c1 vss npn13G2 Nx=1
xq2e c2 b2 c1 vss npn13G2 Nx=1
xq2f c2 b2 c1 vss npn13G2 Nx=1
xq2g c2 b2 c1 vss npn13G2 Nx=1
xq2h c2 b2 c1 vss npn13G2 Nx=1
xq2i c2 b2 c1 vss npn13G2 Nx=1
xq2j c2 b2 c1 vss npn13G2 Nx=1
xq2k c2 b2 c1 vss npn13G2 Nx=1
xq2l c2 b2 c1 vss npn13G2 Nx=1
xq2m c2 b2 c1 vss npn13G2 Nx=1
xq2n c2 b2 c1 vss npn13G2 Nx=1
xq2o c2 b2 c1 vss npn13G2 Nx=1
xq2p c2 b2 c1 vss npn13G2 Nx=1

* second common-base position
xq3a c3 b3 c2 vss npn13G2 Nx=1
xq3b c3 b3 c2 vss npn13G2 Nx=1
xq3c c3 b3 c2 vss npn13G2 Nx=1
xq3d c3 b3 c2 vss npn13G2 Nx=1
xq3e c3 b3 c2 vss npn13G2 Nx=1
xq3f c3 b3 c2 vss npn13G2 Nx=1
xq3g c3 b3 c2 vss npn13G2 Nx=1
xq3h c3 b3 c2 vss npn13G2 Nx=1
xq3i c3 b3 c2 vss npn13G2 Nx=1
xq3j c3 b3 c2 vss npn13G2 Nx=1
xq3k c3 b3 c2 vss npn13G2 Nx=1
xq3l c3 b3 c2 vss npn13G2 Nx=1
xq3m c3 b3 c2 vss npn13G2 Nx=1
xq3n c3 b3 c2 vss npn13G2 Nx=1
xq3o c3 b3 c2 vss npn13G2 Nx=1
xq3p c3 b3 c2 vss npn13G2 Nx=1

* base terminations
* Ck was solved beside the extracted wiring of the unstrapped base bus (about 12 fF). The TopMetal1 strap
* adds 5 to 8 fF, which the solve cannot take back from a 7.9 fF Ck3, so these stand (design notes).
xck2 b2 vss cap_cmim w=4.35u l=4.35u   ; 29.1 fF, stacked-cell plot point "driver Q2 at -9.4 dBm"
xck3 b3 vss cap_cmim w=2.24u l=2.24u   ; 7.9 fF, stacked-cell plot point "driver Q3 at -6.6 dBm"
xrfeed2 t2 b2 vss rppd w=0.5u l=4u   ; 2.15 kohm: the driver's base current is 3/10 of the output stack's (6 mA against 20 mA), so Ib*R is about half the output's (17 mV against 32 mV at typical, stacked-cell script)
xrfeed3 t3 b3 vss rppd w=0.5u l=4u

.ends stack_driver
