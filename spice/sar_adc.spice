* sar_adc: top level, blocks and estimated wire loads

* top-plate wire estimates
* 20 fF of routing on each top plate to the arrays, which are not drawn. The input lines beside the
* top plates are inside the drawn core, whose extraction carries their coupling.
.subckt top_plate_wires topp topn vss
cwirep topp vss 20f
cwiren topn vss 20f
.ends top_plate_wires

.subckt sar_adc vinp vinn vref vdda vddd vss clk rst_n hold_test trim0 trim1 trim2 trim3
+ dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 dout_8 dout_9 valid

* sampling
xbootp vinp gatep sample vdda vss bootstrap
xbootn vinn gaten sample vdda vss bootstrap
xcore vinp vinn topp topn gatep gaten trim0 trim1 trim2 trim3 vdda vss sampler_core
xwires topp topn vss top_plate_wires

* P side array
xarrp topp hip7 hip6 hip5 hip4 hip3 hip2 hip1 hip0
+ lop7 lop6 lop5 lop4 lop3 lop2 lop1 lop0 lsp vss cdac_array
xdrvp vinp gatep sample ctl_p_7 ctl_p_6 ctl_p_5 ctl_p_4 ctl_p_3 ctl_p_2 ctl_p_1 ctl_p_0
+ ctl_p_15 ctl_p_14 ctl_p_13 ctl_p_12 ctl_p_11 ctl_p_10 ctl_p_9 ctl_p_8 ctl_p_16
+ hip7 hip6 hip5 hip4 hip3 hip2 hip1 hip0 lop7 lop6 lop5 lop4 lop3 lop2 lop1 lop0 lsp vref vdda vss cdac_drivers

* N side array
xarrn topn hin7 hin6 hin5 hin4 hin3 hin2 hin1 hin0
+ lon7 lon6 lon5 lon4 lon3 lon2 lon1 lon0 lsn vss cdac_array
xdrvn vinn gaten sample ctl_n_7 ctl_n_6 ctl_n_5 ctl_n_4 ctl_n_3 ctl_n_2 ctl_n_1 ctl_n_0
+ ctl_n_15 ctl_n_14 ctl_n_13 ctl_n_12 ctl_n_11 ctl_n_10 ctl_n_9 ctl_n_8 ctl_n_16
+ hin7 hin6 hin5 hin4 hin3 hin2 hin1 hin0 lon7 lon6 lon5 lon4 lon3 lon2 lon1 lon0 lsn vref vdda vss cdac_drivers

* bottom-plate line estimates, 2 fF each
cwhip7 hip7 vss 2f
cwhip6 hip6 vss 2f
cwhip5 hip5 vss 2f
cwhip4 hip4 vss 2f
cwhip3 hip3 vss 2f
cwhip2 hip2 vss 2f
cwhip1 hip1 vss 2f
cwhip0 hip0 vss 2f
cwlop7 lop7 vss 2f
cwlop6 lop6 vss 2f
cwlop5 lop5 vss 2f
cwlop4 lop4 vss 2f
cwlop3 lop3 vss 2f
cwlop2 lop2 vss 2f
cwlop1 lop1 vss 2f
cwlop0 lop0 vss 2f
cwlsp lsp vss 2f
cwhin7 hin7 vss 2f
cwhin6 hin6 vss 2f
cwhin5 hin5 vss 2f
cwhin4 hin4 vss 2f
cwhin3 hin3 vss 2f
cwhin2 hin2 vss 2f
cwhin1 hin1 vss 2f
cwhin0 hin0 vss 2f
cwlon7 lon7 vss 2f
cwlon6 lon6 vss 2f
cwlon5 lon5 vss 2f
cwlon4 lon4 vss 2f
cwlon3 lon3 vss 2f
cwlon2 lon2 vss 2f
cwlon1 lon1 vss 2f
cwlon0 lon0 vss 2f
cwlsn lsn vss 2f

* decision and control
xcmp topp topn comp_clk comp_p comp_n vdda vss comparator
xlogic clk rst_n hold_test comp_p comp_n sample comp_clk
+ ctl_p_0 ctl_p_1 ctl_p_2 ctl_p_3 ctl_p_4 ctl_p_5 ctl_p_6 ctl_p_7 ctl_p_8 ctl_p_9 ctl_p_10 ctl_p_11 ctl_p_12 ctl_p_13 ctl_p_14 ctl_p_15 ctl_p_16
+ ctl_n_0 ctl_n_1 ctl_n_2 ctl_n_3 ctl_n_4 ctl_n_5 ctl_n_6 ctl_n_7 ctl_n_8 ctl_n_9 ctl_n_10 ctl_n_11 ctl_n_12 ctl_n_13 ctl_n_14 ctl_n_15 ctl_n_16
+ dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 dout_8 dout_9 valid vddd vss sar_logic

.ends sar_adc
