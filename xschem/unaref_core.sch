v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unaref_core: PNP pair, R1 tap string, R2, R3, cascoded mirror (typed out by scripts/gen_core.py)} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p_pg lab=pg}
C {ipin.sym} -400 -540 0 0 {name=p_pc lab=pc}
C {opin.sym} -400 -520 0 0 {name=p_vref lab=vref}
C {opin.sym} -400 -500 0 0 {name=p_ax lab=ax}
C {opin.sym} -400 -480 0 0 {name=p_p lab=p}
C {ipin.sym} -400 -460 0 0 {name=p_sel0 lab=sel0}
C {ipin.sym} -400 -440 0 0 {name=p_sel1 lab=sel1}
C {ipin.sym} -400 -420 0 0 {name=p_sel2 lab=sel2}
C {ipin.sym} -400 -400 0 0 {name=p_sel3 lab=sel3}
C {ipin.sym} -400 -380 0 0 {name=p_sel4 lab=sel4}
C {ipin.sym} -400 -360 0 0 {name=p_sel5 lab=sel5}
C {ipin.sym} -400 -340 0 0 {name=p_sel6 lab=sel6}
C {ipin.sym} -400 -320 0 0 {name=p_sel7 lab=sel7}
C {ipin.sym} -400 -300 0 0 {name=p_sel8 lab=sel8}
C {ipin.sym} -400 -280 0 0 {name=p_sel9 lab=sel9}
C {ipin.sym} -400 -260 0 0 {name=p_sel10 lab=sel10}
C {ipin.sym} -400 -240 0 0 {name=p_sel11 lab=sel11}
C {ipin.sym} -400 -220 0 0 {name=p_sel12 lab=sel12}
C {ipin.sym} -400 -200 0 0 {name=p_sel13 lab=sel13}
C {ipin.sym} -400 -180 0 0 {name=p_sel14 lab=sel14}
C {ipin.sym} -400 -160 0 0 {name=p_sel15 lab=sel15}
C {ipin.sym} -400 -140 0 0 {name=p_sel16 lab=sel16}
C {ipin.sym} -400 -120 0 0 {name=p_sel17 lab=sel17}
C {ipin.sym} -400 -100 0 0 {name=p_sel18 lab=sel18}
C {ipin.sym} -400 -80 0 0 {name=p_sel19 lab=sel19}
C {ipin.sym} -400 -60 0 0 {name=p_sel20 lab=sel20}
C {ipin.sym} -400 -40 0 0 {name=p_sel21 lab=sel21}
C {ipin.sym} -400 -20 0 0 {name=p_sel22 lab=sel22}
C {ipin.sym} -400 0 0 0 {name=p_sel23 lab=sel23}
C {ipin.sym} -400 20 0 0 {name=p_sel24 lab=sel24}
C {ipin.sym} -400 40 0 0 {name=p_sel25 lab=sel25}
C {ipin.sym} -400 60 0 0 {name=p_sel26 lab=sel26}
C {ipin.sym} -400 80 0 0 {name=p_sel27 lab=sel27}
C {ipin.sym} -400 100 0 0 {name=p_sel28 lab=sel28}
C {ipin.sym} -400 120 0 0 {name=p_sel29 lab=sel29}
C {ipin.sym} -400 140 0 0 {name=p_sel30 lab=sel30}
C {ipin.sym} -400 160 0 0 {name=p_sel31 lab=sel31}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MMA L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4/20: Vov near 0.3 V, leg match} 60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MCA L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=ma}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {4/2: low-Vov cascode} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=MMB L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -470 0 1 {name=l11 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {4/20: Vov near 0.3 V, leg match} 360 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MCB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l13 sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 -400 0 0 {name=l14 sig_type=std_logic lab=pc}
C {lab_pin.sym} 320 -370 0 1 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {4/2: low-Vov cascode} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MMO L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -470 0 1 {name=l19 sig_type=std_logic lab=mo}
C {lab_pin.sym} 620 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {4/20: Vov near 0.3 V, leg match} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MCO L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l21 sig_type=std_logic lab=mo}
C {lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=pc}
C {lab_pin.sym} 620 -370 0 1 {name=l23 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {4/2: low-Vov cascode} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 150 -200 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l28 sig_type=std_logic lab=e2}
C {lab_pin.sym} 130 -200 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -170 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 250 -200 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 270 -230 0 1 {name=l31 sig_type=std_logic lab=e2}
C {lab_pin.sym} 230 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -170 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 350 -200 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 370 -230 0 1 {name=l34 sig_type=std_logic lab=e2}
C {lab_pin.sym} 330 -200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -170 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 450 -200 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l37 sig_type=std_logic lab=e2}
C {lab_pin.sym} 430 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 550 -200 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 570 -230 0 1 {name=l40 sig_type=std_logic lab=e2}
C {lab_pin.sym} 530 -200 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 -170 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 650 -200 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 670 -230 0 1 {name=l43 sig_type=std_logic lab=e2}
C {lab_pin.sym} 630 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -170 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 750 -200 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 770 -230 0 1 {name=l46 sig_type=std_logic lab=e2}
C {lab_pin.sym} 730 -200 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -170 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 850 -200 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 870 -230 0 1 {name=l49 sig_type=std_logic lab=e2}
C {lab_pin.sym} 830 -200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -170 0 1 {name=l51 sig_type=std_logic lab=vss}
T {Q1 : Q2 = 1 : 8, nine separate W3p40L3p40 for their own mismatch draws} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R2A W=1 L=509.7437 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l52 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 30 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {1.08 MOhm: Vbe1/R2} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=R2B W=1 L=509.7437 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l55 sig_type=std_logic lab=b}
C {lab_pin.sym} 300 30 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l57 sig_type=std_logic lab=vss}
T {1.08 MOhm: matches R2A} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 0 0 0 {name=R3 W=1 L=249.1997 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {528 kOhm: R3/R2 from the PNP fit} 630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 200 0 0 {name=R1S0 W=5.73 L=3.9166 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l61 sig_type=std_logic lab=b}
C {lab_pin.sym} 1000 230 0 1 {name=l62 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {1413 Ohm: one 3 mV step} 1030 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 300 0 0 {name=R1S1 W=5.73 L=3.8277 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 1 {name=l64 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1000 330 0 1 {name=l65 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 300 0 0 {name=l66 sig_type=std_logic lab=vss}
T {1381 Ohm: one 3 mV step} 1030 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 400 0 0 {name=R1S2 W=5.73 L=3.7416 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 1 {name=l67 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1000 430 0 1 {name=l68 sig_type=std_logic lab=t3}
C {lab_pin.sym} 980 400 0 0 {name=l69 sig_type=std_logic lab=vss}
T {1351 Ohm: one 3 mV step} 1030 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 500 0 0 {name=R1S3 W=5.73 L=3.6584 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 470 0 1 {name=l70 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1000 530 0 1 {name=l71 sig_type=std_logic lab=t4}
C {lab_pin.sym} 980 500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {1322 Ohm: one 3 mV step} 1030 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 600 0 0 {name=R1S4 W=5.73 L=3.5779 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 1 {name=l73 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1000 630 0 1 {name=l74 sig_type=std_logic lab=t5}
C {lab_pin.sym} 980 600 0 0 {name=l75 sig_type=std_logic lab=vss}
T {1293 Ohm: one 3 mV step} 1030 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 700 0 0 {name=R1S5 W=5.73 L=3.4999 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 670 0 1 {name=l76 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1000 730 0 1 {name=l77 sig_type=std_logic lab=t6}
C {lab_pin.sym} 980 700 0 0 {name=l78 sig_type=std_logic lab=vss}
T {1266 Ohm: one 3 mV step} 1030 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 800 0 0 {name=R1S6 W=5.73 L=3.4244 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 1 {name=l79 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1000 830 0 1 {name=l80 sig_type=std_logic lab=t7}
C {lab_pin.sym} 980 800 0 0 {name=l81 sig_type=std_logic lab=vss}
T {1239 Ohm: one 3 mV step} 1030 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 900 0 0 {name=R1S7 W=5.73 L=3.3513 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 870 0 1 {name=l82 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1000 930 0 1 {name=l83 sig_type=std_logic lab=t8}
C {lab_pin.sym} 980 900 0 0 {name=l84 sig_type=std_logic lab=vss}
T {1214 Ohm: one 3 mV step} 1030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1000 0 0 {name=R1S8 W=5.73 L=3.2804 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 970 0 1 {name=l85 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1000 1030 0 1 {name=l86 sig_type=std_logic lab=t9}
C {lab_pin.sym} 980 1000 0 0 {name=l87 sig_type=std_logic lab=vss}
T {1189 Ohm: one 3 mV step} 1030 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1100 0 0 {name=R1S9 W=5.73 L=3.2117 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1070 0 1 {name=l88 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1000 1130 0 1 {name=l89 sig_type=std_logic lab=t10}
C {lab_pin.sym} 980 1100 0 0 {name=l90 sig_type=std_logic lab=vss}
T {1164 Ohm: one 3 mV step} 1030 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1200 0 0 {name=R1S10 W=5.73 L=3.1451 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l91 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1000 1230 0 1 {name=l92 sig_type=std_logic lab=t11}
C {lab_pin.sym} 980 1200 0 0 {name=l93 sig_type=std_logic lab=vss}
T {1141 Ohm: one 3 mV step} 1030 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1300 0 0 {name=R1S11 W=5.73 L=3.0805 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1270 0 1 {name=l94 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1000 1330 0 1 {name=l95 sig_type=std_logic lab=t12}
C {lab_pin.sym} 980 1300 0 0 {name=l96 sig_type=std_logic lab=vss}
T {1118 Ohm: one 3 mV step} 1030 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1400 0 0 {name=R1S12 W=5.73 L=3.0178 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l97 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1000 1430 0 1 {name=l98 sig_type=std_logic lab=t13}
C {lab_pin.sym} 980 1400 0 0 {name=l99 sig_type=std_logic lab=vss}
T {1096 Ohm: one 3 mV step} 1030 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1500 0 0 {name=R1S13 W=5.73 L=2.9570 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1470 0 1 {name=l100 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1000 1530 0 1 {name=l101 sig_type=std_logic lab=t14}
C {lab_pin.sym} 980 1500 0 0 {name=l102 sig_type=std_logic lab=vss}
T {1075 Ohm: one 3 mV step} 1030 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1600 0 0 {name=R1S14 W=5.73 L=2.8979 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1570 0 1 {name=l103 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1000 1630 0 1 {name=l104 sig_type=std_logic lab=t15}
C {lab_pin.sym} 980 1600 0 0 {name=l105 sig_type=std_logic lab=vss}
T {1054 Ohm: one 3 mV step} 1030 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1700 0 0 {name=R1S15 W=5.73 L=2.8405 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1670 0 1 {name=l106 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1000 1730 0 1 {name=l107 sig_type=std_logic lab=t16}
C {lab_pin.sym} 980 1700 0 0 {name=l108 sig_type=std_logic lab=vss}
T {1034 Ohm: one 3 mV step} 1030 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1800 0 0 {name=R1S16 W=5.73 L=2.7848 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1770 0 1 {name=l109 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1000 1830 0 1 {name=l110 sig_type=std_logic lab=t17}
C {lab_pin.sym} 980 1800 0 0 {name=l111 sig_type=std_logic lab=vss}
T {1014 Ohm: one 3 mV step} 1030 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1900 0 0 {name=R1S17 W=5.73 L=2.7306 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1870 0 1 {name=l112 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1000 1930 0 1 {name=l113 sig_type=std_logic lab=t18}
C {lab_pin.sym} 980 1900 0 0 {name=l114 sig_type=std_logic lab=vss}
T {995 Ohm: one 3 mV step} 1030 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2000 0 0 {name=R1S18 W=5.73 L=2.6780 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1970 0 1 {name=l115 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1000 2030 0 1 {name=l116 sig_type=std_logic lab=t19}
C {lab_pin.sym} 980 2000 0 0 {name=l117 sig_type=std_logic lab=vss}
T {976 Ohm: one 3 mV step} 1030 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2100 0 0 {name=R1S19 W=5.73 L=2.6268 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2070 0 1 {name=l118 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1000 2130 0 1 {name=l119 sig_type=std_logic lab=t20}
C {lab_pin.sym} 980 2100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {958 Ohm: one 3 mV step} 1030 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2200 0 0 {name=R1S20 W=5.73 L=2.5770 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2170 0 1 {name=l121 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1000 2230 0 1 {name=l122 sig_type=std_logic lab=t21}
C {lab_pin.sym} 980 2200 0 0 {name=l123 sig_type=std_logic lab=vss}
T {941 Ohm: one 3 mV step} 1030 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2300 0 0 {name=R1S21 W=5.73 L=2.5286 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2270 0 1 {name=l124 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1000 2330 0 1 {name=l125 sig_type=std_logic lab=t22}
C {lab_pin.sym} 980 2300 0 0 {name=l126 sig_type=std_logic lab=vss}
T {924 Ohm: one 3 mV step} 1030 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2400 0 0 {name=R1S22 W=5.73 L=2.4815 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2370 0 1 {name=l127 sig_type=std_logic lab=t22}
C {lab_pin.sym} 1000 2430 0 1 {name=l128 sig_type=std_logic lab=t23}
C {lab_pin.sym} 980 2400 0 0 {name=l129 sig_type=std_logic lab=vss}
T {907 Ohm: one 3 mV step} 1030 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2500 0 0 {name=R1S23 W=5.73 L=2.4357 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2470 0 1 {name=l130 sig_type=std_logic lab=t23}
C {lab_pin.sym} 1000 2530 0 1 {name=l131 sig_type=std_logic lab=t24}
C {lab_pin.sym} 980 2500 0 0 {name=l132 sig_type=std_logic lab=vss}
T {891 Ohm: one 3 mV step} 1030 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2600 0 0 {name=R1S24 W=5.73 L=2.3911 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2570 0 1 {name=l133 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1000 2630 0 1 {name=l134 sig_type=std_logic lab=t25}
C {lab_pin.sym} 980 2600 0 0 {name=l135 sig_type=std_logic lab=vss}
T {875 Ohm: one 3 mV step} 1030 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2700 0 0 {name=R1S25 W=5.73 L=2.3476 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2670 0 1 {name=l136 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1000 2730 0 1 {name=l137 sig_type=std_logic lab=t26}
C {lab_pin.sym} 980 2700 0 0 {name=l138 sig_type=std_logic lab=vss}
T {860 Ohm: one 3 mV step} 1030 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2800 0 0 {name=R1S26 W=5.73 L=2.3053 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2770 0 1 {name=l139 sig_type=std_logic lab=t26}
C {lab_pin.sym} 1000 2830 0 1 {name=l140 sig_type=std_logic lab=t27}
C {lab_pin.sym} 980 2800 0 0 {name=l141 sig_type=std_logic lab=vss}
T {845 Ohm: one 3 mV step} 1030 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2900 0 0 {name=R1S27 W=5.73 L=2.2641 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2870 0 1 {name=l142 sig_type=std_logic lab=t27}
C {lab_pin.sym} 1000 2930 0 1 {name=l143 sig_type=std_logic lab=t28}
C {lab_pin.sym} 980 2900 0 0 {name=l144 sig_type=std_logic lab=vss}
T {830 Ohm: one 3 mV step} 1030 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 3000 0 0 {name=R1S28 W=5.73 L=2.2239 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2970 0 1 {name=l145 sig_type=std_logic lab=t28}
C {lab_pin.sym} 1000 3030 0 1 {name=l146 sig_type=std_logic lab=t29}
C {lab_pin.sym} 980 3000 0 0 {name=l147 sig_type=std_logic lab=vss}
T {816 Ohm: one 3 mV step} 1030 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 3100 0 0 {name=R1S29 W=5.73 L=2.1847 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3070 0 1 {name=l148 sig_type=std_logic lab=t29}
C {lab_pin.sym} 1000 3130 0 1 {name=l149 sig_type=std_logic lab=t30}
C {lab_pin.sym} 980 3100 0 0 {name=l150 sig_type=std_logic lab=vss}
T {802 Ohm: one 3 mV step} 1030 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 3200 0 0 {name=R1S30 W=5.73 L=2.1466 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3170 0 1 {name=l151 sig_type=std_logic lab=t30}
C {lab_pin.sym} 1000 3230 0 1 {name=l152 sig_type=std_logic lab=t31}
C {lab_pin.sym} 980 3200 0 0 {name=l153 sig_type=std_logic lab=vss}
T {789 Ohm: one 3 mV step} 1030 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 3300 0 0 {name=R1B W=1 L=44.0981 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3270 0 1 {name=l154 sig_type=std_logic lab=t31}
C {lab_pin.sym} 1000 3330 0 1 {name=l155 sig_type=std_logic lab=e2}
C {lab_pin.sym} 980 3300 0 0 {name=l156 sig_type=std_logic lab=vss}
T {93463 Ohm: R1 below code 31} 1030 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MS0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l157 sig_type=std_logic lab=b}
C {lab_pin.sym} 1380 200 0 0 {name=l158 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1420 230 0 1 {name=l159 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 200 0 1 {name=l160 sig_type=std_logic lab=vss}
T {2/0.15 lvt: Ron under 30 kOhm at 0.84 V gate drive} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l161 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1380 300 0 0 {name=l162 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1420 330 0 1 {name=l163 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 300 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l165 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1380 400 0 0 {name=l166 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1420 430 0 1 {name=l167 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 400 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l169 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1380 500 0 0 {name=l170 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1420 530 0 1 {name=l171 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 500 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l173 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1380 600 0 0 {name=l174 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1420 630 0 1 {name=l175 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 600 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 700 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l177 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1380 700 0 0 {name=l178 sig_type=std_logic lab=sel5}
C {lab_pin.sym} 1420 730 0 1 {name=l179 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 700 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MS6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l181 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1380 800 0 0 {name=l182 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 1420 830 0 1 {name=l183 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 800 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=MS7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l185 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1380 900 0 0 {name=l186 sig_type=std_logic lab=sel7}
C {lab_pin.sym} 1420 930 0 1 {name=l187 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 900 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MS8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l189 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1380 1000 0 0 {name=l190 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 1420 1030 0 1 {name=l191 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1000 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1100 0 0 {name=MS9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l193 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1380 1100 0 0 {name=l194 sig_type=std_logic lab=sel9}
C {lab_pin.sym} 1420 1130 0 1 {name=l195 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1100 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MS10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l197 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1380 1200 0 0 {name=l198 sig_type=std_logic lab=sel10}
C {lab_pin.sym} 1420 1230 0 1 {name=l199 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1200 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1300 0 0 {name=MS11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l201 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1380 1300 0 0 {name=l202 sig_type=std_logic lab=sel11}
C {lab_pin.sym} 1420 1330 0 1 {name=l203 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1300 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1400 0 0 {name=MS12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l205 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1380 1400 0 0 {name=l206 sig_type=std_logic lab=sel12}
C {lab_pin.sym} 1420 1430 0 1 {name=l207 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1400 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1500 0 0 {name=MS13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l209 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1380 1500 0 0 {name=l210 sig_type=std_logic lab=sel13}
C {lab_pin.sym} 1420 1530 0 1 {name=l211 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1500 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=MS14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l213 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1380 1600 0 0 {name=l214 sig_type=std_logic lab=sel14}
C {lab_pin.sym} 1420 1630 0 1 {name=l215 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1600 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1700 0 0 {name=MS15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l217 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1380 1700 0 0 {name=l218 sig_type=std_logic lab=sel15}
C {lab_pin.sym} 1420 1730 0 1 {name=l219 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1700 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1800 0 0 {name=MS16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l221 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1380 1800 0 0 {name=l222 sig_type=std_logic lab=sel16}
C {lab_pin.sym} 1420 1830 0 1 {name=l223 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1800 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1900 0 0 {name=MS17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 1 {name=l225 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1380 1900 0 0 {name=l226 sig_type=std_logic lab=sel17}
C {lab_pin.sym} 1420 1930 0 1 {name=l227 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 1900 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2000 0 0 {name=MS18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l229 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1380 2000 0 0 {name=l230 sig_type=std_logic lab=sel18}
C {lab_pin.sym} 1420 2030 0 1 {name=l231 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2000 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2100 0 0 {name=MS19 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l233 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1380 2100 0 0 {name=l234 sig_type=std_logic lab=sel19}
C {lab_pin.sym} 1420 2130 0 1 {name=l235 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2100 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2200 0 0 {name=MS20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l237 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1380 2200 0 0 {name=l238 sig_type=std_logic lab=sel20}
C {lab_pin.sym} 1420 2230 0 1 {name=l239 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2200 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2300 0 0 {name=MS21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 1 {name=l241 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1380 2300 0 0 {name=l242 sig_type=std_logic lab=sel21}
C {lab_pin.sym} 1420 2330 0 1 {name=l243 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2300 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2400 0 0 {name=MS22 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l245 sig_type=std_logic lab=t22}
C {lab_pin.sym} 1380 2400 0 0 {name=l246 sig_type=std_logic lab=sel22}
C {lab_pin.sym} 1420 2430 0 1 {name=l247 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2400 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2500 0 0 {name=MS23 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 1 {name=l249 sig_type=std_logic lab=t23}
C {lab_pin.sym} 1380 2500 0 0 {name=l250 sig_type=std_logic lab=sel23}
C {lab_pin.sym} 1420 2530 0 1 {name=l251 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2500 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2600 0 0 {name=MS24 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 1 {name=l253 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1380 2600 0 0 {name=l254 sig_type=std_logic lab=sel24}
C {lab_pin.sym} 1420 2630 0 1 {name=l255 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2600 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2700 0 0 {name=MS25 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 1 {name=l257 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1380 2700 0 0 {name=l258 sig_type=std_logic lab=sel25}
C {lab_pin.sym} 1420 2730 0 1 {name=l259 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2700 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2800 0 0 {name=MS26 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 1 {name=l261 sig_type=std_logic lab=t26}
C {lab_pin.sym} 1380 2800 0 0 {name=l262 sig_type=std_logic lab=sel26}
C {lab_pin.sym} 1420 2830 0 1 {name=l263 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2800 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2900 0 0 {name=MS27 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2870 0 1 {name=l265 sig_type=std_logic lab=t27}
C {lab_pin.sym} 1380 2900 0 0 {name=l266 sig_type=std_logic lab=sel27}
C {lab_pin.sym} 1420 2930 0 1 {name=l267 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 2900 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3000 0 0 {name=MS28 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 1 {name=l269 sig_type=std_logic lab=t28}
C {lab_pin.sym} 1380 3000 0 0 {name=l270 sig_type=std_logic lab=sel28}
C {lab_pin.sym} 1420 3030 0 1 {name=l271 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 3000 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3100 0 0 {name=MS29 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3070 0 1 {name=l273 sig_type=std_logic lab=t29}
C {lab_pin.sym} 1380 3100 0 0 {name=l274 sig_type=std_logic lab=sel29}
C {lab_pin.sym} 1420 3130 0 1 {name=l275 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 3100 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3200 0 0 {name=MS30 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 1 {name=l277 sig_type=std_logic lab=t30}
C {lab_pin.sym} 1380 3200 0 0 {name=l278 sig_type=std_logic lab=sel30}
C {lab_pin.sym} 1420 3230 0 1 {name=l279 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 3200 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3300 0 0 {name=MS31 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3270 0 1 {name=l281 sig_type=std_logic lab=t31}
C {lab_pin.sym} 1380 3300 0 0 {name=l282 sig_type=std_logic lab=sel31}
C {lab_pin.sym} 1420 3330 0 1 {name=l283 sig_type=std_logic lab=p}
C {lab_pin.sym} 1420 3300 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MSA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l285 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 0 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l287 sig_type=std_logic lab=ax}
C {lab_pin.sym} 1420 0 0 1 {name=l288 sig_type=std_logic lab=vss}
T {always on: same RC in the A input as in the tap path} 1460 -10 0 0 0.2 0.2 {}
C {capa.sym} 1800 -500 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 -530 0 1 {name=l289 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1800 -470 0 1 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 1900 -500 0 0 {name=CW2 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 -530 0 1 {name=l291 sig_type=std_logic lab=p}
C {lab_pin.sym} 1900 -470 0 1 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 2000 -500 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -530 0 1 {name=l293 sig_type=std_logic lab=ax}
C {lab_pin.sym} 2000 -470 0 1 {name=l294 sig_type=std_logic lab=vss}
T {estimated wire loads} 1800 -580 0 0 0.2 0.2 {}
