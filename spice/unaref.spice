* ------------------------------------------------------------------------------
* unaref.spice  Top level of the 600 mV reference
* ------------------------------------------------------------------------------
* Needs unaref_core, unaref_amp, unaref_bias, unaref_start, unaref_pins,
* unaref_trimdec and the sky130_fd_sc_hd cell netlists.

.subckt unaref vdd vss vref pd trim0 trim1 trim2 trim3 trim4

* analog blocks
xcore  vdd vss pg pc vref ax p
+      sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8  sel9  sel10 sel11
+      sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+      sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 unaref_core
xamp   vdd vss p ax pg pc pt pd kick_n nb unaref_amp
xbias  vdd vss pg pc pt pd nb unaref_bias
xstart vdd vss pg pc ax pd kick_n nb unaref_start

* keepers: pd low and trim 10000 on open pins
xpins  vdd vss pd trim0 trim1 trim2 trim3 trim4 unaref_pins

* trim decoder
xdec   trim0 trim1 trim2 trim3 trim4 pd
+      sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8  sel9  sel10 sel11
+      sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+      sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 vdd vss unaref_trimdec

* estimated wire loads between blocks
cw_pg  pg  vss 40f
cw_pc  pc  vss 30f
cw_pt  pt  vss 20f
cw_ax  ax  vss 15f
cw_p   p   vss 15f
cw_pd  pd  vss 10f
cw_kn  kick_n vss 10f

.ends unaref
