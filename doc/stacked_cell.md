# Stacked-cell design of the base capacitors

This is how `design/stacked_cell.py` works. It writes doc/stacked_cell.png, which is generated and never edited by hand, and prints the chosen Ck of each cell. Decks, raw output and a JSON summary go to build/stacked_cell/.

It needs ngspice, the IHP SG13G2 kit under $PDK_ROOT, numpy, scipy (a dependency of scikit-rf) and matplotlib. The chosen Ck are put into spice/stack_output.sp and spice/stack_driver.sp by hand, each with the label of its plot point, and tests/test_netlist_ck.py holds the netlists to the plot.

## Inputs
The design as it stands is read from spice/*.sp at run time (read_netlists): Nx and count of
the npn13G2 at each position, the feed resistors, the present Ck, Le of each stack,
match_inter and match_out.  The bias currents, Vce and the output load line are constants at
the top of the script (BIAS), since the netlists do not show them, and so is the extracted
wiring capacitance of the drawn stacks' base buses and inner collector nodes (WIRING), read
off `signoff extract`.

## Method

The method is that of the stacked-PA paper ("A 200-GHz Power Amplifier With 18.7-dBm Psat in 45-nm CMOS SOI", IEEE Journal of Solid-State Circuits, 2024), read with base for gate, emitter for source and collector for drain.

1. Section III-A, Fig. 1: one npn13G2 instance of each stack is biased in ngspice (its instance
   current, Vce 1.1 V, 27 C, hbt_typ) and its common-emitter Y-parameters are taken from
   20 to 40 GHz by AC analysis with voltage drives (port 1 base, port 2 collector).  The
   substrate terminal gets its own AC source so that the collector-substrate admittance Ycs
   is measured and taken out of Y22: in a common-base position the substrate capacitance
   hangs from the collector to ground, not to the emitter, so it belongs to the intercell
   node and not to Cce.  The Fig. 1 topology (Cbe||Rbe, Cbc||Rbc, Cce||(Rce + Lce) and
   gm = gm0 exp(-j w tau)) is then fitted by least squares over 26 to 30 GHz, and the
   instance is scaled by sixteen to a stack position.
2. Section III-B: only gm0 is lowered with compression.  The compression is modelled by a
   Rapp soft limiter (smoothness p = 2) on the intrinsic current phasor, saturating at the
   class-A clipping current Imax = min(Ic, (Vce - Vknee)/Ropt); at a compression of c dB
   gm0 is gm0_small_signal * 10**(-c/20), the current amplitude is Im = Imax u 10**(-c/20)
   with u from (1 + u**(2p))**(1/(2p)) = 10**(c/20), and Vm = Ropt Im.  The design point is
   the one all three positions share at the output stack's 1 dB point (principle 2 of
   section IV, and the vce_peak_spread row): 1 dB of gm0 compression in the output stack.
3. Section IV-A, (5) to (12) with Appendix A (13) to (16): for that (Vm, Ropt, gm) the cell's
   Ik and Iin do not depend on Zk, and (7) gives Zk for each input power.  The base of a
   common-base position here is not a pure reactance: the feed resistor (rppd, its 28 GHz
   admittance taken from ngspice) and the extracted wiring of the base bus sit in parallel with Ck, so
   (7) is solved in its general form Re(Zk Ik Iin*) = 2 Pin - (Vm/Ropt) Re(Iin*/gm) with
   Zk = 1/(Yfeed + j w Ck), a quadratic in the susceptance; of its roots the one with the
   least loss in the termination (largest added power) is kept.  The added power is (12)
   less |Ik|^2 Re(Zk)/2, the loss in the feed resistor.
4. Section IV, (1) to (4): the input power of each cell is the power it sees at the output
   stack's 1 dB point.  Why there: Ck is a fixed part, and (7) gives the Zk at which a cell
   reaches its optimum swing (Vm, Im) at one drive; the stack is meant to reach that swing
   at its OP1dB, and below it every cell simply runs backed off on the same termination
   (section IV-C, Fig. 9b).  The stacked cells add about equal power, P_out,k = P_in,1 +
   k P_added (1), so the power at each cell follows from Q1's input and P_added; here the
   chain P_in,k+1 = P_out,k is walked cell by cell, because the feed-resistor loss makes Q2
   and Q3 add a little less than Q1.  The first cell (Q1, common emitter) is not covered by
   (7) to (10); it is solved by nodal analysis of the same equivalent circuit at the same
   (Vm, Ropt, gm), including the emitter inductance Le as the coil of spice/coil.sp (Q 15;
   it moves Q1's input power and impedances, and its small loss comes off Q1's added power).
   Load lines: the output stack's 21.7 ohm a cell (65 ohm a stack) is taken as drawn, with
   the knee at 0.38 V, so the output stack limits on its 20 mA of current (1.25 mA an
   instance, 0.625 mA per Nx).  The driver's load line is derived: the
   Ropt a cell at which its own 1 dB point delivers sqrt(1.7 x 2.5) mW, current-limited (at
   most the knee limit (Vce - Vknee)/Ic).  The driver is then run at the drive at which it
   delivers, through match_inter as drawn, what the output stack's Q1 takes at the output
   stack's 1 dB point, and its Ck are read there.
5. Section IV-C and IV-D: Ck of Q2 and Q3 of each stack is read at its cell's input power and
   sized as a square cap_cmim on the 5 nm grid at cap_typ (the MIM's 55 mohm is left out:
   its Q at 28 GHz is above 1000).  Below the smallest legal MIM the termination changes
   (two MIMs in series, or no Ck); see ck_choice().  Not modelled: IMN loss (the drawn stacks
   have no intercell network; the mismatch at each intercell node is reported instead),
   corners, and the cell-level compression of Fig. 9(b).
