v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unaref_start: start-up, released once Q1 clamps node A} -400 -560 0 0 0.4 0.4 {}
T {rr carries a quarter of a leg into 0.9 x 4 x R2, so it reads 0.9 I R2. While the PNPs are off node A is I R2, above rr,
and the start-up charges the amplifier output stage and pulls pc low. Once Q1 clamps A at Vbe1, rr passes A and the start-up lets go.} -400 -520 0 0 0.2 0.2 {}
C {iopin.sym} -400 -440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p_pg lab=pg}
C {iopin.sym} -400 -380 0 0 {name=p_pc lab=pc}
C {ipin.sym} -400 -360 0 0 {name=p_pt lab=pt}
C {ipin.sym} -400 -340 0 0 {name=p_a lab=a}
C {ipin.sym} -400 -320 0 0 {name=p_pd lab=pd}
C {ipin.sym} -400 -300 0 0 {name=p_nb lab=nb}
C {opin.sym} -400 -280 0 0 {name=p_kick_n lab=kick_n}
T {resistor replica leg} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -400 0 0 {name=MR1a L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -430 0 1 {name=lra1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -400 0 0 {name=lra2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -580 -370 0 1 {name=lra3 sig_type=std_logic lab=rm1}
C {lab_pin.sym} -580 -400 0 1 {name=lra4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -450 -400 0 0 {name=MR1b L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -430 -430 0 1 {name=lrb1 sig_type=std_logic lab=rm1}
C {lab_pin.sym} -470 -400 0 0 {name=lrb2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -430 -370 0 1 {name=lrb3 sig_type=std_logic lab=rm2}
C {lab_pin.sym} -430 -400 0 1 {name=lrb4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=MR1c L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=lrc1 sig_type=std_logic lab=rm2}
C {lab_pin.sym} -320 -400 0 0 {name=lrc2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 -370 0 1 {name=lrc3 sig_type=std_logic lab=rm3}
C {lab_pin.sym} -280 -400 0 1 {name=lrc4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -400 0 0 {name=MR1d L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -130 -430 0 1 {name=lrd1 sig_type=std_logic lab=rm3}
C {lab_pin.sym} -170 -400 0 0 {name=lrd2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -130 -370 0 1 {name=lrd3 sig_type=std_logic lab=rm}
C {lab_pin.sym} -130 -400 0 1 {name=lrd4 sig_type=std_logic lab=vdd}
T {four 4/20 in series: a quarter of a leg with the legs' own width, so narrow-width
shift cannot move the ratio at low current} -600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MR2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=rm}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=rr}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 20 -150 0 0 {name=RR W=1 L=1835.1 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -180 0 1 {name=l9 sig_type=std_logic lab=rr}
C {lab_pin.sym} 20 -120 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -150 0 0 {name=l11 sig_type=std_logic lab=vss}
T {3.888 MOhm = 0.9 x 4 x R2: fires below 1.11 Vbe1/R2} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MH L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l12 sig_type=std_logic lab=rr}
C {lab_pin.sym} 280 -250 0 0 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 -220 0 1 {name=l14 sig_type=std_logic lab=hm}
C {lab_pin.sym} 320 -250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MH2 L=19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l68 sig_type=std_logic lab=hm}
C {lab_pin.sym} 280 -150 0 0 {name=l69 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 -120 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l71 sig_type=std_logic lab=vss}
T {hysteresis: about I/24 from rr while s is high, so release waits for about 1.35 Vbe1/R2.
L = 19, because the kit's nfet_01v8 at exactly 0.42/20 fails every operating point at ss, -40 C.} 360 -160 0 0 0.2 0.2 {}
T {comparator, A against rr} 700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MC0 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l17 sig_type=std_logic lab=pt}
C {lab_pin.sym} 720 -370 0 1 {name=l18 sig_type=std_logic lab=ct}
C {lab_pin.sym} 720 -400 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {1/1: about 30 nA tail from pt} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l20 sig_type=std_logic lab=ct}
C {lab_pin.sym} 680 -300 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 -270 0 1 {name=l22 sig_type=std_logic lab=cx}
C {lab_pin.sym} 720 -300 0 1 {name=l23 sig_type=std_logic lab=ct}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l24 sig_type=std_logic lab=ct}
C {lab_pin.sym} 980 -300 0 0 {name=l25 sig_type=std_logic lab=rr}
C {lab_pin.sym} 1020 -270 0 1 {name=l26 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1020 -300 0 1 {name=l27 sig_type=std_logic lab=ct}
T {4/1 pair: 200 mV of margin either side, matching is not needed} 1060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MC4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l28 sig_type=std_logic lab=cx}
C {lab_pin.sym} 680 -150 0 0 {name=l29 sig_type=std_logic lab=cd}
C {lab_pin.sym} 720 -120 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MC3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l32 sig_type=std_logic lab=cd}
C {lab_pin.sym} 980 -150 0 0 {name=l33 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1020 -120 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MX L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l36 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1280 -150 0 0 {name=l37 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -150 0 1 {name=l39 sig_type=std_logic lab=vss}
T {clears cx in power-down, so start-up fires on release} 1360 -160 0 0 0.2 0.2 {}
T {s = nor(cx, pd)} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l41 sig_type=std_logic lab=cx}
C {lab_pin.sym} 20 110 0 1 {name=l42 sig_type=std_logic lab=sm}
C {lab_pin.sym} 20 80 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {L = 4 limits the through current while cx slews} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l44 sig_type=std_logic lab=sm}
C {lab_pin.sym} -20 180 0 0 {name=l45 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 210 0 1 {name=l46 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 180 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l48 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 180 0 0 {name=l49 sig_type=std_logic lab=cx}
C {lab_pin.sym} 320 210 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 180 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 150 0 1 {name=l52 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 180 0 0 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 520 210 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 180 0 1 {name=l55 sig_type=std_logic lab=vss}
T {kick and pc pull-down} 800 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 80 0 0 {name=l57 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 110 0 1 {name=l58 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 820 80 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=MS6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l72 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 780 180 0 0 {name=l73 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 210 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 180 0 1 {name=l75 sig_type=std_logic lab=vss}
T {kick_n gates the amplifier's x1 charge current} 860 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MU2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l60 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1080 80 0 0 {name=l61 sig_type=std_logic lab=s}
C {lab_pin.sym} 1120 110 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 80 0 1 {name=l63 sig_type=std_logic lab=vss}
T {pc too: after power-down every cascode gate sits at vdd} 1160 70 0 0 0.2 0.2 {}
T {estimated wire loads} 1400 0 0 0 0.3 0.3 {}
C {capa.sym} 1400 80 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 50 0 1 {name=l64 sig_type=std_logic lab=s}
C {lab_pin.sym} 1400 110 0 1 {name=l65 sig_type=std_logic lab=vss}
C {capa.sym} 1500 80 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 50 0 1 {name=l66 sig_type=std_logic lab=rr}
C {lab_pin.sym} 1500 110 0 1 {name=l67 sig_type=std_logic lab=vss}
