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

*** current multiplier: 100 uA -> x4 (32 units of 12.5 uA at code 100) in lv nmos under an hv cascode,
*** then x10 (4 mA, output reference) and x7.5 (3 mA, driver reference) in an hv pmos mirror.
* The gain of 70 in all is far above a plain x10 to x15 because each reference is 8 separate Nx=1 devices run at its
* stack's own common-emitter density (0.5 and 0.375 mA per Nx) and Vce, so that density and self-heating track.
* hv cascode replica on the input: the pin sits at Vgs(hv) + Vgs(lv), 1.75 to 1.92 V enabled (1.37 to 1.76 V disabled);
* hv because the pin's source may pull it up. 10u/1u runs at the same density as the output cascode (4 x 10u/1u, 400 uA).
xmic iref iref ni vss sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* lv mirror units 1u/2u (12.5 uA each, Vov about 0.25 V for matching); all their terminals stay under 0.7 V
xmi ni ni vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output legs: 28 units always on, 4/2/1 units switched by trim2/trim1/trim0: one step is 1/32 (3.1 %) of code 100,
* code 000 gives 87.5 %, code 111 gives 109.4 %. The trim bench reads 88.2 to 108.8 % of code 100's output stack
* current at all three corners, 2.9 % a step: about 6 % of each step does not reach the stack (not traced further).
* Tolerance held by the project's trim rows: each step at least half the design step (1.56 %), and the two ends
* within 1.5 % of code 100's current of 87.5 % and 109.4 %.
xmm x ni vss vss sg13_lv_nmos w=1u l=2u ng=1 m=28 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 x ni st2 vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1 x ni st1 vss sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt0 x ni st0 vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* trim switches: lv nmos (gate at the pin level, drain under 0.7 V), one 2u/0.13u per unit so that every leg
* drops the same few mV (under 1 % of a step's error)
xst2 st2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst1 st1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst0 st0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output cascode: holds the lv drains at the input diode's Vgs and takes the pmos diode's 2 V
xmc pd g2 x vss sg13_hv_nmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* its gate follows the pin through 30 kohm (no current when enabled, about 3 ns to turn on); grounded when disabled,
* which stops the multiplier and diverts about 50 uA of iref through the resistor (the input diode keeps the rest)
xrg iref g2 vss rhigh w=0.5u l=10u
xmgs g2 enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hv pmos mirror, units 10u/0.5u at 100 uA (Vsg 1.09 to 1.26 V); the outputs keep 1.1 V or more of Vsd at every corner
xmpd pd pd vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* pulls the mirror's gate to vcc when disabled, so its outputs are off rather than in weak inversion
xmpu pd en2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpo co pd vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpr cd pd vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 m=30 as=3.4p ad=3.4p ps=20.68u pd=20.68u

*** output stack loop (reference 8 x Nx=1 at 4 mA = 0.5 mA per Nx, as the output stack's 16 x Nx=2 at 16 mA)
* trickle: 175 kohm (tt) from vcc, about 10 uA (6 uA at ss -40 C, 20 uA at ff 85 C); when disabled it keeps the loop
* alive, so the output stack runs at about 45 uA (25 to 82 uA: 3 to 10 uA per instance); enabled it adds 0.3 %
xtro vcc co vss rhigh w=0.5u l=54u
* reference: 8 separate Nx=1 so the area draws average, Vce held equal to the stack's Q1 by the cascode below
xqroa eo bro vss vss npn13G2 Nx=1
xqrob eo bro vss vss npn13G2 Nx=1
xqroc eo bro vss vss npn13G2 Nx=1
xqrod eo bro vss vss npn13G2 Nx=1
xqroe eo bro vss vss npn13G2 Nx=1
xqrof eo bro vss vss npn13G2 Nx=1
xqrog eo bro vss vss npn13G2 Nx=1
xqroh eo bro vss vss npn13G2 Nx=1
* reference cascode: 8 x Nx=1 at the stack's Q2 density, base from the stack's t2 tap through 4 x the stack's Q2
* feed (1u/4u rppd), so its emitter sits where the stack's Q1 collector sits: Vce(ref) = Vce(Q1) at every corner
xqcoa co bco eo vss npn13G2 Nx=1
xqcob co bco eo vss npn13G2 Nx=1
xqcoc co bco eo vss npn13G2 Nx=1
xqcod co bco eo vss npn13G2 Nx=1
xqcoe co bco eo vss npn13G2 Nx=1
xqcof co bco eo vss npn13G2 Nx=1
xqcog co bco eo vss npn13G2 Nx=1
xqcoh co bco eo vss npn13G2 Nx=1
xrcfo1 out_t2 rcfo1 vss rppd w=1u l=4u
xrcfo2 rcfo1 rcfo2 vss rppd w=1u l=4u
xrcfo3 rcfo2 rcfo3 vss rppd w=1u l=4u
xrcfo4 rcfo3 bco vss rppd w=1u l=4u
* beta helper: hv nmos source follower (an npn follower from vcc would see 2.4 V Vce, over its 1.6 V rating).
* It carries only the base currents of the stack's Q1 and of the reference (20 mA/beta, about 28 uA); 20u/1u gives
* Vgs of about 0.9 to 1.1 V, which puts co at 1.7 to 2.0 V: 0.55 to 0.95 V of Vce for the cascode, over 1.1 V for the pmos
xmfo dfo co bus_o vss sg13_hv_nmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* base-current injection: the follower's drain current is mirrored 3.5x into out_t2 (about 93 uA at tt), so the
* tap carries a current that follows the base currents that load the chain; 2u/2u units for matching at low current,
* the injector's Vsd (vcc - t2, 1.1 to 1.5 V) stays close to the diode's Vsg. Ratio fitted over tt, -40/85 C,
* 3.135/3.465 V, ss/ff at 27 C and the two corners.
xpfo dfo dfo vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpio out_t2 dfo vcc vcc sg13_hv_pmos w=27.9u l=2u ng=1 m=1 as=9.486p ad=9.486p ps=56.48u pd=56.48u
* common-emitter feed: 1u/6u rppd, 1.59 kohm (enough not to load the RF base node); the reference's feed is four of
* them in series (6.3 kohm), so at 1/4 of the current its Ib*R drop is the same, about 35 mV
xrfo bus_o out_b1 vss rppd w=1u l=6u
xrbfo1 bus_o rbfo1 vss rppd w=1u l=6u
xrbfo2 rbfo1 rbfo2 vss rppd w=1u l=6u
xrbfo3 rbfo2 rbfo3 vss rppd w=1u l=6u
xrbfo4 rbfo3 bro vss rppd w=1u l=6u
* Miller compensation, co to the reference base: 0.49 pF with the 6.3 kohm feed puts the loop's crossing near
* 18 MHz, under the follower and reference poles, with about 89 deg of phase margin (loopgain)
xcmo co bro cap_cmim w=18u l=18u

*** driver stack loop (reference 8 x Nx=1 at 3 mA = 0.375 mA per Nx, as the driver stack's 16 x Nx=1 at 6 mA)
* trickle: 88 kohm (tt), about 20 uA (12 to 40 uA): keeps the driver stack near 44 uA (3 to 10 uA per instance) when
* disabled; +0.7 % to the reference when enabled
xtrd vcc cd vss rhigh w=0.5u l=27u
xqrda ed brd vss vss npn13G2 Nx=1
xqrdb ed brd vss vss npn13G2 Nx=1
xqrdc ed brd vss vss npn13G2 Nx=1
xqrdd ed brd vss vss npn13G2 Nx=1
xqrde ed brd vss vss npn13G2 Nx=1
xqrdf ed brd vss vss npn13G2 Nx=1
xqrdg ed brd vss vss npn13G2 Nx=1
xqrdh ed brd vss vss npn13G2 Nx=1
* cascode from the driver's t2 through 2 x the driver's Q2 feed (0.5u/4u rppd): the stack runs twice the current
xqcda cd bcd ed vss npn13G2 Nx=1
xqcdb cd bcd ed vss npn13G2 Nx=1
xqcdc cd bcd ed vss npn13G2 Nx=1
xqcdd cd bcd ed vss npn13G2 Nx=1
xqcde cd bcd ed vss npn13G2 Nx=1
xqcdf cd bcd ed vss npn13G2 Nx=1
xqcdg cd bcd ed vss npn13G2 Nx=1
xqcdh cd bcd ed vss npn13G2 Nx=1
xrcfd1 drv_t2 rcfd1 vss rppd w=0.5u l=4u
xrcfd2 rcfd1 bcd vss rppd w=0.5u l=4u
* beta helper as for the output loop; it carries 9 mA/beta, about 12 uA
xmfd dfd cd bus_d vss sg13_hv_nmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* base-current injection into drv_t2, 3.1x the follower's current (about 36 uA at tt)
xpfd dfd dfd vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpid drv_t2 dfd vcc vcc sg13_hv_pmos w=25.1u l=2u ng=1 m=1 as=8.534p ad=8.534p ps=50.88u pd=50.88u
* common-emitter feed 0.5u/4u rppd, 2.1 kohm; the reference's feed is two in series (half the current)
xrfd bus_d drv_b1 vss rppd w=0.5u l=4u
xrbfd1 bus_d rbfd1 vss rppd w=0.5u l=4u
xrbfd2 rbfd1 brd vss rppd w=0.5u l=4u
* Miller compensation: 0.73 pF with the 4.2 kohm feed, the same crossing as the output loop
xcmd cd brd cap_cmim w=22u l=22u

*** output divider chain: vcc - [switch] - ra - t3 - rb - M - t2 - rc - M - M - vss, M = Vbe multiplier
* Three Vbe elements make both taps move with Vbe as the stack's bases do (review finding 10), and the resistors
* carry the rail's share. ra/rb/rc = 612/588/380 ohm, fitted with the multipliers' ratio (k = 16/15) and the
* t2 injection over tt, -40/85 C, 3.135/3.465 V, ss/ff at 27 C and the two corners. The chain draws about
* 1.2 mW at tt and 2.7 mW at ff 85 C 3.465 V.
* disabled: 6.5 kohm in series (the hv pmos opens), so the taps stay defined. 10 kohm would leave t3 low enough
* to put 1.63 V on the output stack's top device at ff 85 C 3.465 V; 6.5 kohm gives 1.56 V and 1.94 mW disabled.
xrxo vcc notop vss rhigh w=0.5u l=2.09u
* hv pmos 8 x 20u/0.45u, 29 to 39 ohm on over the corners, fitted in with ra
xswo notop enb vcc vcc sg13_hv_pmos w=20u l=0.45u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* ratio resistors in rhigh like the multipliers, so that the taps follow ratios alone; one width, 4u, carries the
* 0.79 mA of ff 85 C 3.465 V at a third of the kit's 0.6 mA/um and keeps rc above the 0.96u minimum length.
* Low ohms: the stack's Q3 base current loads t3 through ra and rb, and rhigh spreads by 25 % over the corners
xrao notop out_t3 vss rhigh w=4u l=1.65u
xrbo out_t3 no1 vss rhigh w=4u l=1.58u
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
xrco out_t2 no2 vss rhigh w=4u l=0.98u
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

*** driver divider chain: vcc - [switch] - ra - t3 - rb - M - t2 - rc - M - M - vss, M = Vbe multiplier
* Three Vbe elements make both taps move with Vbe as the stack's bases do (review finding 10), and the resistors
* carry the rail's share. ra/rb/rc = 1380/1345/944 ohm, fitted with the multipliers' ratio (k = 12/11) and the
* t2 injection over tt, -40/85 C, 3.135/3.465 V, ss/ff at 27 C and the two corners. The chain draws about
* 0.57 mW at tt and 1.3 mW at ff 85 C 3.465 V.
* disabled: 10 kohm in series (the hv pmos opens), so the chain drops to 20 to 100 uA and the taps stay defined
xrxd vcc ndtop vss rhigh w=0.5u l=3.3u
* hv pmos 8 x 20u/0.45u, 29 to 39 ohm on over the corners, fitted in with ra
xswd ndtop enb vcc vcc sg13_hv_pmos w=20u l=0.45u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* ratio resistors in rhigh at the output chain's 4u width
xrad ndtop drv_t3 vss rhigh w=4u l=3.86u
xrbd drv_t3 nd1 vss rhigh w=4u l=3.76u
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
