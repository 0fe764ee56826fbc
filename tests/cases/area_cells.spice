* area estimate test cell
.subckt cell a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 mult=2 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=96
+ mult=1 m=1
.ends
