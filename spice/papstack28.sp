* papstack28 top level
.include wiring.sp
.subckt papstack28 rfin rfout vcc vss iref en trim2 trim1 trim0

* bias and divider chains
xbias vcc vss iref en trim2 trim1 trim0 drv_b1 drv_t2 drv_t3 out_b1 out_t2 out_t3 bias

* driver stage
xmatch_in rfin in_lser in_stab vss match_in
* input match's coils. The series coil adds +j8.8 ohm, which does not cancel the 1 pF block's -j5.7 ohm;
* it turns the reflection so that the worst S11 over 27 to 29 GHz is -15.0 dB instead of -14.4 dB without
* it (sparam at tt, stacks extracted). The driver base with 70 pH of emitter coil is about 37 + j12 ohm.
xlstab_in rfin in_stab coil l=1n         ; with about 78 ohm of rppd, loads the source below about 5 GHz
xlseries_in in_lser drv_b1 coil l=0.05n  ; from the block to the driver's base, for S11 over the band
xdrv drv_b1_row drv_e1_row drv_c3_row drv_t2 drv_t3 vss stack_driver
xwire_drv drv_b1 drv_e1 drv_c3 drv_b1_row drv_e1_row drv_c3_row wiring_stack_driver   ; drawn buses' R and L (generated)
xle_drv drv_e1 vss coil l=60.39p   ; 70 pH with the e1 bus's 9.61 pH (wiring.sp): lifts the driver input near 40 ohm, and its share does not scale with device area

* output stage
xmatch_inter drv_c3 out_b1 vss match_inter
xchoke_drv vcc drv_c3 coil l=0.2n   ; driver collector feed: resonates the driver's 50 fF output and 19 fF of extracted wiring on its c3 with the series branch's capacitive susceptance, leaving about 250 ohm of load line
xout out_b1_row out_e1_row out_c3_row out_t2 out_t3 vss stack_output
xwire_out out_b1 out_e1 out_c3 out_b1_row out_e1_row out_c3_row wiring_stack_output   ; drawn buses' R and L (generated)
xle_out out_e1 vss coil l=12.21p   ; 20 pH with the e1 bus's 7.79 pH (wiring.sp): input resistance that does not scale with device area, for a steady S21 phase under mismatch
xmatch_out out_lser rfout out_stab vss match_out
* output match's coils. 0.17 nH and the 1 pF block in series with the 50 ohm load give, with the choke's
* loss, 64 ohm in parallel at c3 (AC at tt), the output load line. The stack then limits on its 20 mA with
* about 0.43 V of swing a device, against the 100 ohm line's 0.53 V at 16 mA. A 70 ohm line put the middle
* device at 2.02 V into a 3:1 load at 45 deg at fast_hot (vswr, schematic).
xchoke_out vcc out_c3 coil l=0.465n      ; takes up the part of the stack's output capacitance (79 fF of devices and 46 fF of extracted wiring on c3, 22 mS at 28 GHz) that the series branch leaves
xlseries_out out_c3 out_lser coil l=0.17n ; series branch to 50 ohm with the 1 pF block
xlstab_out rfout out_stab coil l=1.5n    ; with about 78 ohm of rppd, terminates the output below a few GHz
.ends papstack28
