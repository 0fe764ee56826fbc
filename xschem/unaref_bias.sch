v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -600 -680 -600 {lab=vdd}
N -680 -600 -660 -600 {lab=vdd}
N -660 -600 -330 -600 {lab=vdd}
N -330 -600 -310 -600 {lab=vdd}
N -310 -600 20 -600 {lab=vdd}
N 20 -600 40 -600 {lab=vdd}
N 40 -600 920 -600 {lab=vdd}
N 920 -600 940 -600 {lab=vdd}
N 940 -600 1270 -600 {lab=vdd}
N 1270 -600 1290 -600 {lab=vdd}
N 1290 -600 1720 -600 {lab=vdd}
N 1720 -600 1740 -600 {lab=vdd}
N -1000 -120 -680 -120 {lab=vss}
N -680 -120 -660 -120 {lab=vss}
N -660 -120 20 -120 {lab=vss}
N 20 -120 40 -120 {lab=vss}
N 40 -120 420 -120 {lab=vss}
N 420 -120 440 -120 {lab=vss}
N 440 -120 920 -120 {lab=vss}
N 920 -120 940 -120 {lab=vss}
N 940 -120 1390 -120 {lab=vss}
N 1390 -120 1720 -120 {lab=vss}
N 1720 -120 1740 -120 {lab=vss}
N 1740 -120 1940 -120 {lab=vss}
N -680 -420 -660 -420 {lab=vdd}
N -660 -420 -660 -600 {lab=vdd}
N -680 -450 -680 -600 {lab=vdd}
N -680 -190 -680 -120 {lab=vss}
N -680 -220 -660 -220 {lab=vss}
N -660 -220 -660 -120 {lab=vss}
N -680 -390 -680 -320 {lab=pdb}
N -680 -320 -680 -250 {lab=pdb}
N -680 -320 -560 -320 {lab=pdb}
N -720 -420 -760 -420 {lab=pd}
N -760 -420 -760 -320 {lab=pd}
N -760 -320 -760 -220 {lab=pd}
N -760 -220 -720 -220 {lab=pd}
N -760 -320 -840 -320 {lab=pd}
N -330 -520 -310 -520 {lab=vdd}
N -310 -520 -310 -600 {lab=vdd}
N -330 -550 -330 -600 {lab=vdd}
N -330 -490 -330 -420 {lab=pg}
N -330 -420 -40 -420 {lab=pg}
N -40 -420 -20 -420 {lab=pg}
N -330 -420 -450 -420 {lab=pg}
N 20 -420 40 -420 {lab=vdd}
N 40 -420 40 -500 {lab=vdd}
N 40 -500 40 -600 {lab=vdd}
N 20 -530 20 -600 {lab=vdd}
N 20 -470 20 -450 {lab=#net_mb}
N 20 -500 40 -500 {lab=vdd}
N -20 -500 -40 -500 {lab=pg}
N -40 -500 -40 -420 {lab=pg}
N 20 -190 20 -120 {lab=vss}
N 20 -220 40 -220 {lab=vss}
N 40 -220 40 -120 {lab=vss}
N 20 -390 20 -330 {lab=nb}
N 20 -330 20 -290 {lab=nb}
N 20 -290 20 -250 {lab=nb}
N -20 -220 -40 -220 {lab=nb}
N -40 -220 -40 -290 {lab=nb}
N -40 -290 20 -290 {lab=nb}
N 20 -330 -100 -330 {lab=nb}
N 420 -190 420 -120 {lab=vss}
N 420 -220 440 -220 {lab=vss}
N 440 -220 440 -120 {lab=vss}
N 20 -330 420 -330 {lab=nb}
N 420 -330 840 -330 {lab=nb}
N 840 -330 840 -220 {lab=nb}
N 840 -220 880 -220 {lab=nb}
N 420 -330 420 -250 {lab=nb}
N 920 -420 940 -420 {lab=vdd}
N 940 -420 940 -600 {lab=vdd}
N 920 -450 920 -600 {lab=vdd}
N 920 -190 920 -120 {lab=vss}
N 920 -220 940 -220 {lab=vss}
N 940 -220 940 -120 {lab=vss}
N 920 -390 920 -360 {lab=pt}
N 920 -360 920 -330 {lab=pt}
N 920 -330 920 -250 {lab=pt}
N 880 -420 860 -420 {lab=pt}
N 860 -420 860 -360 {lab=pt}
N 860 -360 920 -360 {lab=pt}
N 1270 -520 1290 -520 {lab=vdd}
N 1290 -520 1290 -600 {lab=vdd}
N 1270 -550 1270 -600 {lab=vdd}
N 920 -330 1270 -330 {lab=pt}
N 1270 -330 1390 -330 {lab=pt}
N 1390 -330 1470 -330 {lab=pt}
N 1270 -490 1270 -330 {lab=pt}
N 1390 -330 1390 -300 {lab=pt}
N 1390 -240 1390 -120 {lab=vss}
N 1720 -520 1740 -520 {lab=vdd}
N 1740 -520 1740 -600 {lab=vdd}
N 1720 -550 1720 -600 {lab=vdd}
N 1720 -420 1740 -420 {lab=vdd}
N 1740 -420 1740 -520 {lab=vdd}
N 1720 -490 1720 -470 {lab=pcm}
N 1720 -470 1720 -450 {lab=pcm}
N 1720 -190 1720 -120 {lab=vss}
N 1720 -220 1740 -220 {lab=vss}
N 1740 -220 1740 -120 {lab=vss}
N 1720 -390 1720 -330 {lab=pc}
N 1720 -330 1720 -300 {lab=pc}
N 1720 -300 1720 -250 {lab=pc}
N 1680 -520 1660 -520 {lab=pc}
N 1660 -520 1660 -420 {lab=pc}
N 1660 -420 1660 -330 {lab=pc}
N 1660 -330 1720 -330 {lab=pc}
N 1660 -420 1680 -420 {lab=pc}
N 1720 -300 1940 -300 {lab=pc}
N 1940 -300 2020 -300 {lab=pc}
N 1940 -300 1940 -270 {lab=pc}
N 1940 -210 1940 -120 {lab=vss}
C {iopin.sym} -1000 -600 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -120 0 1 {name=p_vss lab=vss}
C {iopin.sym} -450 -420 0 1 {name=p_pg lab=pg}
C {iopin.sym} 2020 -300 0 0 {name=p_pc lab=pc}
C {opin.sym} 1470 -330 0 0 {name=p_pt lab=pt}
C {ipin.sym} -840 -320 0 0 {name=p_pd lab=pd}
C {opin.sym} -100 -330 0 1 {name=p_nb lab=nb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MB1 L=15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=MB1B L=15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MB2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -420 0 0 {name=MB4 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=MB3 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -520 0 0 {name=MB6 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -420 0 0 {name=MB7 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -220 0 0 {name=MB5 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 -420 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 -220 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -350 -520 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -520 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1940 -240 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {capa.sym} 1390 -270 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load"}
T {unaref_bias: cascode gate, amplifier tail bias, power-down} -1000 -800 0 0 0.4 0.4 {}
T {power-down} -840 -700 0 0 0.3 0.3 {}
C {lab_pin.sym} -560 -320 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -370 -520 0 0 {name=l2 sig_type=std_logic lab=pdb}
T {pg to vdd: every mirror leg off} -240 -530 0 0 0.2 0.2 {}
T {bias leg from pg} -40 -700 0 0 0.3 0.3 {}
T {MB1, MB1B: two 0.5/15 in series,
0.5/30, one eighth of a core leg (8/60);
no cascode so that it restarts pc
after power-down} 110 -530 0 0 0.2 0.2 {}
T {1/16: nb reference,
long L for a quiet mirror} 110 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -220 0 0 {name=l3 sig_type=std_logic lab=pd}
T {nb to vss} 510 -210 0 0 0.2 0.2 {}
T {tail bias} 860 -700 0 0 0.3 0.3 {}
T {5/1: weak-inversion diode,
a quarter of the tail} 1010 -470 0 0 0.2 0.2 {}
T {1/16: copies the bias leg} 1010 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 -520 0 0 {name=l4 sig_type=std_logic lab=pdb}
T {tails off} 1360 -530 0 0 0.2 0.2 {}
T {estimated wire load} 1450 -280 0 0 0.2 0.2 {}
T {cascode gate} 1660 -700 0 0 0.3 0.3 {}
T {two 0.42/20 in series:
pc one mirror Vsg
plus 0.3 V below vdd} 1810 -490 0 0 0.2 0.2 {}
C {lab_wire.sym} 1720 -470 0 0 {name=l5 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 1680 -220 0 0 {name=l6 sig_type=std_logic lab=nb}
T {estimated wire load} 2000 -250 0 0 0.2 0.2 {}
