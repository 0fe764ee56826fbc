v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unaref_core: cascoded mirror, PNP pair, R2, R3, R1 tap string (typed out by scripts/gen_core.py)} -700 -980 0 0 0.4 0.4 {}
C {iopin.sym} -700 -900 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -700 -880 0 0 {name=p_vss lab=vss}
C {ipin.sym} -700 -860 0 0 {name=p_pg lab=pg}
C {ipin.sym} -700 -840 0 0 {name=p_pc lab=pc}
C {opin.sym} -700 -820 0 0 {name=p_vref lab=vref}
C {opin.sym} -700 -800 0 0 {name=p_ax lab=ax}
C {opin.sym} -700 -780 0 0 {name=p_p lab=p}
C {ipin.sym} -700 -760 0 0 {name=p_sel0 lab=sel0}
C {ipin.sym} -700 -740 0 0 {name=p_sel1 lab=sel1}
C {ipin.sym} -700 -720 0 0 {name=p_sel2 lab=sel2}
C {ipin.sym} -700 -700 0 0 {name=p_sel3 lab=sel3}
C {ipin.sym} -700 -680 0 0 {name=p_sel4 lab=sel4}
C {ipin.sym} -700 -660 0 0 {name=p_sel5 lab=sel5}
C {ipin.sym} -700 -640 0 0 {name=p_sel6 lab=sel6}
C {ipin.sym} -700 -620 0 0 {name=p_sel7 lab=sel7}
C {ipin.sym} -700 -600 0 0 {name=p_sel8 lab=sel8}
C {ipin.sym} -700 -580 0 0 {name=p_sel9 lab=sel9}
C {ipin.sym} -700 -560 0 0 {name=p_sel10 lab=sel10}
C {ipin.sym} -700 -540 0 0 {name=p_sel11 lab=sel11}
C {ipin.sym} -700 -520 0 0 {name=p_sel12 lab=sel12}
C {ipin.sym} -700 -500 0 0 {name=p_sel13 lab=sel13}
C {ipin.sym} -700 -480 0 0 {name=p_sel14 lab=sel14}
C {ipin.sym} -700 -460 0 0 {name=p_sel15 lab=sel15}
C {ipin.sym} -700 -440 0 0 {name=p_sel16 lab=sel16}
C {ipin.sym} -700 -420 0 0 {name=p_sel17 lab=sel17}
C {ipin.sym} -700 -400 0 0 {name=p_sel18 lab=sel18}
C {ipin.sym} -700 -380 0 0 {name=p_sel19 lab=sel19}
C {ipin.sym} -700 -360 0 0 {name=p_sel20 lab=sel20}
C {ipin.sym} -700 -340 0 0 {name=p_sel21 lab=sel21}
C {ipin.sym} -700 -320 0 0 {name=p_sel22 lab=sel22}
C {ipin.sym} -700 -300 0 0 {name=p_sel23 lab=sel23}
C {ipin.sym} -700 -280 0 0 {name=p_sel24 lab=sel24}
C {ipin.sym} -700 -260 0 0 {name=p_sel25 lab=sel25}
C {ipin.sym} -700 -240 0 0 {name=p_sel26 lab=sel26}
C {ipin.sym} -700 -220 0 0 {name=p_sel27 lab=sel27}
C {ipin.sym} -700 -200 0 0 {name=p_sel28 lab=sel28}
C {ipin.sym} -700 -180 0 0 {name=p_sel29 lab=sel29}
C {ipin.sym} -700 -160 0 0 {name=p_sel30 lab=sel30}
C {ipin.sym} -700 -140 0 0 {name=p_sel31 lab=sel31}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MMA00 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 x 2 of 4/20: 320 um2 a leg, 0.27 % match} 40 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -680 0 0 {name=MMA01 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MCA0 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4/2 twice: low-Vov cascode} 40 -510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -800 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -680 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -830 20 -900 {lab=vdd}
N 20 -770 20 -710 {lab=ma0}
N -20 -800 -40 -800 {lab=pg}
N -40 -800 -40 -740 {lab=pg}
N -20 -680 -40 -680 {lab=pg}
N -40 -680 -40 -740 {lab=pg}
N 20 -650 20 -590 {lab=ma}
N 20 -590 20 -530 {lab=ma}
C {lab_pin.sym} -20 -500 0 0 {name=l4 sig_type=std_logic lab=pc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -800 0 0 {name=MMA10 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -680 0 0 {name=MMA11 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -500 0 0 {name=MCA1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -800 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -680 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -500 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 180 -830 180 -900 {lab=vdd}
N 180 -770 180 -710 {lab=ma1}
N 140 -800 120 -800 {lab=pg}
N 120 -800 120 -740 {lab=pg}
N 140 -680 120 -680 {lab=pg}
N 120 -680 120 -740 {lab=pg}
N 180 -650 180 -590 {lab=ma}
N 180 -590 180 -530 {lab=ma}
C {lab_pin.sym} 140 -500 0 0 {name=l8 sig_type=std_logic lab=pc}
N 20 -590 180 -590 {lab=ma}
N 180 -590 240 -590 {lab=ma}
C {lab_pin.sym} 240 -590 0 1 {name=l9 sig_type=std_logic lab=ma}
N 20 -470 20 -440 {lab=a}
N 20 -440 180 -440 {lab=a}
N 180 -440 180 -470 {lab=a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -800 0 0 {name=MMB00 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -680 0 0 {name=MMB01 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=MCB0 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -800 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -680 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 520 -830 520 -900 {lab=vdd}
N 520 -770 520 -710 {lab=mb0}
N 480 -800 460 -800 {lab=pg}
N 460 -800 460 -740 {lab=pg}
N 480 -680 460 -680 {lab=pg}
N 460 -680 460 -740 {lab=pg}
N 520 -650 520 -590 {lab=mb}
N 520 -590 520 -530 {lab=mb}
C {lab_pin.sym} 480 -500 0 0 {name=l13 sig_type=std_logic lab=pc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -800 0 0 {name=MMB10 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -680 0 0 {name=MMB11 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -500 0 0 {name=MCB1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -800 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -680 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 680 -830 680 -900 {lab=vdd}
N 680 -770 680 -710 {lab=mb1}
N 640 -800 620 -800 {lab=pg}
N 620 -800 620 -740 {lab=pg}
N 640 -680 620 -680 {lab=pg}
N 620 -680 620 -740 {lab=pg}
N 680 -650 680 -590 {lab=mb}
N 680 -590 680 -530 {lab=mb}
C {lab_pin.sym} 640 -500 0 0 {name=l17 sig_type=std_logic lab=pc}
N 520 -590 680 -590 {lab=mb}
N 680 -590 740 -590 {lab=mb}
C {lab_pin.sym} 740 -590 0 1 {name=l18 sig_type=std_logic lab=mb}
N 520 -470 520 -440 {lab=b}
N 520 -440 680 -440 {lab=b}
N 680 -440 680 -470 {lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -800 0 0 {name=MMO00 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -680 0 0 {name=MMO01 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=MCO0 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -800 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -680 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -500 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1020 -830 1020 -900 {lab=vdd}
N 1020 -770 1020 -710 {lab=mo0}
N 980 -800 960 -800 {lab=pg}
N 960 -800 960 -740 {lab=pg}
N 980 -680 960 -680 {lab=pg}
N 960 -680 960 -740 {lab=pg}
N 1020 -650 1020 -590 {lab=mo}
N 1020 -590 1020 -530 {lab=mo}
C {lab_pin.sym} 980 -500 0 0 {name=l22 sig_type=std_logic lab=pc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -800 0 0 {name=MMO10 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -680 0 0 {name=MMO11 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -500 0 0 {name=MCO1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -800 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -680 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -500 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1180 -830 1180 -900 {lab=vdd}
N 1180 -770 1180 -710 {lab=mo1}
N 1140 -800 1120 -800 {lab=pg}
N 1120 -800 1120 -740 {lab=pg}
N 1140 -680 1120 -680 {lab=pg}
N 1120 -680 1120 -740 {lab=pg}
N 1180 -650 1180 -590 {lab=mo}
N 1180 -590 1180 -530 {lab=mo}
C {lab_pin.sym} 1140 -500 0 0 {name=l26 sig_type=std_logic lab=pc}
N 1020 -590 1180 -590 {lab=mo}
N 1180 -590 1240 -590 {lab=mo}
C {lab_pin.sym} 1240 -590 0 1 {name=l27 sig_type=std_logic lab=mo}
N 1020 -470 1020 -440 {lab=vref}
N 1020 -440 1180 -440 {lab=vref}
N 1180 -440 1180 -470 {lab=vref}
N -600 -900 20 -900 {lab=vdd}
N 20 -900 180 -900 {lab=vdd}
N 180 -900 520 -900 {lab=vdd}
N 520 -900 680 -900 {lab=vdd}
N 680 -900 1020 -900 {lab=vdd}
N 1020 -900 1180 -900 {lab=vdd}
C {lab_pin.sym} -600 -900 0 0 {name=l28 sig_type=std_logic lab=vdd}
N -600 -740 -40 -740 {lab=pg}
N -40 -740 120 -740 {lab=pg}
N 120 -740 460 -740 {lab=pg}
N 460 -740 620 -740 {lab=pg}
N 620 -740 960 -740 {lab=pg}
N 960 -740 1120 -740 {lab=pg}
C {lab_pin.sym} -600 -740 0 0 {name=l29 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pnp_05v5.sym} 0 -300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {Q1 : Q2 = 1 : 8, nine separate W3p40L3p40 for their own mismatch draws} 40 -310 0 0 0.2 0.2 {}
N 20 -440 20 -400 {lab=a}
N 20 -400 20 -360 {lab=a}
N 20 -360 20 -330 {lab=a}
N 20 -400 -40 -400 {lab=a}
C {lab_pin.sym} -40 -400 0 0 {name=l30 sig_type=std_logic lab=a}
N 20 -270 20 400 {lab=vss}
N -20 -300 -40 -300 {lab=vss}
N -40 -300 -40 400 {lab=vss}
N 20 -360 120 -360 {lab=a}
N 120 -360 120 -330 {lab=a}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 -300 0 0 {name=R2A_0 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
T {20 x 54 kOhm: Vbe1/R2} 160 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 -230 0 0 {name=R2A_1 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -230 0 0 {name=l32 sig_type=std_logic lab=vss}
N 120 -270 120 -260 {lab=r2a_1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 -160 0 0 {name=R2A_2 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -160 0 0 {name=l33 sig_type=std_logic lab=vss}
N 120 -200 120 -190 {lab=r2a_2}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 -90 0 0 {name=R2A_3 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -90 0 0 {name=l34 sig_type=std_logic lab=vss}
N 120 -130 120 -120 {lab=r2a_3}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 -20 0 0 {name=R2A_4 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -20 0 0 {name=l35 sig_type=std_logic lab=vss}
N 120 -60 120 -50 {lab=r2a_4}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 50 0 0 {name=R2A_5 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 50 0 0 {name=l36 sig_type=std_logic lab=vss}
N 120 10 120 20 {lab=r2a_5}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 120 0 0 {name=R2A_6 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 120 0 0 {name=l37 sig_type=std_logic lab=vss}
N 120 80 120 90 {lab=r2a_6}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 190 0 0 {name=R2A_7 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 190 0 0 {name=l38 sig_type=std_logic lab=vss}
N 120 150 120 160 {lab=r2a_7}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 260 0 0 {name=R2A_8 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 260 0 0 {name=l39 sig_type=std_logic lab=vss}
N 120 220 120 230 {lab=r2a_8}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 330 0 0 {name=R2A_9 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 100 330 0 0 {name=l40 sig_type=std_logic lab=vss}
N 120 290 120 300 {lab=r2a_9}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 -300 0 0 {name=R2A_10 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -300 0 0 {name=l41 sig_type=std_logic lab=vss}
N 120 360 120 380 {lab=r2a_10}
N 120 380 160 380 {lab=r2a_10}
N 160 380 160 -350 {lab=r2a_10}
N 160 -350 200 -350 {lab=r2a_10}
N 200 -350 200 -330 {lab=r2a_10}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 -230 0 0 {name=R2A_11 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -230 0 0 {name=l42 sig_type=std_logic lab=vss}
N 200 -270 200 -260 {lab=r2a_11}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 -160 0 0 {name=R2A_12 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -160 0 0 {name=l43 sig_type=std_logic lab=vss}
N 200 -200 200 -190 {lab=r2a_12}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 -90 0 0 {name=R2A_13 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -90 0 0 {name=l44 sig_type=std_logic lab=vss}
N 200 -130 200 -120 {lab=r2a_13}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 -20 0 0 {name=R2A_14 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -20 0 0 {name=l45 sig_type=std_logic lab=vss}
N 200 -60 200 -50 {lab=r2a_14}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 50 0 0 {name=R2A_15 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 50 0 0 {name=l46 sig_type=std_logic lab=vss}
N 200 10 200 20 {lab=r2a_15}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 120 0 0 {name=R2A_16 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 120 0 0 {name=l47 sig_type=std_logic lab=vss}
N 200 80 200 90 {lab=r2a_16}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 190 0 0 {name=R2A_17 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 190 0 0 {name=l48 sig_type=std_logic lab=vss}
N 200 150 200 160 {lab=r2a_17}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 260 0 0 {name=R2A_18 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 260 0 0 {name=l49 sig_type=std_logic lab=vss}
N 200 220 200 230 {lab=r2a_18}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 200 330 0 0 {name=R2A_19 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 330 0 0 {name=l50 sig_type=std_logic lab=vss}
N 200 290 200 300 {lab=r2a_19}
C {lab_pin.sym} 200 360 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -390 0 0 {name=MSA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {always on: same RC in the A input as in the tap path} 360 -400 0 0 0.2 0.2 {}
N 120 -360 170 -360 {lab=a}
N 170 -360 170 -420 {lab=a}
N 170 -420 340 -420 {lab=a}
C {lab_pin.sym} 300 -390 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -390 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -360 0 1 {name=l54 sig_type=std_logic lab=ax}
N 520 -440 520 -400 {lab=b}
N 520 -400 520 -330 {lab=b}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 -300 0 0 {name=R2B_0 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
T {20 x 54 kOhm: matches R2A} 560 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -300 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 -230 0 0 {name=R2B_1 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -230 0 0 {name=l56 sig_type=std_logic lab=vss}
N 520 -270 520 -260 {lab=r2b_1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 -160 0 0 {name=R2B_2 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -160 0 0 {name=l57 sig_type=std_logic lab=vss}
N 520 -200 520 -190 {lab=r2b_2}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 -90 0 0 {name=R2B_3 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -90 0 0 {name=l58 sig_type=std_logic lab=vss}
N 520 -130 520 -120 {lab=r2b_3}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 -20 0 0 {name=R2B_4 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -20 0 0 {name=l59 sig_type=std_logic lab=vss}
N 520 -60 520 -50 {lab=r2b_4}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 50 0 0 {name=R2B_5 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 50 0 0 {name=l60 sig_type=std_logic lab=vss}
N 520 10 520 20 {lab=r2b_5}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 120 0 0 {name=R2B_6 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l61 sig_type=std_logic lab=vss}
N 520 80 520 90 {lab=r2b_6}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 190 0 0 {name=R2B_7 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 190 0 0 {name=l62 sig_type=std_logic lab=vss}
N 520 150 520 160 {lab=r2b_7}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 260 0 0 {name=R2B_8 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 260 0 0 {name=l63 sig_type=std_logic lab=vss}
N 520 220 520 230 {lab=r2b_8}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 330 0 0 {name=R2B_9 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 330 0 0 {name=l64 sig_type=std_logic lab=vss}
N 520 290 520 300 {lab=r2b_9}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 -300 0 0 {name=R2B_10 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -300 0 0 {name=l65 sig_type=std_logic lab=vss}
N 520 360 520 380 {lab=r2b_10}
N 520 380 560 380 {lab=r2b_10}
N 560 380 560 -350 {lab=r2b_10}
N 560 -350 600 -350 {lab=r2b_10}
N 600 -350 600 -330 {lab=r2b_10}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 -230 0 0 {name=R2B_11 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -230 0 0 {name=l66 sig_type=std_logic lab=vss}
N 600 -270 600 -260 {lab=r2b_11}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 -160 0 0 {name=R2B_12 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -160 0 0 {name=l67 sig_type=std_logic lab=vss}
N 600 -200 600 -190 {lab=r2b_12}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 -90 0 0 {name=R2B_13 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -90 0 0 {name=l68 sig_type=std_logic lab=vss}
N 600 -130 600 -120 {lab=r2b_13}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 -20 0 0 {name=R2B_14 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -20 0 0 {name=l69 sig_type=std_logic lab=vss}
N 600 -60 600 -50 {lab=r2b_14}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 50 0 0 {name=R2B_15 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 50 0 0 {name=l70 sig_type=std_logic lab=vss}
N 600 10 600 20 {lab=r2b_15}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 120 0 0 {name=R2B_16 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 120 0 0 {name=l71 sig_type=std_logic lab=vss}
N 600 80 600 90 {lab=r2b_16}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 190 0 0 {name=R2B_17 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 190 0 0 {name=l72 sig_type=std_logic lab=vss}
N 600 150 600 160 {lab=r2b_17}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 260 0 0 {name=R2B_18 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 260 0 0 {name=l73 sig_type=std_logic lab=vss}
N 600 220 600 230 {lab=r2b_18}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 330 0 0 {name=R2B_19 L=75.3721 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 330 0 0 {name=l74 sig_type=std_logic lab=vss}
N 600 290 600 300 {lab=r2b_19}
C {lab_pin.sym} 600 360 0 1 {name=l75 sig_type=std_logic lab=vss}
N 520 -400 740 -400 {lab=b}
C {lab_pin.sym} 740 -400 0 1 {name=l76 sig_type=std_logic lab=b}
T {R1 tap string on node b, below} 750 -430 0 0 0.2 0.2 {}
N 1020 -440 1020 -400 {lab=vref}
N 1020 -400 1020 -330 {lab=vref}
N 1020 -400 1220 -400 {lab=vref}
C {lab_pin.sym} 1220 -400 0 1 {name=l77 sig_type=std_logic lab=vref}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1020 -300 0 0 {name=R3_0 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
T {10 x 52.7 kOhm: R3/R2 centred between kit and silicon TC} 1060 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -300 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1020 -230 0 0 {name=R3_1 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l79 sig_type=std_logic lab=vss}
N 1020 -270 1020 -260 {lab=r3_1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1020 -160 0 0 {name=R3_2 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -160 0 0 {name=l80 sig_type=std_logic lab=vss}
N 1020 -200 1020 -190 {lab=r3_2}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1020 -90 0 0 {name=R3_3 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -90 0 0 {name=l81 sig_type=std_logic lab=vss}
N 1020 -130 1020 -120 {lab=r3_3}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1020 -20 0 0 {name=R3_4 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -20 0 0 {name=l82 sig_type=std_logic lab=vss}
N 1020 -60 1020 -50 {lab=r3_4}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1100 -300 0 0 {name=R3_5 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -300 0 0 {name=l83 sig_type=std_logic lab=vss}
N 1020 10 1020 30 {lab=r3_5}
N 1020 30 1060 30 {lab=r3_5}
N 1060 30 1060 -350 {lab=r3_5}
N 1060 -350 1100 -350 {lab=r3_5}
N 1100 -350 1100 -330 {lab=r3_5}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1100 -230 0 0 {name=R3_6 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -230 0 0 {name=l84 sig_type=std_logic lab=vss}
N 1100 -270 1100 -260 {lab=r3_6}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1100 -160 0 0 {name=R3_7 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -160 0 0 {name=l85 sig_type=std_logic lab=vss}
N 1100 -200 1100 -190 {lab=r3_7}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1100 -90 0 0 {name=R3_8 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -90 0 0 {name=l86 sig_type=std_logic lab=vss}
N 1100 -130 1100 -120 {lab=r3_8}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1100 -20 0 0 {name=R3_9 L=73.5421 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -20 0 0 {name=l87 sig_type=std_logic lab=vss}
N 1100 -60 1100 -50 {lab=r3_9}
C {lab_pin.sym} 1100 10 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1500 -300 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 1520 -330 1520 -380 {lab=e2}
N 1520 -270 1520 400 {lab=vss}
N 1480 -300 1460 -300 {lab=vss}
N 1460 -300 1460 400 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1620 -300 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 1640 -330 1640 -380 {lab=e2}
N 1640 -270 1640 400 {lab=vss}
N 1600 -300 1580 -300 {lab=vss}
N 1580 -300 1580 400 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1740 -300 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 1760 -330 1760 -380 {lab=e2}
N 1760 -270 1760 400 {lab=vss}
N 1720 -300 1700 -300 {lab=vss}
N 1700 -300 1700 400 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1860 -300 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 1880 -330 1880 -380 {lab=e2}
N 1880 -270 1880 400 {lab=vss}
N 1840 -300 1820 -300 {lab=vss}
N 1820 -300 1820 400 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1980 -300 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 2000 -330 2000 -380 {lab=e2}
N 2000 -270 2000 400 {lab=vss}
N 1960 -300 1940 -300 {lab=vss}
N 1940 -300 1940 400 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2100 -300 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 2120 -330 2120 -380 {lab=e2}
N 2120 -270 2120 400 {lab=vss}
N 2080 -300 2060 -300 {lab=vss}
N 2060 -300 2060 400 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2220 -300 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 2240 -330 2240 -380 {lab=e2}
N 2240 -270 2240 400 {lab=vss}
N 2200 -300 2180 -300 {lab=vss}
N 2180 -300 2180 400 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2340 -300 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 2360 -330 2360 -380 {lab=e2}
N 2360 -270 2360 400 {lab=vss}
N 2320 -300 2300 -300 {lab=vss}
N 2300 -300 2300 400 {lab=vss}
N 1520 -380 1640 -380 {lab=e2}
N 1640 -380 1760 -380 {lab=e2}
N 1760 -380 1880 -380 {lab=e2}
N 1880 -380 2000 -380 {lab=e2}
N 2000 -380 2120 -380 {lab=e2}
N 2120 -380 2240 -380 {lab=e2}
N 2240 -380 2360 -380 {lab=e2}
N 1520 -380 1420 -380 {lab=e2}
C {lab_pin.sym} 1420 -380 0 0 {name=l89 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1400 400 0 0 {name=l90 sig_type=std_logic lab=vss}
N 1400 400 2500 400 {lab=vss}
C {lab_pin.sym} -100 400 0 0 {name=l91 sig_type=std_logic lab=vss}
N -100 400 200 400 {lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 600 0 0 {name=R1S0 L=3.8874 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
T {1403 Ohm: one 3 mV step} 1540 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 600 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 700 0 0 {name=R1S1 L=3.7993 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 700 0 0 {name=l93 sig_type=std_logic lab=vss}
N 1500 630 1500 670 {lab=t1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 800 0 0 {name=R1S2 L=3.7141 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 800 0 0 {name=l94 sig_type=std_logic lab=vss}
N 1500 730 1500 770 {lab=t2}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 900 0 0 {name=R1S3 L=3.6316 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 900 0 0 {name=l95 sig_type=std_logic lab=vss}
N 1500 830 1500 870 {lab=t3}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1000 0 0 {name=R1S4 L=3.5518 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1000 0 0 {name=l96 sig_type=std_logic lab=vss}
N 1500 930 1500 970 {lab=t4}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1100 0 0 {name=R1S5 L=3.4746 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1100 0 0 {name=l97 sig_type=std_logic lab=vss}
N 1500 1030 1500 1070 {lab=t5}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1200 0 0 {name=R1S6 L=3.3998 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1200 0 0 {name=l98 sig_type=std_logic lab=vss}
N 1500 1130 1500 1170 {lab=t6}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1300 0 0 {name=R1S7 L=3.3273 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1300 0 0 {name=l99 sig_type=std_logic lab=vss}
N 1500 1230 1500 1270 {lab=t7}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1400 0 0 {name=R1S8 L=3.2571 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1400 0 0 {name=l100 sig_type=std_logic lab=vss}
N 1500 1330 1500 1370 {lab=t8}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1500 0 0 {name=R1S9 L=3.1890 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1500 0 0 {name=l101 sig_type=std_logic lab=vss}
N 1500 1430 1500 1470 {lab=t9}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1600 0 0 {name=R1S10 L=3.1230 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1600 0 0 {name=l102 sig_type=std_logic lab=vss}
N 1500 1530 1500 1570 {lab=t10}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1700 0 0 {name=R1S11 L=3.0590 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1700 0 0 {name=l103 sig_type=std_logic lab=vss}
N 1500 1630 1500 1670 {lab=t11}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1800 0 0 {name=R1S12 L=2.9968 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1800 0 0 {name=l104 sig_type=std_logic lab=vss}
N 1500 1730 1500 1770 {lab=t12}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 1900 0 0 {name=R1S13 L=2.9365 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1900 0 0 {name=l105 sig_type=std_logic lab=vss}
N 1500 1830 1500 1870 {lab=t13}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2000 0 0 {name=R1S14 L=2.8779 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2000 0 0 {name=l106 sig_type=std_logic lab=vss}
N 1500 1930 1500 1970 {lab=t14}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2100 0 0 {name=R1S15 L=2.8210 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2100 0 0 {name=l107 sig_type=std_logic lab=vss}
N 1500 2030 1500 2070 {lab=t15}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2200 0 0 {name=R1S16 L=2.7658 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2200 0 0 {name=l108 sig_type=std_logic lab=vss}
N 1500 2130 1500 2170 {lab=t16}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2300 0 0 {name=R1S17 L=2.7121 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2300 0 0 {name=l109 sig_type=std_logic lab=vss}
N 1500 2230 1500 2270 {lab=t17}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2400 0 0 {name=R1S18 L=2.6599 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2400 0 0 {name=l110 sig_type=std_logic lab=vss}
N 1500 2330 1500 2370 {lab=t18}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2500 0 0 {name=R1S19 L=2.6091 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2500 0 0 {name=l111 sig_type=std_logic lab=vss}
N 1500 2430 1500 2470 {lab=t19}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2600 0 0 {name=R1S20 L=2.5598 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2600 0 0 {name=l112 sig_type=std_logic lab=vss}
N 1500 2530 1500 2570 {lab=t20}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2700 0 0 {name=R1S21 L=2.5118 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2700 0 0 {name=l113 sig_type=std_logic lab=vss}
N 1500 2630 1500 2670 {lab=t21}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2800 0 0 {name=R1S22 L=2.4651 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2800 0 0 {name=l114 sig_type=std_logic lab=vss}
N 1500 2730 1500 2770 {lab=t22}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 2900 0 0 {name=R1S23 L=2.4196 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2900 0 0 {name=l115 sig_type=std_logic lab=vss}
N 1500 2830 1500 2870 {lab=t23}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 3000 0 0 {name=R1S24 L=2.3753 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 3000 0 0 {name=l116 sig_type=std_logic lab=vss}
N 1500 2930 1500 2970 {lab=t24}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 3100 0 0 {name=R1S25 L=2.3322 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 3100 0 0 {name=l117 sig_type=std_logic lab=vss}
N 1500 3030 1500 3070 {lab=t25}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 3200 0 0 {name=R1S26 L=2.2902 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 3200 0 0 {name=l118 sig_type=std_logic lab=vss}
N 1500 3130 1500 3170 {lab=t26}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 3300 0 0 {name=R1S27 L=2.2494 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 3300 0 0 {name=l119 sig_type=std_logic lab=vss}
N 1500 3230 1500 3270 {lab=t27}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 3400 0 0 {name=R1S28 L=2.2095 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 3400 0 0 {name=l120 sig_type=std_logic lab=vss}
N 1500 3330 1500 3370 {lab=t28}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 3500 0 0 {name=R1S29 L=2.1707 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 3500 0 0 {name=l121 sig_type=std_logic lab=vss}
N 1500 3430 1500 3470 {lab=t29}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 3600 0 0 {name=R1S30 L=2.1328 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 3600 0 0 {name=l122 sig_type=std_logic lab=vss}
N 1500 3530 1500 3570 {lab=t30}
C {lab_pin.sym} 1500 570 0 1 {name=l123 sig_type=std_logic lab=b}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1500 3700 0 0 {name=R1B L=129.9146 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
T {93043 Ohm: R1 below code 31} 1540 3690 0 0 0.2 0.2 {}
N 1500 3630 1500 3670 {lab=t31}
C {lab_pin.sym} 1480 3700 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 3730 0 1 {name=l125 sig_type=std_logic lab=e2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 570 0 0 {name=MS0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {2/0.15 lvt: Ron under 30 kOhm at 0.84 V gate drive} 1840 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 540 0 1 {name=l126 sig_type=std_logic lab=b}
C {lab_pin.sym} 1780 570 0 0 {name=l127 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1820 570 0 1 {name=l128 sig_type=std_logic lab=vss}
N 1820 600 1900 600 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 670 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 640 0 1 {name=l129 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1780 670 0 0 {name=l130 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1820 670 0 1 {name=l131 sig_type=std_logic lab=vss}
N 1820 700 1900 700 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 770 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 740 0 1 {name=l132 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1780 770 0 0 {name=l133 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1820 770 0 1 {name=l134 sig_type=std_logic lab=vss}
N 1820 800 1900 800 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 870 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 840 0 1 {name=l135 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1780 870 0 0 {name=l136 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1820 870 0 1 {name=l137 sig_type=std_logic lab=vss}
N 1820 900 1900 900 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 970 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 940 0 1 {name=l138 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1780 970 0 0 {name=l139 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1820 970 0 1 {name=l140 sig_type=std_logic lab=vss}
N 1820 1000 1900 1000 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1070 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1040 0 1 {name=l141 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1780 1070 0 0 {name=l142 sig_type=std_logic lab=sel5}
C {lab_pin.sym} 1820 1070 0 1 {name=l143 sig_type=std_logic lab=vss}
N 1820 1100 1900 1100 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1170 0 0 {name=MS6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1140 0 1 {name=l144 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1780 1170 0 0 {name=l145 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 1820 1170 0 1 {name=l146 sig_type=std_logic lab=vss}
N 1820 1200 1900 1200 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1270 0 0 {name=MS7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1240 0 1 {name=l147 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1780 1270 0 0 {name=l148 sig_type=std_logic lab=sel7}
C {lab_pin.sym} 1820 1270 0 1 {name=l149 sig_type=std_logic lab=vss}
N 1820 1300 1900 1300 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1370 0 0 {name=MS8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1340 0 1 {name=l150 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1780 1370 0 0 {name=l151 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 1820 1370 0 1 {name=l152 sig_type=std_logic lab=vss}
N 1820 1400 1900 1400 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1470 0 0 {name=MS9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1440 0 1 {name=l153 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1780 1470 0 0 {name=l154 sig_type=std_logic lab=sel9}
C {lab_pin.sym} 1820 1470 0 1 {name=l155 sig_type=std_logic lab=vss}
N 1820 1500 1900 1500 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1570 0 0 {name=MS10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1540 0 1 {name=l156 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1780 1570 0 0 {name=l157 sig_type=std_logic lab=sel10}
C {lab_pin.sym} 1820 1570 0 1 {name=l158 sig_type=std_logic lab=vss}
N 1820 1600 1900 1600 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1670 0 0 {name=MS11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1640 0 1 {name=l159 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1780 1670 0 0 {name=l160 sig_type=std_logic lab=sel11}
C {lab_pin.sym} 1820 1670 0 1 {name=l161 sig_type=std_logic lab=vss}
N 1820 1700 1900 1700 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1770 0 0 {name=MS12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1740 0 1 {name=l162 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1780 1770 0 0 {name=l163 sig_type=std_logic lab=sel12}
C {lab_pin.sym} 1820 1770 0 1 {name=l164 sig_type=std_logic lab=vss}
N 1820 1800 1900 1800 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1870 0 0 {name=MS13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1840 0 1 {name=l165 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1780 1870 0 0 {name=l166 sig_type=std_logic lab=sel13}
C {lab_pin.sym} 1820 1870 0 1 {name=l167 sig_type=std_logic lab=vss}
N 1820 1900 1900 1900 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1970 0 0 {name=MS14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1940 0 1 {name=l168 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1780 1970 0 0 {name=l169 sig_type=std_logic lab=sel14}
C {lab_pin.sym} 1820 1970 0 1 {name=l170 sig_type=std_logic lab=vss}
N 1820 2000 1900 2000 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2070 0 0 {name=MS15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2040 0 1 {name=l171 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1780 2070 0 0 {name=l172 sig_type=std_logic lab=sel15}
C {lab_pin.sym} 1820 2070 0 1 {name=l173 sig_type=std_logic lab=vss}
N 1820 2100 1900 2100 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2170 0 0 {name=MS16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2140 0 1 {name=l174 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1780 2170 0 0 {name=l175 sig_type=std_logic lab=sel16}
C {lab_pin.sym} 1820 2170 0 1 {name=l176 sig_type=std_logic lab=vss}
N 1820 2200 1900 2200 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2270 0 0 {name=MS17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2240 0 1 {name=l177 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1780 2270 0 0 {name=l178 sig_type=std_logic lab=sel17}
C {lab_pin.sym} 1820 2270 0 1 {name=l179 sig_type=std_logic lab=vss}
N 1820 2300 1900 2300 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2370 0 0 {name=MS18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2340 0 1 {name=l180 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1780 2370 0 0 {name=l181 sig_type=std_logic lab=sel18}
C {lab_pin.sym} 1820 2370 0 1 {name=l182 sig_type=std_logic lab=vss}
N 1820 2400 1900 2400 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2470 0 0 {name=MS19 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2440 0 1 {name=l183 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1780 2470 0 0 {name=l184 sig_type=std_logic lab=sel19}
C {lab_pin.sym} 1820 2470 0 1 {name=l185 sig_type=std_logic lab=vss}
N 1820 2500 1900 2500 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2570 0 0 {name=MS20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2540 0 1 {name=l186 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1780 2570 0 0 {name=l187 sig_type=std_logic lab=sel20}
C {lab_pin.sym} 1820 2570 0 1 {name=l188 sig_type=std_logic lab=vss}
N 1820 2600 1900 2600 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2670 0 0 {name=MS21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2640 0 1 {name=l189 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1780 2670 0 0 {name=l190 sig_type=std_logic lab=sel21}
C {lab_pin.sym} 1820 2670 0 1 {name=l191 sig_type=std_logic lab=vss}
N 1820 2700 1900 2700 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2770 0 0 {name=MS22 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2740 0 1 {name=l192 sig_type=std_logic lab=t22}
C {lab_pin.sym} 1780 2770 0 0 {name=l193 sig_type=std_logic lab=sel22}
C {lab_pin.sym} 1820 2770 0 1 {name=l194 sig_type=std_logic lab=vss}
N 1820 2800 1900 2800 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2870 0 0 {name=MS23 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2840 0 1 {name=l195 sig_type=std_logic lab=t23}
C {lab_pin.sym} 1780 2870 0 0 {name=l196 sig_type=std_logic lab=sel23}
C {lab_pin.sym} 1820 2870 0 1 {name=l197 sig_type=std_logic lab=vss}
N 1820 2900 1900 2900 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2970 0 0 {name=MS24 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2940 0 1 {name=l198 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1780 2970 0 0 {name=l199 sig_type=std_logic lab=sel24}
C {lab_pin.sym} 1820 2970 0 1 {name=l200 sig_type=std_logic lab=vss}
N 1820 3000 1900 3000 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3070 0 0 {name=MS25 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3040 0 1 {name=l201 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1780 3070 0 0 {name=l202 sig_type=std_logic lab=sel25}
C {lab_pin.sym} 1820 3070 0 1 {name=l203 sig_type=std_logic lab=vss}
N 1820 3100 1900 3100 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3170 0 0 {name=MS26 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3140 0 1 {name=l204 sig_type=std_logic lab=t26}
C {lab_pin.sym} 1780 3170 0 0 {name=l205 sig_type=std_logic lab=sel26}
C {lab_pin.sym} 1820 3170 0 1 {name=l206 sig_type=std_logic lab=vss}
N 1820 3200 1900 3200 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3270 0 0 {name=MS27 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3240 0 1 {name=l207 sig_type=std_logic lab=t27}
C {lab_pin.sym} 1780 3270 0 0 {name=l208 sig_type=std_logic lab=sel27}
C {lab_pin.sym} 1820 3270 0 1 {name=l209 sig_type=std_logic lab=vss}
N 1820 3300 1900 3300 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3370 0 0 {name=MS28 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3340 0 1 {name=l210 sig_type=std_logic lab=t28}
C {lab_pin.sym} 1780 3370 0 0 {name=l211 sig_type=std_logic lab=sel28}
C {lab_pin.sym} 1820 3370 0 1 {name=l212 sig_type=std_logic lab=vss}
N 1820 3400 1900 3400 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3470 0 0 {name=MS29 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3440 0 1 {name=l213 sig_type=std_logic lab=t29}
C {lab_pin.sym} 1780 3470 0 0 {name=l214 sig_type=std_logic lab=sel29}
C {lab_pin.sym} 1820 3470 0 1 {name=l215 sig_type=std_logic lab=vss}
N 1820 3500 1900 3500 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3570 0 0 {name=MS30 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3540 0 1 {name=l216 sig_type=std_logic lab=t30}
C {lab_pin.sym} 1780 3570 0 0 {name=l217 sig_type=std_logic lab=sel30}
C {lab_pin.sym} 1820 3570 0 1 {name=l218 sig_type=std_logic lab=vss}
N 1820 3600 1900 3600 {lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3670 0 0 {name=MS31 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3640 0 1 {name=l219 sig_type=std_logic lab=t31}
C {lab_pin.sym} 1780 3670 0 0 {name=l220 sig_type=std_logic lab=sel31}
C {lab_pin.sym} 1820 3670 0 1 {name=l221 sig_type=std_logic lab=vss}
N 1820 3700 1900 3700 {lab=p}
C {lab_pin.sym} 1500 650 0 1 {name=l222 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1500 750 0 1 {name=l223 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1500 850 0 1 {name=l224 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1500 950 0 1 {name=l225 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1500 1050 0 1 {name=l226 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1500 1150 0 1 {name=l227 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1500 1250 0 1 {name=l228 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1500 1350 0 1 {name=l229 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1500 1450 0 1 {name=l230 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1500 1550 0 1 {name=l231 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1500 1650 0 1 {name=l232 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1500 1750 0 1 {name=l233 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1500 1850 0 1 {name=l234 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1500 1950 0 1 {name=l235 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1500 2050 0 1 {name=l236 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1500 2150 0 1 {name=l237 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1500 2250 0 1 {name=l238 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1500 2350 0 1 {name=l239 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1500 2450 0 1 {name=l240 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1500 2550 0 1 {name=l241 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1500 2650 0 1 {name=l242 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1500 2750 0 1 {name=l243 sig_type=std_logic lab=t22}
C {lab_pin.sym} 1500 2850 0 1 {name=l244 sig_type=std_logic lab=t23}
C {lab_pin.sym} 1500 2950 0 1 {name=l245 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1500 3050 0 1 {name=l246 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1500 3150 0 1 {name=l247 sig_type=std_logic lab=t26}
C {lab_pin.sym} 1500 3250 0 1 {name=l248 sig_type=std_logic lab=t27}
C {lab_pin.sym} 1500 3350 0 1 {name=l249 sig_type=std_logic lab=t28}
C {lab_pin.sym} 1500 3450 0 1 {name=l250 sig_type=std_logic lab=t29}
C {lab_pin.sym} 1500 3550 0 1 {name=l251 sig_type=std_logic lab=t30}
C {lab_pin.sym} 1500 3650 0 1 {name=l252 sig_type=std_logic lab=t31}
N 1900 600 1900 700 {lab=p}
N 1900 700 1900 800 {lab=p}
N 1900 800 1900 900 {lab=p}
N 1900 900 1900 1000 {lab=p}
N 1900 1000 1900 1100 {lab=p}
N 1900 1100 1900 1200 {lab=p}
N 1900 1200 1900 1300 {lab=p}
N 1900 1300 1900 1400 {lab=p}
N 1900 1400 1900 1500 {lab=p}
N 1900 1500 1900 1600 {lab=p}
N 1900 1600 1900 1700 {lab=p}
N 1900 1700 1900 1800 {lab=p}
N 1900 1800 1900 1900 {lab=p}
N 1900 1900 1900 2000 {lab=p}
N 1900 2000 1900 2100 {lab=p}
N 1900 2100 1900 2200 {lab=p}
N 1900 2200 1900 2300 {lab=p}
N 1900 2300 1900 2400 {lab=p}
N 1900 2400 1900 2500 {lab=p}
N 1900 2500 1900 2600 {lab=p}
N 1900 2600 1900 2700 {lab=p}
N 1900 2700 1900 2800 {lab=p}
N 1900 2800 1900 2900 {lab=p}
N 1900 2900 1900 3000 {lab=p}
N 1900 3000 1900 3100 {lab=p}
N 1900 3100 1900 3200 {lab=p}
N 1900 3200 1900 3300 {lab=p}
N 1900 3300 1900 3400 {lab=p}
N 1900 3400 1900 3500 {lab=p}
N 1900 3500 1900 3600 {lab=p}
N 1900 3600 1900 3700 {lab=p}
C {lab_pin.sym} 1900 3740 0 1 {name=l253 sig_type=std_logic lab=p}
N 1900 3700 1900 3740 {lab=p}
