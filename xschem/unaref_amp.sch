v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -1400 2260 -1400 {lab=vdd}
N -1000 -440 2260 -440 {lab=vss}
N 0 -1300 0 -1280 {lab=#net1}
N -40 -1330 -60 -1330 {lab=pt}
N 0 -1330 20 -1330 {lab=vdd}
N -40 -1250 -60 -1250 {lab=pt}
N 0 -1250 20 -1250 {lab=vdd}
N -60 -1330 -60 -1250 {lab=pt}
N 0 -1360 0 -1400 {lab=vdd}
N 20 -1400 20 -1250 {lab=vdd}
N -140 -1290 -60 -1290 {lab=pt}
N 0 -1220 0 -960 {lab=tail}
N -240 -960 240 -960 {lab=tail}
N -240 -910 -240 -960 {lab=tail}
N -240 -880 -220 -880 {lab=tail}
N -220 -880 -220 -960 {lab=tail}
N -240 -850 -240 -800 {lab=f1}
N -240 -800 -580 -800 {lab=f1}
N 240 -910 240 -960 {lab=tail}
N 240 -880 220 -880 {lab=tail}
N 220 -880 220 -960 {lab=tail}
N 240 -850 240 -800 {lab=f2}
N 240 -800 580 -800 {lab=f2}
N -360 -880 -280 -880 {lab=inn}
N 280 -880 360 -880 {lab=inp}
N -580 -1220 -580 -1200 {lab=#net2}
N -580 -1140 -580 -1120 {lab=#net3}
N -620 -1250 -640 -1250 {lab=pm}
N -580 -1250 -560 -1250 {lab=vdd}
N -620 -1170 -640 -1170 {lab=pm}
N -580 -1170 -560 -1170 {lab=vdd}
N -620 -1090 -640 -1090 {lab=pm}
N -580 -1090 -560 -1090 {lab=vdd}
N -580 -1280 -580 -1400 {lab=vdd}
N -560 -1400 -560 -1010 {lab=vdd}
N -640 -1250 -640 -950 {lab=pm}
N -580 -1060 -580 -1040 {lab=#net4}
N -620 -1010 -640 -1010 {lab=pm}
N -580 -1010 -560 -1010 {lab=vdd}
N -580 -980 -580 -910 {lab=pm}
N -640 -950 -580 -950 {lab=pm}
N -620 -880 -640 -880 {lab=nb}
N -580 -880 -560 -880 {lab=vss}
N -580 -850 -580 -770 {lab=f1}
N -580 -710 -580 -690 {lab=#net5}
N -580 -630 -580 -610 {lab=#net6}
N -620 -740 -640 -740 {lab=nb}
N -580 -740 -560 -740 {lab=vss}
N -620 -660 -640 -660 {lab=nb}
N -580 -660 -560 -660 {lab=vss}
N -620 -580 -640 -580 {lab=nb}
N -580 -580 -560 -580 {lab=vss}
N -640 -880 -640 -580 {lab=nb}
N -560 -880 -560 -440 {lab=vss}
N -580 -550 -580 -440 {lab=vss}
N -760 -680 -640 -680 {lab=nb}
N 580 -1220 580 -1200 {lab=#net7}
N 580 -1140 580 -1120 {lab=#net8}
N 620 -1250 640 -1250 {lab=pm}
N 580 -1250 560 -1250 {lab=vdd}
N 620 -1170 640 -1170 {lab=pm}
N 580 -1170 560 -1170 {lab=vdd}
N 620 -1090 640 -1090 {lab=pm}
N 580 -1090 560 -1090 {lab=vdd}
N 580 -1280 580 -1400 {lab=vdd}
N 560 -1400 560 -1010 {lab=vdd}
N 640 -1250 640 -1010 {lab=pm}
N 580 -1060 580 -1040 {lab=lc2}
N 620 -1010 640 -1010 {lab=pm}
N 580 -1010 560 -1010 {lab=vdd}
N 580 -980 580 -910 {lab=x1}
N 620 -880 640 -880 {lab=nb}
N 580 -880 560 -880 {lab=vss}
N 580 -850 580 -770 {lab=f2}
N 580 -710 580 -690 {lab=#net9}
N 580 -630 580 -610 {lab=#net13}
N 620 -740 640 -740 {lab=nb}
N 580 -740 560 -740 {lab=vss}
N 620 -660 640 -660 {lab=nb}
N 580 -660 560 -660 {lab=vss}
N 620 -580 640 -580 {lab=nb}
N 580 -580 560 -580 {lab=vss}
N 640 -880 640 -580 {lab=nb}
N 560 -880 560 -440 {lab=vss}
N 580 -550 580 -440 {lab=vss}
N 580 -950 980 -950 {lab=x1}
N 1020 -980 1020 -1400 {lab=vdd}
N 1020 -950 1040 -950 {lab=vdd}
N 1040 -950 1040 -1400 {lab=vdd}
N 1020 -920 1020 -570 {lab=out}
N 1020 -510 1020 -440 {lab=vss}
N 1020 -540 1040 -540 {lab=vss}
N 1040 -540 1040 -440 {lab=vss}
N 980 -540 940 -540 {lab=nb}
N 860 -750 860 -950 {lab=x1}
N 860 -690 860 -650 {lab=xd}
N 860 -590 860 -440 {lab=vss}
N 860 -620 880 -620 {lab=vss}
N 820 -620 800 -620 {lab=nb}
N 860 -720 880 -720 {lab=vss}
N 880 -720 880 -440 {lab=vss}
N 820 -720 800 -720 {lab=f2}
N 1140 -1040 1140 -1060 {lab=lc2}
N 1140 -1060 1180 -1060 {lab=lc2}
N 1140 -980 1140 -940 {lab=xz}
N 1140 -880 1140 -820 {lab=out}
N 1120 -910 1100 -910 {lab=vss}
N 1020 -820 1220 -820 {lab=out}
N 1620 -1300 1620 -1280 {lab=#net10}
N 1620 -1220 1620 -1200 {lab=#net11}
N 1620 -1140 1620 -1120 {lab=#net12}
N 1580 -1330 1560 -1330 {lab=kick_n}
N 1620 -1330 1640 -1330 {lab=vdd}
N 1580 -1250 1560 -1250 {lab=kick_n}
N 1620 -1250 1640 -1250 {lab=vdd}
N 1580 -1170 1560 -1170 {lab=kick_n}
N 1620 -1170 1640 -1170 {lab=vdd}
N 1580 -1090 1560 -1090 {lab=kick_n}
N 1620 -1090 1640 -1090 {lab=vdd}
N 1560 -1330 1560 -1090 {lab=kick_n}
N 1620 -1360 1620 -1400 {lab=vdd}
N 1640 -1400 1640 -1090 {lab=vdd}
N 1480 -1210 1560 -1210 {lab=kick_n}
N 1620 -1060 1620 -1000 {lab=kd}
N 1260 -1000 2060 -1000 {lab=kd}
N 1320 -870 1320 -440 {lab=vss}
N 1320 -900 1340 -900 {lab=vss}
N 1340 -900 1340 -440 {lab=vss}
N 1320 -930 1320 -1000 {lab=kd}
N 1280 -900 1260 -900 {lab=kd}
N 1260 -900 1260 -1000 {lab=kd}
N 1520 -870 1520 -440 {lab=vss}
N 1520 -900 1540 -900 {lab=vss}
N 1540 -900 1540 -440 {lab=vss}
N 1520 -930 1520 -1000 {lab=kd}
N 1420 -900 1480 -900 {lab=pd}
N 1720 -870 1720 -440 {lab=vss}
N 1720 -900 1740 -900 {lab=vss}
N 1740 -900 1740 -440 {lab=vss}
N 1720 -930 1720 -1000 {lab=kd}
N 1680 -900 1660 -900 {lab=kick_n}
N 1920 -870 1920 -440 {lab=vss}
N 1920 -900 1940 -900 {lab=vss}
N 1940 -900 1940 -440 {lab=vss}
N 1880 -900 1860 -900 {lab=kd}
N 1860 -900 1860 -1000 {lab=kd}
N 1920 -930 1920 -960 {lab=pm}
N 1920 -960 1980 -960 {lab=pm}
N 2120 -870 2120 -440 {lab=vss}
N 2120 -900 2140 -900 {lab=vss}
N 2140 -900 2140 -440 {lab=vss}
N 2080 -900 2060 -900 {lab=kd}
N 2060 -900 2060 -1000 {lab=kd}
N 2120 -930 2120 -960 {lab=out}
N 2120 -960 2180 -960 {lab=out}
C {iopin.sym} -1000 -1400 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -440 0 1 {name=p_vss lab=vss}
C {ipin.sym} 360 -880 0 1 {name=p_inp lab=inp}
C {ipin.sym} -360 -880 0 0 {name=p_inn lab=inn}
C {opin.sym} 1220 -820 0 0 {name=p_out lab=out}
C {ipin.sym} -300 -1180 0 0 {name=p_pc lab=pc}
C {ipin.sym} -140 -1290 0 0 {name=p_pt lab=pt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -1330 0 0 {name=MTB L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -1250 0 0 {name=MTA L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -140 -960 0 0 {name=l1 sig_type=std_logic lab=tail}
C {capa.sym} 60 -930 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 60 -900 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -880 0 0 {name=M1 L=8 W=180 nf=18 mult=1 ad=26.1 as=26.1 pd=185.22 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -880 0 1 {name=M2 L=8 W=180 nf=18 mult=1 ad=26.1 as=26.1 pd=185.22 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -400 -800 0 0 {name=l3 sig_type=std_logic lab=f1}
C {lab_wire.sym} 400 -800 0 0 {name=l4 sig_type=std_logic lab=f2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -1250 0 0 {name=MP1C L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -1170 0 0 {name=MP1B L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -1090 0 0 {name=MP1A L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -1010 0 0 {name=MPC1 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -880 0 0 {name=MC1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -740 0 0 {name=MS1A L=20 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -660 0 0 {name=MS1B L=20 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -580 0 0 {name=MS1C L=20 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1250 0 1 {name=MP2C L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1170 0 1 {name=MP2B L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1090 0 1 {name=MP2A L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1010 0 1 {name=MPC2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -880 0 1 {name=MC2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -740 0 1 {name=MS2A L=20 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -660 0 1 {name=MS2B L=20 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -580 0 1 {name=MS2C L=20 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -610 -950 0 0 {name=l5 sig_type=std_logic lab=pm}
C {lab_pin.sym} 640 -1210 0 1 {name=l6 sig_type=std_logic lab=pm}
C {lab_pin.sym} 640 -620 0 1 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 -1050 0 1 {name=l17 sig_type=std_logic lab=lc2}
C {lab_wire.sym} 700 -950 0 0 {name=l8 sig_type=std_logic lab=x1}
C {capa.sym} 760 -920 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 -890 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -720 0 0 {name=MXD L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -720 0 0 {name=l18 sig_type=std_logic lab=f2}
C {sky130_fd_pr/nfet_01v8.sym} 840 -620 0 0 {name=MXB L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -620 0 0 {name=l20 sig_type=std_logic lab=nb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -950 0 0 {name=MQ L=8 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -540 0 0 {name=MN2 L=16 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -540 0 0 {name=l10 sig_type=std_logic lab=nb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1010 2 0 {name=CC model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 -1060 0 1 {name=l19 sig_type=std_logic lab=lc2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -910 0 0 {name=RZ L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1140 -960 0 0 {name=l11 sig_type=std_logic lab=xz}
C {lab_pin.sym} 1100 -910 0 0 {name=l12 sig_type=std_logic lab=vss}
C {ipin.sym} 1420 -900 0 0 {name=p_pd lab=pd}
C {ipin.sym} 1480 -1210 0 0 {name=p_kick_n lab=kick_n}
C {ipin.sym} -760 -680 0 0 {name=p_nb lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1330 0 0 {name=MKD L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1250 0 0 {name=MKC L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1170 0 0 {name=MKB L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1090 0 0 {name=MKA L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1400 -1000 0 0 {name=l13 sig_type=std_logic lab=kd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -900 0 0 {name=MKN L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -900 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -900 0 0 {name=MKR L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -900 0 0 {name=l14 sig_type=std_logic lab=kick_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -900 0 0 {name=MKP L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -960 0 1 {name=l15 sig_type=std_logic lab=pm}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -900 0 0 {name=MKG L=16 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -960 0 1 {name=l16 sig_type=std_logic lab=out}
T {unaref_amp: folded-cascode error amplifier, cascode compensation} -1000 -1600 0 0 0.4 0.4 {}
T {P rising lowers x1, turns MQ on and lifts pg (out)} -1000 -1540 0 0 0.25 0.25 {}
T {fold 1, diode side} -760 -1480 0 0 0.3 0.3 {}
T {tail and input pair} -240 -1480 0 0 0.3 0.3 {}
T {fold 2, output} 480 -1480 0 0 0.3 0.3 {}
T {second stage, compensation} 780 -1480 0 0 0.3 0.3 {}
T {start-up kick} 1460 -1480 0 0 0.3 0.3 {}
T {MP1, MP2: 3 x 4/20 lvt in series.
Low gm/I, 240 um2 a side, for
the offset. More area on pm
slows the start-up.} -980 -1340 0 0 0.2 0.2 {}
T {MPC1, MPC2: 16/2 lvt, gate on pm.
Wide, so they sit in weak inversion
and leave the stack its Vdsat plus
about 50 mV. They cascode x1 for the
DC gain at the hot corners, where pg
leaks, and carry CC into x1.} -980 -1080 0 0 0.2 0.2 {}
T {MC1, MC2: 8/2 on nb. f1 and f2
sit one cascode Vgs below nb,
near 0.2 V, so the pair keeps
its Vsd when hot.} -980 -900 0 0 0.2 0.2 {}
T {MS1, MS2: 3 x 6/20 in series on
nb, 360 um2 a side. More area
on nb slows the start-up.} -980 -620 0 0 0.2 0.2 {}
T {not used in this cell} -280 -1170 0 0 0.2 0.2 {}
T {MT: 2 x 20/1 lvt in series, about
0.25 uA from pt, so the pair gm is
high against the fold devices. More
tail current overshoots at 125 C.
The stack holds the tail current
against supply ripple.} 140 -1350 0 0 0.2 0.2 {}
T {M1, M2: 180/8 lvt, 18 fingers,
own well. 0.29 mV sigma each.
L = 8 keeps Vsg up when hot.} -300 -760 0 0 0.2 0.2 {}
T {wire load} 80 -910 0 0 0.2 0.2 {}
T {estimated wire load} 660 -870 0 0 0.2 0.2 {}
T {MQ: 0.5/8 lvt, strong inversion.
A small gate on x1 keeps the pole
pair of the cascode compensation
high, and its Vsg (0.74 V at fs,
125 C) leaves the cascoded load
0.3 V of headroom.} 1060 -1240 0 0 0.2 0.2 {}
T {MN2: 2/16 on nb,
twice the bias leg} 1060 -580 0 0 0.2 0.2 {}
T {CC: 38 x 38 MIM, about 2.9 pF, from pg
to lc2, the source of MPC2 (cascode
compensation). The loop crosses near
60 kHz at tt and its pole pair scales
with the root of the pg load, not with
the load, so 16/80 legs keep 70 deg.
RZ: 50 um, about 50 kOhm, puts a zero
near 1 MHz that adds phase at the pole
pair. No Miller path into x1, so no
right-half-plane zero.} 1180 -1150 0 0 0.2 0.2 {}
T {MXD, MXB: 0.5/20 each. MXD is off
while f2 sits near 0.2 V. While nb ramps
up, the lvt tail can run ahead of the
sinks; f2 then rises and MXD pulls x1
down, so MQ holds pg against MN2. MXB
on nb keeps it off in the zero-current
state, where the tail leaks at ff,
125 C and f2 floats up.} 660 -780 0 0 0.2 0.2 {}
the pg pole at every corner.} 660 -790 0 0 0.2 0.2 {}
T {MK: four 0.42/20 give about 0.15 uA into kd
while kick_n is low. MKP (1/16) draws it from
pm, so the mirror lifts x1, and MKG (3/16)
pulls pg down three times as hard. MKR
empties kd at release, MPD holds it in
