* papstack28 top level
.subckt papstack28 rfin rfout vcc vss iref en trim2 trim1 trim0

* bias and divider chains
xbias vcc vss iref en trim2 trim1 trim0 drv_b1 drv_t2 drv_t3 out_b1 out_t2 out_t3 bias

* driver stage
xmatch_in rfin drv_b1 vss match_in
xdrv drv_b1 drv_e1 drv_c3 drv_t2 drv_t3 vss stack_driver
xle_drv drv_e1 vss coil l=70p   ; lifts the driver input near 40 ohm, and its share does not scale with device area

* output stage
xmatch_inter drv_c3 out_b1 vcc vss match_inter
xout out_b1 out_e1 out_c3 out_t2 out_t3 vss stack_output
xle_out out_e1 vss coil l=20p   ; input resistance that does not scale with device area, for a steady S21 phase under mismatch
xmatch_out out_c3 rfout vcc vss match_out
.ends papstack28
