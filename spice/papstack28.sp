* papstack28 top level
.include wiring.sp
.subckt papstack28 rfin rfout vcc vss iref en trim2 trim1 trim0

* bias and divider chains
xbias vcc vss iref en trim2 trim1 trim0 drv_b1 drv_t2 drv_t3 out_b1 out_t2 out_t3 bias

* driver stage
xmatch_in rfin drv_b1 vss match_in
xdrv drv_b1_row drv_e1_row drv_c3_row drv_t2 drv_t3 vss stack_driver
xwire_drv drv_b1 drv_e1 drv_c3 drv_b1_row drv_e1_row drv_c3_row wiring_stack_driver   ; drawn buses' R and L (generated)
xle_drv drv_e1 vss coil l=60.38p   ; 70 pH with the e1 bus's 9.62 pH (wiring.sp): lifts the driver input near 40 ohm, and its share does not scale with device area

* output stage
xmatch_inter drv_c3 out_b1 vcc vss match_inter
xout out_b1_row out_e1_row out_c3_row out_t2 out_t3 vss stack_output
xwire_out out_b1 out_e1 out_c3 out_b1_row out_e1_row out_c3_row wiring_stack_output   ; drawn buses' R and L (generated)
xle_out out_e1 vss coil l=12.16p   ; 20 pH with the e1 bus's 7.84 pH (wiring.sp): input resistance that does not scale with device area, for a steady S21 phase under mismatch
xmatch_out out_c3 rfout vcc vss match_out
.ends papstack28
