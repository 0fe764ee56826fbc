v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unaref_bias: cascode gate, amplifier tail bias, power-down} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p_pg lab=pg}
C {iopin.sym} -400 -380 0 0 {name=p_pc lab=pc}
C {opin.sym} -400 -360 0 0 {name=p_pt lab=pt}
C {ipin.sym} -400 -340 0 0 {name=p_pd lab=pd}
C {opin.sym} -400 -320 0 0 {name=p_nb lab=nb}
T {bias leg from pg} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {0.5/20: one eighth of a core leg, no cascode so that it restarts pc after power-down} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MB2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1/16: nb reference, long L for a quiet mirror} 60 -210 0 0 0.2 0.2 {}
T {tail bias} 500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MB4 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l10 sig_type=std_logic lab=pt}
C {lab_pin.sym} 520 -370 0 1 {name=l11 sig_type=std_logic lab=pt}
C {lab_pin.sym} 520 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {5/1: weak-inversion diode, a quarter of the tail} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MB3 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l13 sig_type=std_logic lab=pt}
C {lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1/16: copies the bias leg} 560 -210 0 0 0.2 0.2 {}
T {cascode gate} 1000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MB6 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l18 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1020 -370 0 1 {name=l19 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 1020 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MB7 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l21 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 980 -300 0 0 {name=l22 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1020 -270 0 1 {name=l23 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1020 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {two 0.42/20 in series: pc one mirror Vsg plus 0.3 V below vdd} 1060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MB5 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 sig_type=std_logic lab=pc}
C {lab_pin.sym} 980 -200 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 -170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {power-down} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 110 0 1 {name=l31 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 80 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l33 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 180 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 210 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 80 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 50 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 80 0 0 {name=l38 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 520 110 0 1 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 80 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {pg to vdd: every mirror leg off} 560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 80 0 0 {name=l42 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 110 0 1 {name=l43 sig_type=std_logic lab=pt}
C {lab_pin.sym} 820 80 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {tails off} 860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1080 80 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 110 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 80 0 1 {name=l48 sig_type=std_logic lab=vss}
T {nb to vss} 1160 70 0 0 0.2 0.2 {}
T {estimated wire loads} 1400 0 0 0 0.3 0.3 {}
C {capa.sym} 1400 80 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 50 0 1 {name=l49 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1400 110 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 1500 80 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 50 0 1 {name=l51 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1500 110 0 1 {name=l52 sig_type=std_logic lab=vss}
