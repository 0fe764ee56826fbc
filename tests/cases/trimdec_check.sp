Trim decoder transistor-level check
* ------------------------------------------------------------------------------
* trimdec_check.sp  Transistor-level check of the trim decoder
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include unaref_trimdec.spice

.param vsup = 1.8
.param step = 10n
.param edge = 1n

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

vdd vdd 0 {vsup}
vss vss 0 0

* Steps 0 and 1 hold codes 30 and 31 with pd high. From step 2 the trim bits
* count up, so steps 2 to 33 carry codes 0 to 31 with pd low.
vpd    pd_src    0 pwl(0 {vsup} {2*step} {vsup} {2*step+edge} 0)
vtrim0 trim0_src 0 pulse(0 {vsup} {step} {edge} {edge} {step-edge} {2*step})
vtrim1 trim1_src 0 pulse({vsup} 0 {2*step} {edge} {edge} {2*step-edge} {4*step})
vtrim2 trim2_src 0 pulse({vsup} 0 {2*step} {edge} {edge} {4*step-edge} {8*step})
vtrim3 trim3_src 0 pulse({vsup} 0 {2*step} {edge} {edge} {8*step-edge} {16*step})
vtrim4 trim4_src 0 pulse({vsup} 0 {2*step} {edge} {edge} {16*step-edge} {32*step})

rpd    pd_src    pd    1k
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k

* ------------------------------------------------------------------------------
* Decoder and select loads
* ------------------------------------------------------------------------------

xdut trim0 trim1 trim2 trim3 trim4 pd
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ vdd vss unaref_trimdec
csel0  sel0  0 5f
csel1  sel1  0 5f
csel2  sel2  0 5f
csel3  sel3  0 5f
csel4  sel4  0 5f
csel5  sel5  0 5f
csel6  sel6  0 5f
csel7  sel7  0 5f
csel8  sel8  0 5f
csel9  sel9  0 5f
csel10 sel10 0 5f
csel11 sel11 0 5f
csel12 sel12 0 5f
csel13 sel13 0 5f
csel14 sel14 0 5f
csel15 sel15 0 5f
csel16 sel16 0 5f
csel17 sel17 0 5f
csel18 sel18 0 5f
csel19 sel19 0 5f
csel20 sel20 0 5f
csel21 sel21 0 5f
csel22 sel22 0 5f
csel23 sel23 0 5f
csel24 sel24 0 5f
csel25 sel25 0 5f
csel26 sel26 0 5f
csel27 sel27 0 5f
csel28 sel28 0 5f
csel29 sel29 0 5f
csel30 sel30 0 5f
csel31 sel31 0 5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 1n 340n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata trimdec_check.dat v(pd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
+ v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(sel26) v(sel27) v(sel28) v(sel29) v(sel30) v(sel31)
quit
.endc

.end
