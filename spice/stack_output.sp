* output stack
.subckt stack_output b1 e1 c3 t2 t3 vss

* common-emitter position
* Sixteen separate Nx=2 instances at 1.25 mA each (0.625 mA per Nx, fT near 270 GHz in the
* stacked-cell fit), so that their area draws average; copies made with m would share one draw.
xq1a c1 b1 e1 vss npn13G2 Nx=2
xq1b c1 b1 e1 vss npn13G2 Nx=2
xq1c c1 b1 e1 vss npn13G2 Nx=2
xq1d c1 b1 e1 vss npn13G2 Nx=2
xq1e c1 b1 e1 vss npn13G2 Nx=2
xq1f c1 b1 e1 vss npn13G2 Nx=2
xq1g c1 b1 e1 vss npn13G2 Nx=2
xq1h c1 b1 e1 vss npn13G2 Nx=2
xq1i c1 b1 e1 vss npn13G2 Nx=2
xq1j c1 b1 e1 vss npn13G2 Nx=2
xq1k c1 b1 e1 vss npn13G2 Nx=2
xq1l c1 b1 e1 vss npn13G2 Nx=2
xq1m c1 b1 e1 vss npn13G2 Nx=2
xq1n c1 b1 e1 vss npn13G2 Nx=2
xq1o c1 b1 e1 vss npn13G2 Nx=2
xq1p c1 b1 e1 vss npn13G2 Nx=2

* first common-base position
xq2a c2 b2 c1 vss npn13G2 Nx=2
xq2b c2 b2 c1 vss npn13G2 Nx=2
xq2c c2 b2 c1 vss npn13G2 Nx=2
xq2d c2 b2 c1 vss npn13G2 Nx=2
xq2e c2 b2 c1 vss npn13G2 Nx=2
xq2f c2 b2 c1 vss npn13G2 Nx=2
xq2g c2 b2 c1 vss npn13G2 Nx=2
xq2h c2 b2 c1 vss npn13G2 Nx=2
xq2i c2 b2 c1 vss npn13G2 Nx=2
xq2j c2 b2 c1 vss npn13G2 Nx=2
xq2k c2 b2 c1 vss npn13G2 Nx=2
xq2l c2 b2 c1 vss npn13G2 Nx=2
xq2m c2 b2 c1 vss npn13G2 Nx=2
xq2n c2 b2 c1 vss npn13G2 Nx=2
xq2o c2 b2 c1 vss npn13G2 Nx=2
xq2p c2 b2 c1 vss npn13G2 Nx=2

* second common-base position
xq3a c3 b3 c2 vss npn13G2 Nx=2
xq3b c3 b3 c2 vss npn13G2 Nx=2
xq3c c3 b3 c2 vss npn13G2 Nx=2
xq3d c3 b3 c2 vss npn13G2 Nx=2
xq3e c3 b3 c2 vss npn13G2 Nx=2
xq3f c3 b3 c2 vss npn13G2 Nx=2
xq3g c3 b3 c2 vss npn13G2 Nx=2
xq3h c3 b3 c2 vss npn13G2 Nx=2
xq3i c3 b3 c2 vss npn13G2 Nx=2
xq3j c3 b3 c2 vss npn13G2 Nx=2
xq3k c3 b3 c2 vss npn13G2 Nx=2
xq3l c3 b3 c2 vss npn13G2 Nx=2
xq3m c3 b3 c2 vss npn13G2 Nx=2
xq3n c3 b3 c2 vss npn13G2 Nx=2
xq3o c3 b3 c2 vss npn13G2 Nx=2
xq3p c3 b3 c2 vss npn13G2 Nx=2

* base terminations
* Ck is solved beside the extracted wiring of its strapped base bus (19 and 24 fF), so it is the drawn capacitor
xck2 b2 vss cap_cmim w=7.17u l=7.17u   ; 78.3 fF, stacked-cell plot point "output Q2 at +4.3 dBm"
xck3 b3 vss cap_cmim w=3.85u l=3.85u   ; 22.9 fF, stacked-cell plot point "output Q3 at +7.2 dBm"
xrfeed2 t2 b2 vss rppd w=1u l=4u   ; 1.1 kohm keeps Ib*R near 32 mV at 20 mA, because the top tap sits within 0.1 V of the rail at slow_cold
xrfeed3 t3 b3 vss rppd w=1u l=4u

.ends stack_output
