* papstack28 macro, LVS schematic
* The simulated top level (papstack28.sp) without its eight coils, whose terminals are macro pins, and without
* the generated wiring file's R and L. Those model the stacks' drawn buses, which inside the macro are metal
* of one net from each stack's port labels to its row; LVS refuses ideal elements, so a macro subcircuit
* that the simulated top level instantiated could hold them neither as elements nor as pins (a port and its
* row are one net in the layout). This netlist therefore stands apart from papstack28.sp, which every bench
* keeps simulating leaf cell by leaf cell, and tests/test_macro_netlist.py checks that the two connect the
* same leaf instances to the same nets once the wiring's ports are joined and the coils taken out.
.include bias.sp
.include match_in.sp
.include stack_driver.sp
.include match_inter.sp
.include stack_output.sp
.include match_out.sp
.subckt papstack28_macro rfin rfout vcc vss iref en trim2 trim1 trim0
+ in_stab in_lser drv_b1 drv_e1 drv_c3 out_e1 out_c3 out_lser out_stab
xbias vcc vss iref en trim2 trim1 trim0 drv_b1 drv_t2 drv_t3 out_b1 out_t2 out_t3 bias
xmatch_in rfin in_lser in_stab vss match_in
xdrv drv_b1 drv_e1 drv_c3 drv_t2 drv_t3 vss stack_driver
xmatch_inter drv_c3 out_b1 vss match_inter
xout out_b1 out_e1 out_c3 out_t2 out_t3 vss stack_output
xmatch_out out_lser rfout out_stab vss match_out
.ends papstack28_macro
