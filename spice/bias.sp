* bias
.subckt bias vcc vss iref en trim2 trim1 trim0 drv_b1 drv_t2 drv_t3 out_b1 out_t2 out_t3

*** enable logic, vcc domain (en is a 1.08 to 1.32 V level, so the first stage has a resistor load)
* enb1: high when disabled. hv nmos because the node swings to vcc; 4u/0.45u sinks far more than the 10 uA of the
* 324 kohm pull-up (tt) at en = 1.08 V (ss, -40 C); the pull-up only loads enb1 when enabled (vcc/324k = 10 uA)
xinv1 enb1 en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrinv1 vcc enb1 vss rhigh w=0.5u l=100u
* en2 = not enb1 (high when enabled), hv cmos, no standing current
xinv2n en2 enb1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2p en2 enb1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* enb = not en2 (low when enabled): drives the two chain switches (about 0.3 pF of gate), so 4u/8u
xinv3n enb en2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv3p enb en2 vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

*** current multiplier: 100 uA -> x2 (32 units of 6.25 uA at code 100) in lv nmos, each leg under its own hv
*** cascode, then x16 (3.2 mA, output reference) and x3.75 (0.75 mA, driver reference) in an hv pmos mirror.
* Each reference runs at its stack's own common-emitter density (0.625 and 0.375 mA per Nx) and Vce, so that
* density and self-heating track; the trim step is 1/32 of code 100's current.
* hv cascode replica on the input: the pin sits at Vgs(hv) + Vgs(lv); 16 units of 1.25u/2u, one a mirror unit
xmic iref iref ni vss sg13_hv_nmos w=1.25u l=2u ng=1 m=16 as=0.425p ad=0.425p ps=3.18u pd=3.18u
* lv mirror units 1u/2u at 6.25 uA (Vov about 0.17 V); all their terminals stay under 0.7 V
xmi ni ni vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output legs: 28 units always on, 4/2/1 switched by trim2/trim1/trim0; code 000 gives 87.5 %, 111 gives 109.4 %.
* Tolerance held by the project's trim rows: each step within 1 % of the design's 3.125 %, and the two ends
* within 1.5 % of 87.5 and 109.4 % of code 100's output stack current
xmm xm ni sm vss sg13_lv_nmos w=1u l=2u ng=1 m=28 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 xt2 ni st2 vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1 xt1 ni st1 vss sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt0 xt0 ni st0 vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* leg switches, one 2u/0.13u per unit: the fixed legs' switches are always on (gate at en, the same pin level as
* the trim bits), so every unit drops the same few mV and the step stays 1/32 of code 100
xsm sm en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=28 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst2 st2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst1 st1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst0 st0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* leg cascodes: one replica unit a mirror unit, so each leg's drain sits at the input's Vgs whatever the code
* (a shared cascode moved 37 mV over the codes)
xmcm pd g2 xm vss sg13_hv_nmos w=1.25u l=2u ng=1 m=28 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmc2 pd g2 xt2 vss sg13_hv_nmos w=1.25u l=2u ng=1 m=4 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmc1 pd g2 xt1 vss sg13_hv_nmos w=1.25u l=2u ng=1 m=2 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmc0 pd g2 xt0 vss sg13_hv_nmos w=1.25u l=2u ng=1 m=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
* the cascodes' gate follows the pin through 10 kohm (no current when enabled; 30 kohm with the 51 gates added
* 4 ns to enable's settle_ns, schematic, tt); grounded when disabled, which takes all of iref and holds the pin near 1 V
xrg iref g2 vss rhigh w=0.5u l=3.3u
xmgs g2 enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hv pmos mirror, units 20u/1u at 100 uA: with 10u/1u units the outputs' conductance took 1 to 1.8 % off each
* trim step (trim, tt, schematic), though their smaller gate gave settle_ns 29 against 39 ns (enable, tt, schematic)
xmpd pdq pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* the diode's drain through 2.1 kohm (rppd 1u/8u, 0.42 V at code 100): its drop grows with the code as the diode's
* Vsg does, so the diode's Vsd stays near the outputs' (vcc - co), which the codes hardly move. Without it the
* outputs' conductance took 0.5 to 1.6 % off each trim step (operating points, schematic, tt to slow_cold)
xrpd pdq pd vss rppd w=1u l=8u
* pulls the mirror's gate to vcc when disabled, so its outputs are off rather than in weak inversion
xmpu pd en2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output reference: 31.56 units, the part unit drawn at 11.15u, so that the output stack runs 20.0 mA at tt
* (32 units gave 20.28 mA; operating point, schematic)
xmpo co pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=31 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmpp co pd vcc vcc sg13_hv_pmos w=11.15u l=1u ng=1 m=1 as=3.791p ad=3.791p ps=22.98u pd=22.98u
* driver reference: 7.75 units (0.75 mA with the leg switches' drop), the part unit drawn at 15u
xmpr cd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=7 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmph cd pd vcc vcc sg13_hv_pmos w=15u l=1u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

*** output stack loop (reference 5 x Nx=1 at 3.125 mA = 0.625 mA per Nx, as the output stack's 16 x Nx=2 at 20 mA)
* trickle: 113 kohm (tt), about 9 uA enabled, against the level shift's 11 uA. When disabled it keeps the loop
* alive (10 uA in the reference at slow_cold): a dead loop let co overshoot when en rose, 1.43 V on the cascode at
* slow_cold with 162 kohm (enable, extracted)
xtro vcc co vss rhigh w=0.5u l=35u
* reference: 5 separate Nx=1 so the area draws average, Vce held equal to the stack's Q1 by the cascode below
xqroa eo bro vss vss npn13G2 Nx=1
xqrob eo bro vss vss npn13G2 Nx=1
xqroc eo bro vss vss npn13G2 Nx=1
xqrod eo bro vss vss npn13G2 Nx=1
xqroe eo bro vss vss npn13G2 Nx=1
* reference cascode: 5 x Nx=1 at the stack's Q2 density, base from the stack's t2 tap through 6 x the stack's Q2
* feed (1u/4u rppd; 6.4 would match the drop exactly, 6 leaves the reference's Vce about 2 mV high)
xqcoa co bco eo vss npn13G2 Nx=1
xqcob co bco eo vss npn13G2 Nx=1
xqcoc co bco eo vss npn13G2 Nx=1
xqcod co bco eo vss npn13G2 Nx=1
xqcoe co bco eo vss npn13G2 Nx=1
xrcfo1 out_t2 rcfo1 vss rppd w=1u l=4u
xrcfo2 rcfo1 rcfo2 vss rppd w=1u l=4u
xrcfo3 rcfo2 rcfo3 vss rppd w=1u l=4u
xrcfo4 rcfo3 rcfo4 vss rppd w=1u l=4u
xrcfo5 rcfo4 rcfo5 vss rppd w=1u l=4u
xrcfo6 rcfo5 bco vss rppd w=1u l=4u
* level shift: the follower's base sits about a quarter of co below co, through 48.6 kohm of rppd over 146 kohm of
* rhigh. co must stay between the cascode's base (base-collector junction reverse) and 1.45 V above eo (the
* cascode's Vce rating row), and the follower's Vbe falls 0.25 V from -40 to 85 C. rppd's and rhigh's temperature
* coefficients (+170 and -2300 ppm/K) make the shift grow with temperature, 0.46 V at slow_cold to 0.6 V at
* fast_hot, so co keeps 0.19 V or more from the base and 1.24 V or less over eo at every corner and crossing
* (operating points, schematic). An hv nmos follower's Vgs spread from 0.86 V (fast_hot) to 1.26 V (ss at 85 C)
xrso_1 co rso_1 vss rppd w=0.5u l=23.25u
xrso_2 rso_1 rso_2 vss rppd w=0.5u l=23.25u
xrso_3 rso_2 rso_3 vss rppd w=0.5u l=23.25u
xrso_4 rso_3 fgo vss rppd w=0.5u l=23.25u
xrko_1 fgo rko_1 vss rhigh w=0.5u l=15u
xrko_2 rko_1 rko_2 vss rhigh w=0.5u l=15u
xrko_3 rko_2 vss vss rhigh w=0.5u l=15u
* the divider is compensated (26u over 12u plus about 100 fF of base and extracted wiring), so the follower sees
* co's swing at every frequency: uncompensated, its 36 kohm and the base's capacitance gave a pole near the loop's
* crossing, and the loop oscillated. xcco is the loop's dominant pole, a shunt capacitor (no Miller capacitor)
xcso co fgo cap_cmim w=26u l=26u
xcco co vss cap_cmim w=36u l=36u
xcko fgo vss cap_cmim w=12u l=12u
* beta helper: npn follower under an hv nmos cascode gated from t3, which holds its Vce at 0.5 to 1.3 V (from vcc
* it would see 2.4 V, over its 1.6 V rating). It carries only the base currents of the stack's Q1 and of the
* reference (about 35 uA)
xmfco dfo out_t3 cfo vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqfo cfo fgo bus_o vss npn13G2 Nx=1
* base-current injection: the follower's current is mirrored 3.72x into out_t2, fitted with the chain's ratio
* resistors for the 20 mA stack, so the tap carries a current that follows the base currents that load the chain;
* 4u/2u units keep the diode's Vsg low enough for the follower at ss 85 C
xpfo dfo dfo vcc vcc sg13_hv_pmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpio out_t2 dfo vcc vcc sg13_hv_pmos w=14.86u l=2u ng=1 m=4 as=5.052p ad=5.052p ps=30.4u pd=30.4u
* common-emitter feeds in equal rppd units of 1u/2.5u: the stack's is two strings of five (1.7 kohm), the
* reference's sixteen in series, 6.4 times as much at 1/6.4 of the base current, so that both Ib*R drops are equal
xrfoa1 bus_o rfoa1 vss rppd w=1u l=2.5u
xrfoa2 rfoa1 rfoa2 vss rppd w=1u l=2.5u
xrfoa3 rfoa2 rfoa3 vss rppd w=1u l=2.5u
xrfoa4 rfoa3 rfoa4 vss rppd w=1u l=2.5u
xrfoa5 rfoa4 out_b1 vss rppd w=1u l=2.5u
xrfob1 bus_o rfob1 vss rppd w=1u l=2.5u
xrfob2 rfob1 rfob2 vss rppd w=1u l=2.5u
xrfob3 rfob2 rfob3 vss rppd w=1u l=2.5u
xrfob4 rfob3 rfob4 vss rppd w=1u l=2.5u
xrfob5 rfob4 out_b1 vss rppd w=1u l=2.5u
xrbfo1 bus_o rbfo1 vss rppd w=1u l=2.5u
xrbfo2 rbfo1 rbfo2 vss rppd w=1u l=2.5u
xrbfo3 rbfo2 rbfo3 vss rppd w=1u l=2.5u
xrbfo4 rbfo3 rbfo4 vss rppd w=1u l=2.5u
xrbfo5 rbfo4 rbfo5 vss rppd w=1u l=2.5u
xrbfo6 rbfo5 rbfo6 vss rppd w=1u l=2.5u
xrbfo7 rbfo6 rbfo7 vss rppd w=1u l=2.5u
xrbfo8 rbfo7 rbfo8 vss rppd w=1u l=2.5u
xrbfo9 rbfo8 rbfo9 vss rppd w=1u l=2.5u
xrbfo10 rbfo9 rbfo10 vss rppd w=1u l=2.5u
xrbfo11 rbfo10 rbfo11 vss rppd w=1u l=2.5u
xrbfo12 rbfo11 rbfo12 vss rppd w=1u l=2.5u
xrbfo13 rbfo12 rbfo13 vss rppd w=1u l=2.5u
xrbfo14 rbfo13 rbfo14 vss rppd w=1u l=2.5u
xrbfo15 rbfo14 rbfo15 vss rppd w=1u l=2.5u
xrbfo16 rbfo15 bro vss rppd w=1u l=2.5u
* across the reference's feed: cancels the pole of the 10.9 kohm feed and the reference's base capacitance,
* worth about 20 deg of phase margin
xcffo bus_o bro cap_cmim w=8u l=8u

*** driver stack loop (reference 2 x Nx=1 at 0.75 mA = 0.375 mA per Nx, as the driver stack's 16 x Nx=1 at 6 mA)
* trickle: 97 kohm (tt), about 10 uA enabled, against the level shift's 14 uA; keeps the loop alive when disabled
xtrd vcc cd vss rhigh w=0.5u l=30u
xqrda ed brd vss vss npn13G2 Nx=1
xqrdb ed brd vss vss npn13G2 Nx=1
* cascode from the driver's t2 through 8 x the driver's Q2 feed (0.5u/4u rppd): the stack runs 8 times the current
xqcda cd bcd ed vss npn13G2 Nx=1
xqcdb cd bcd ed vss npn13G2 Nx=1
xrcfd1 drv_t2 rcfd1 vss rppd w=0.5u l=4u
xrcfd2 rcfd1 rcfd2 vss rppd w=0.5u l=4u
xrcfd3 rcfd2 rcfd3 vss rppd w=0.5u l=4u
xrcfd4 rcfd3 rcfd4 vss rppd w=0.5u l=4u
xrcfd5 rcfd4 rcfd5 vss rppd w=0.5u l=4u
xrcfd6 rcfd5 rcfd6 vss rppd w=0.5u l=4u
xrcfd7 rcfd6 rcfd7 vss rppd w=0.5u l=4u
xrcfd8 rcfd7 bcd vss rppd w=0.5u l=4u
* level shift as for the output loop, 48.6 kohm rppd over 113 kohm rhigh (0.3 of cd): the smaller follower current
* gives a smaller Vbe
xrsd_1 cd rsd_1 vss rppd w=0.5u l=23.25u
xrsd_2 rsd_1 rsd_2 vss rppd w=0.5u l=23.25u
xrsd_3 rsd_2 rsd_3 vss rppd w=0.5u l=23.25u
xrsd_4 rsd_3 fgd vss rppd w=0.5u l=23.25u
xrkd fgd vss vss rhigh w=0.5u l=35u
xcsd cd fgd cap_cmim w=26u l=26u
xccd cd vss cap_cmim w=20u l=20u
xckd fgd vss cap_cmim w=14u l=14u
* beta helper as for the output loop; it carries (6 + 0.75) mA/beta, about 10 uA
xmfcd dfd drv_t3 cfd vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqfd cfd fgd bus_d vss npn13G2 Nx=1
* base-current injection into drv_t2, 4.13x (the first version's 3.1x scaled as for the output loop)
xpfd dfd dfd vcc vcc sg13_hv_pmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpid drv_t2 dfd vcc vcc sg13_hv_pmos w=16.5u l=2u ng=1 m=4 as=5.61p ad=5.61p ps=33.68u pd=33.68u
* common-emitter feed 0.5u/4u rppd, 2.1 kohm; the reference's is eight in series (1/8 of the current)
xrfd bus_d drv_b1 vss rppd w=0.5u l=4u
xrbfd1 bus_d rbfd1 vss rppd w=0.5u l=4u
xrbfd2 rbfd1 rbfd2 vss rppd w=0.5u l=4u
xrbfd3 rbfd2 rbfd3 vss rppd w=0.5u l=4u
xrbfd4 rbfd3 rbfd4 vss rppd w=0.5u l=4u
xrbfd5 rbfd4 rbfd5 vss rppd w=0.5u l=4u
xrbfd6 rbfd5 rbfd6 vss rppd w=0.5u l=4u
xrbfd7 rbfd6 rbfd7 vss rppd w=0.5u l=4u
xrbfd8 rbfd7 brd vss rppd w=0.5u l=4u
* feed-forward as for the output loop
xcffd bus_d brd cap_cmim w=6u l=6u

*** output divider chain: vcc - [switch] - ra - t3 - [switch] - rb - M - t2 - rc - M - M - vss, M = Vbe multiplier
* Three Vbe elements make both taps move with Vbe as the stack's bases do (review finding 10), and the resistors
* carry the rail's share. The ratio resistors (4u wide, 1.3/1.5/0.96u long) and the t2 injection are fitted for
* the 20 mA stack with the multipliers' ratio k = 16/15, over tt, the three corners and the four crossings of
* slow_cold and fast_hot with the other temperature and rail: the output stack's worst Vce error is 4.12 %
* (fast_hot and slow_cold at 85 C pull opposite ways), against 6.54 % with the 16 mA fit (operating points,
* schematic). Half the resistance (8u wide) fitted to 3.38 %, but t2 then fell faster than t3 when en fell and
* the middle device peaked at 1.479 V at fast_hot (enable, schematic) against 1.45 V. rb includes the lower
* switch's on resistance.
* disabled: both hv pmos open, and the chain runs through 3.9 kohm above t3 and 2.6 kohm below it. The Vbe
* multipliers hold their voltage at any current, so a disable resistance all above t3 (6.5 kohm in the first
* version) left t3 low and 1.56 V on the output stack's top device at fast_hot; split, the drop below t3 lifts it
* and the top and middle devices share the rail (1.15 V at tt, enable, schematic)
xrxo vcc notop vss rhigh w=0.5u l=1.25u
* hv pmos 8 x 20u/0.45u, 29 to 39 ohm on over the corners, fitted in with ra
xswo notop enb vcc vcc sg13_hv_pmos w=20u l=0.45u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* ratio resistors in rhigh like the multipliers, so that the taps follow ratios alone; one width, 4u, carries the
* chain's 0.9 mA at ff 85 C 3.465 V at under half the kit's 0.6 mA/um; rc is at the 0.96u minimum length.
* Low ohms: the stack's Q3 base current loads t3 through ra and rb, and rhigh spreads by 25 % over the corners
xrao notop out_t3 vss rhigh w=4u l=1.3u
xrxo2 out_t3 nbo vss rhigh w=0.5u l=0.85u
* the lower switch, as the upper one; its source is t3, so it is fully on when enb is low
xswo2 nbo enb out_t3 vcc sg13_hv_pmos w=20u l=0.45u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrbo nbo no1 vss rhigh w=4u l=1.5u
* Vbe multiplier: npn13G2 Nx=1 (Vce = k*Vbe, about 0.9 V) with r1 12.7k rhigh and r2 as 15 units of r1 in series
* (191k, 4.5 uA), so that k = 16/15 holds over process and temperature
xmo1 no1 no1b out_t2 vss npn13G2 Nx=1
xr1o1 no1 no1b vss rhigh w=0.5u l=3.83u
xr2o1_1 no1b r2o1_1 vss rhigh w=0.5u l=3.83u
xr2o1_2 r2o1_1 r2o1_2 vss rhigh w=0.5u l=3.83u
xr2o1_3 r2o1_2 r2o1_3 vss rhigh w=0.5u l=3.83u
xr2o1_4 r2o1_3 r2o1_4 vss rhigh w=0.5u l=3.83u
xr2o1_5 r2o1_4 r2o1_5 vss rhigh w=0.5u l=3.83u
xr2o1_6 r2o1_5 r2o1_6 vss rhigh w=0.5u l=3.83u
xr2o1_7 r2o1_6 r2o1_7 vss rhigh w=0.5u l=3.83u
xr2o1_8 r2o1_7 r2o1_8 vss rhigh w=0.5u l=3.83u
xr2o1_9 r2o1_8 r2o1_9 vss rhigh w=0.5u l=3.83u
xr2o1_10 r2o1_9 r2o1_10 vss rhigh w=0.5u l=3.83u
xr2o1_11 r2o1_10 r2o1_11 vss rhigh w=0.5u l=3.83u
xr2o1_12 r2o1_11 r2o1_12 vss rhigh w=0.5u l=3.83u
xr2o1_13 r2o1_12 r2o1_13 vss rhigh w=0.5u l=3.83u
xr2o1_14 r2o1_13 r2o1_14 vss rhigh w=0.5u l=3.83u
xr2o1_15 r2o1_14 out_t2 vss rhigh w=0.5u l=3.83u
xrco out_t2 no2 vss rhigh w=4u l=0.96u
xmo2 no2 no2b no3 vss npn13G2 Nx=1
xr1o2 no2 no2b vss rhigh w=0.5u l=3.83u
xr2o2_1 no2b r2o2_1 vss rhigh w=0.5u l=3.83u
xr2o2_2 r2o2_1 r2o2_2 vss rhigh w=0.5u l=3.83u
xr2o2_3 r2o2_2 r2o2_3 vss rhigh w=0.5u l=3.83u
xr2o2_4 r2o2_3 r2o2_4 vss rhigh w=0.5u l=3.83u
xr2o2_5 r2o2_4 r2o2_5 vss rhigh w=0.5u l=3.83u
xr2o2_6 r2o2_5 r2o2_6 vss rhigh w=0.5u l=3.83u
xr2o2_7 r2o2_6 r2o2_7 vss rhigh w=0.5u l=3.83u
xr2o2_8 r2o2_7 r2o2_8 vss rhigh w=0.5u l=3.83u
xr2o2_9 r2o2_8 r2o2_9 vss rhigh w=0.5u l=3.83u
xr2o2_10 r2o2_9 r2o2_10 vss rhigh w=0.5u l=3.83u
xr2o2_11 r2o2_10 r2o2_11 vss rhigh w=0.5u l=3.83u
xr2o2_12 r2o2_11 r2o2_12 vss rhigh w=0.5u l=3.83u
xr2o2_13 r2o2_12 r2o2_13 vss rhigh w=0.5u l=3.83u
xr2o2_14 r2o2_13 r2o2_14 vss rhigh w=0.5u l=3.83u
xr2o2_15 r2o2_14 no3 vss rhigh w=0.5u l=3.83u
xmo3 no3 no3b vss vss npn13G2 Nx=1
xr1o3 no3 no3b vss rhigh w=0.5u l=3.83u
xr2o3_1 no3b r2o3_1 vss rhigh w=0.5u l=3.83u
xr2o3_2 r2o3_1 r2o3_2 vss rhigh w=0.5u l=3.83u
xr2o3_3 r2o3_2 r2o3_3 vss rhigh w=0.5u l=3.83u
xr2o3_4 r2o3_3 r2o3_4 vss rhigh w=0.5u l=3.83u
xr2o3_5 r2o3_4 r2o3_5 vss rhigh w=0.5u l=3.83u
xr2o3_6 r2o3_5 r2o3_6 vss rhigh w=0.5u l=3.83u
xr2o3_7 r2o3_6 r2o3_7 vss rhigh w=0.5u l=3.83u
xr2o3_8 r2o3_7 r2o3_8 vss rhigh w=0.5u l=3.83u
xr2o3_9 r2o3_8 r2o3_9 vss rhigh w=0.5u l=3.83u
xr2o3_10 r2o3_9 r2o3_10 vss rhigh w=0.5u l=3.83u
xr2o3_11 r2o3_10 r2o3_11 vss rhigh w=0.5u l=3.83u
xr2o3_12 r2o3_11 r2o3_12 vss rhigh w=0.5u l=3.83u
xr2o3_13 r2o3_12 r2o3_13 vss rhigh w=0.5u l=3.83u
xr2o3_14 r2o3_13 r2o3_14 vss rhigh w=0.5u l=3.83u
xr2o3_15 r2o3_14 vss vss rhigh w=0.5u l=3.83u
* tap bypass: 3 pF cmim (1.9 ohm at 28 GHz), a solid RF ground for the stacks' Q3/Q2 base feeds
xct3o out_t3 vss cap_cmim w=45u l=45u
xct2o out_t2 vss cap_cmim w=45u l=45u

*** driver divider chain: vcc - [switch] - ra - t3 - [switch] - rb - M - t2 - rc - M - M - vss, M = Vbe multiplier
* Three Vbe elements make both taps move with Vbe as the stack's bases do (review finding 10), and the resistors
* carry the rail's share. ra/rb/rc = 1380/1345/944 ohm, fitted with the multipliers' ratio (k = 12/11) and the
* t2 injection over tt, -40/85 C, 3.135/3.465 V, ss/ff at 27 C and the two corners. The chain draws about
* 0.57 mW at tt and 1.3 mW at ff 85 C 3.465 V.
* disabled: 6.2 kohm above t3 and 4 kohm below it, split as in the output chain
xrxd vcc ndtop vss rhigh w=0.5u l=2u
* hv pmos 8 x 20u/0.45u, 29 to 39 ohm on over the corners, fitted in with ra
xswd ndtop enb vcc vcc sg13_hv_pmos w=20u l=0.45u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* ratio resistors in rhigh, 4u wide
xrad ndtop drv_t3 vss rhigh w=4u l=3.86u
xrxd2 drv_t3 nbd vss rhigh w=0.5u l=1.3u
xswd2 nbd enb drv_t3 vcc sg13_hv_pmos w=20u l=0.45u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrbd nbd nd1 vss rhigh w=4u l=3.67u
* Vbe multiplier: npn13G2 Nx=1 with r1 16.7k rhigh and r2 as 11 units of r1 in series (184k), k = 12/11
xmd1 nd1 nd1b drv_t2 vss npn13G2 Nx=1
xr1d1 nd1 nd1b vss rhigh w=0.5u l=5.07u
xr2d1_1 nd1b r2d1_1 vss rhigh w=0.5u l=5.07u
xr2d1_2 r2d1_1 r2d1_2 vss rhigh w=0.5u l=5.07u
xr2d1_3 r2d1_2 r2d1_3 vss rhigh w=0.5u l=5.07u
xr2d1_4 r2d1_3 r2d1_4 vss rhigh w=0.5u l=5.07u
xr2d1_5 r2d1_4 r2d1_5 vss rhigh w=0.5u l=5.07u
xr2d1_6 r2d1_5 r2d1_6 vss rhigh w=0.5u l=5.07u
xr2d1_7 r2d1_6 r2d1_7 vss rhigh w=0.5u l=5.07u
xr2d1_8 r2d1_7 r2d1_8 vss rhigh w=0.5u l=5.07u
xr2d1_9 r2d1_8 r2d1_9 vss rhigh w=0.5u l=5.07u
xr2d1_10 r2d1_9 r2d1_10 vss rhigh w=0.5u l=5.07u
xr2d1_11 r2d1_10 drv_t2 vss rhigh w=0.5u l=5.07u
xrcd drv_t2 nd2 vss rhigh w=4u l=2.61u
xmd2 nd2 nd2b nd3 vss npn13G2 Nx=1
xr1d2 nd2 nd2b vss rhigh w=0.5u l=5.07u
xr2d2_1 nd2b r2d2_1 vss rhigh w=0.5u l=5.07u
xr2d2_2 r2d2_1 r2d2_2 vss rhigh w=0.5u l=5.07u
xr2d2_3 r2d2_2 r2d2_3 vss rhigh w=0.5u l=5.07u
xr2d2_4 r2d2_3 r2d2_4 vss rhigh w=0.5u l=5.07u
xr2d2_5 r2d2_4 r2d2_5 vss rhigh w=0.5u l=5.07u
xr2d2_6 r2d2_5 r2d2_6 vss rhigh w=0.5u l=5.07u
xr2d2_7 r2d2_6 r2d2_7 vss rhigh w=0.5u l=5.07u
xr2d2_8 r2d2_7 r2d2_8 vss rhigh w=0.5u l=5.07u
xr2d2_9 r2d2_8 r2d2_9 vss rhigh w=0.5u l=5.07u
xr2d2_10 r2d2_9 r2d2_10 vss rhigh w=0.5u l=5.07u
xr2d2_11 r2d2_10 nd3 vss rhigh w=0.5u l=5.07u
xmd3 nd3 nd3b vss vss npn13G2 Nx=1
xr1d3 nd3 nd3b vss rhigh w=0.5u l=5.07u
xr2d3_1 nd3b r2d3_1 vss rhigh w=0.5u l=5.07u
xr2d3_2 r2d3_1 r2d3_2 vss rhigh w=0.5u l=5.07u
xr2d3_3 r2d3_2 r2d3_3 vss rhigh w=0.5u l=5.07u
xr2d3_4 r2d3_3 r2d3_4 vss rhigh w=0.5u l=5.07u
xr2d3_5 r2d3_4 r2d3_5 vss rhigh w=0.5u l=5.07u
xr2d3_6 r2d3_5 r2d3_6 vss rhigh w=0.5u l=5.07u
xr2d3_7 r2d3_6 r2d3_7 vss rhigh w=0.5u l=5.07u
xr2d3_8 r2d3_7 r2d3_8 vss rhigh w=0.5u l=5.07u
xr2d3_9 r2d3_8 r2d3_9 vss rhigh w=0.5u l=5.07u
xr2d3_10 r2d3_9 r2d3_10 vss rhigh w=0.5u l=5.07u
xr2d3_11 r2d3_10 vss vss rhigh w=0.5u l=5.07u
* tap bypass: 3 pF cmim
xct3d drv_t3 vss cap_cmim w=45u l=45u
xct2d drv_t2 vss cap_cmim w=45u l=45u
.ends bias
