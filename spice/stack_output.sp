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
* Ck sits at the middle of its base bus, beside 26.7 and 33.4 fF of strapped bus wiring (extracted). The stacked-cell
* method puts 70.9 and 13.2 fF here for the 50 ohm load's 1 dB point; Ck is instead chosen where the peak Vce binds,
* at the worst phase of the 3:1 load at fast_hot, so that the three positions peak alike there (runs/ck_vswr.log):
* smaller Ck moves swing down the stack, from Q3 to Q2 and from Q2 to Q1. At 50 ohm the peaks then spread a little more.
xck2 b2 vss cap_cmim w=5.11u l=5.11u   ; 40.0 fF, with Ck3 brings Q1 and Q3 within 15 mV into 3:1 at 90 deg (vswr, fast_hot)
xck3 b3 vss cap_cmim w=1.58u l=1.58u   ; 4.0 fF, twice the smallest legal cap_cmim; Q3 still peaks highest there, Q2 lowest
xrfeed2 t2 b2 vss rppd w=1u l=4u   ; 1.1 kohm keeps Ib*R near 32 mV at 20 mA, because the top tap sits within 0.1 V of the rail at slow_cold
xrfeed3 t3 b3 vss rppd w=1u l=4u

.ends stack_output
