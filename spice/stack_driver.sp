* driver stack
.subckt stack_driver b1 e1 c3 t2 t3 vss

* common-emitter position
* Eight separate Nx=2 instances at 0.75 mA each (0.375 mA per Nx, fT near 240 GHz), so that
* their area draws average; copies made with m would share one draw.
xq1a c1 b1 e1 vss npn13G2 Nx=2
xq1b c1 b1 e1 vss npn13G2 Nx=2
xq1c c1 b1 e1 vss npn13G2 Nx=2
xq1d c1 b1 e1 vss npn13G2 Nx=2
xq1e c1 b1 e1 vss npn13G2 Nx=2
xq1f c1 b1 e1 vss npn13G2 Nx=2
xq1g c1 b1 e1 vss npn13G2 Nx=2
xq1h c1 b1 e1 vss npn13G2 Nx=2

* first common-base position
xq2a c2 b2 c1 vss npn13G2 Nx=2
xq2b c2 b2 c1 vss npn13G2 Nx=2
xq2c c2 b2 c1 vss npn13G2 Nx=2
xq2d c2 b2 c1 vss npn13G2 Nx=2
xq2e c2 b2 c1 vss npn13G2 Nx=2
xq2f c2 b2 c1 vss npn13G2 Nx=2
xq2g c2 b2 c1 vss npn13G2 Nx=2
xq2h c2 b2 c1 vss npn13G2 Nx=2

* second common-base position
xq3a c3 b3 c2 vss npn13G2 Nx=2
xq3b c3 b3 c2 vss npn13G2 Nx=2
xq3c c3 b3 c2 vss npn13G2 Nx=2
xq3d c3 b3 c2 vss npn13G2 Nx=2
xq3e c3 b3 c2 vss npn13G2 Nx=2
xq3f c3 b3 c2 vss npn13G2 Nx=2
xq3g c3 b3 c2 vss npn13G2 Nx=2
xq3h c3 b3 c2 vss npn13G2 Nx=2

* base terminations
xck2 b2 vss cap_cmim w=5.01u l=5.01u   ; 38 fF, stacked-cell plot point "driver Q2 at -8.5 dBm"
xck3 b3 vss cap_cmim w=3.36u l=3.36u   ; 17.5 fF, stacked-cell plot point "driver Q3 at -5.7 dBm"
xrfeed2 t2 b2 vss rppd w=0.5u l=4u   ; 2.15 kohm, a third of the base current of the output stack
xrfeed3 t3 b3 vss rppd w=0.5u l=4u

* wire loads (estimate, dropped once drawn)
cwire_c1 c1 vss 6f
cwire_c2 c2 vss 6f
cwire_b2 b2 vss 3f
cwire_b3 b3 vss 3f
.ends stack_driver
