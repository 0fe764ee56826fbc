v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -1400 2600 -1400 {lab=vdd}
N -1000 -360 2600 -360 {lab=vss}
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
N -580 -1400 -580 -1390 {lab=vdd}
N -580 -1330 -580 -1320 {lab=rl1_1}
N -580 -1260 -580 -1250 {lab=rl1_2}
N -580 -1190 -580 -1180 {lab=rl1}
N -740 -1400 -740 -1390 {lab=vdd}
N -740 -1330 -740 -1320 {lab=#net2}
N -740 -1260 -740 -1250 {lab=#net3}
N -740 -1190 -740 -1180 {lab=rl1}
N -740 -1180 -580 -1180 {lab=rl1}
N -740 -1360 -720 -1360 {lab=vdd}
N -740 -1290 -720 -1290 {lab=vdd}
N -740 -1220 -720 -1220 {lab=vdd}
N -720 -1400 -720 -1220 {lab=vdd}
N -780 -1360 -800 -1360 {lab=kick_n}
N -780 -1290 -800 -1290 {lab=kick_n}
N -780 -1220 -800 -1220 {lab=kick_n}
N -800 -1360 -800 -1220 {lab=kick_n}
N -800 -1290 -840 -1290 {lab=kick_n}
N -580 -1120 -580 -1110 {lab=#net4}
N -580 -1050 -580 -1040 {lab=#net5}
N -620 -1150 -640 -1150 {lab=pm}
N -580 -1150 -560 -1150 {lab=vdd}
N -620 -1080 -640 -1080 {lab=pm}
N -580 -1080 -560 -1080 {lab=vdd}
N -620 -1010 -640 -1010 {lab=pm}
N -580 -1010 -560 -1010 {lab=vdd}
N -560 -1400 -560 -1010 {lab=vdd}
N -640 -1150 -640 -950 {lab=pm}
N -580 -980 -580 -910 {lab=pm}
N -640 -950 -580 -950 {lab=pm}
N -620 -880 -640 -880 {lab=nb}
N -580 -880 -560 -880 {lab=vss}
N -580 -850 -580 -800 {lab=f1}
N -580 -740 -580 -730 {lab=#net6}
N -580 -670 -580 -660 {lab=#net7}
N -580 -600 -580 -590 {lab=#net8}
N -580 -530 -580 -520 {lab=#net9}
N -580 -460 -580 -450 {lab=#net10}
N -580 -390 -580 -360 {lab=vss}
N -620 -770 -640 -770 {lab=nb}
N -580 -770 -560 -770 {lab=vss}
N -620 -700 -640 -700 {lab=nb}
N -580 -700 -560 -700 {lab=vss}
N -620 -630 -640 -630 {lab=nb}
N -580 -630 -560 -630 {lab=vss}
N -620 -560 -640 -560 {lab=nb}
N -580 -560 -560 -560 {lab=vss}
N -620 -490 -640 -490 {lab=nb}
N -580 -490 -560 -490 {lab=vss}
N -620 -420 -640 -420 {lab=nb}
N -580 -420 -560 -420 {lab=vss}
N -640 -880 -640 -420 {lab=nb}
N -560 -880 -560 -360 {lab=vss}
N -760 -600 -640 -600 {lab=nb}
N 580 -1400 580 -1390 {lab=vdd}
N 580 -1330 580 -1320 {lab=rl2_1}
N 580 -1260 580 -1250 {lab=rl2_2}
N 580 -1190 580 -1180 {lab=rl2}
N 740 -1400 740 -1390 {lab=vdd}
N 740 -1330 740 -1320 {lab=#net11}
N 740 -1260 740 -1250 {lab=#net12}
N 740 -1190 740 -1180 {lab=rl2}
N 740 -1180 580 -1180 {lab=rl2}
N 740 -1360 720 -1360 {lab=vdd}
N 740 -1290 720 -1290 {lab=vdd}
N 740 -1220 720 -1220 {lab=vdd}
N 720 -1400 720 -1220 {lab=vdd}
N 780 -1360 800 -1360 {lab=kick_n}
N 780 -1290 800 -1290 {lab=kick_n}
N 780 -1220 800 -1220 {lab=kick_n}
N 800 -1360 800 -1220 {lab=kick_n}
N 800 -1290 840 -1290 {lab=kick_n}
N 580 -1120 580 -1110 {lab=#net13}
N 580 -1050 580 -1040 {lab=lc2}
N 620 -1150 640 -1150 {lab=pm}
N 580 -1150 560 -1150 {lab=vdd}
N 620 -1080 640 -1080 {lab=pm}
N 580 -1080 560 -1080 {lab=vdd}
N 620 -1010 640 -1010 {lab=pm}
N 580 -1010 560 -1010 {lab=vdd}
N 560 -1400 560 -1010 {lab=vdd}
N 640 -1150 640 -1010 {lab=pm}
N 580 -980 580 -910 {lab=x1}
N 620 -880 640 -880 {lab=nb}
N 580 -880 560 -880 {lab=vss}
N 580 -850 580 -800 {lab=f2}
N 580 -740 580 -730 {lab=#net14}
N 580 -670 580 -660 {lab=#net15}
N 580 -600 580 -590 {lab=#net16}
N 580 -530 580 -520 {lab=#net17}
N 580 -460 580 -450 {lab=#net18}
N 580 -390 580 -360 {lab=vss}
N 620 -770 640 -770 {lab=nb}
N 580 -770 560 -770 {lab=vss}
N 620 -700 640 -700 {lab=nb}
N 580 -700 560 -700 {lab=vss}
N 620 -630 640 -630 {lab=nb}
N 580 -630 560 -630 {lab=vss}
N 620 -560 640 -560 {lab=nb}
N 580 -560 560 -560 {lab=vss}
N 620 -490 640 -490 {lab=nb}
N 580 -490 560 -490 {lab=vss}
N 620 -420 640 -420 {lab=nb}
N 580 -420 560 -420 {lab=vss}
N 640 -880 640 -420 {lab=nb}
N 560 -880 560 -360 {lab=vss}
N 580 -950 980 -950 {lab=x1}
N 1020 -980 1020 -1400 {lab=vdd}
N 1020 -950 1040 -950 {lab=vdd}
N 1040 -950 1040 -1400 {lab=vdd}
N 1020 -920 1020 -570 {lab=out}
N 1020 -510 1020 -360 {lab=vss}
N 1020 -540 1040 -540 {lab=vss}
N 1040 -540 1040 -360 {lab=vss}
N 980 -540 940 -540 {lab=nb}
N 860 -750 860 -950 {lab=x1}
N 860 -690 860 -650 {lab=xd}
N 860 -590 860 -360 {lab=vss}
N 860 -620 880 -620 {lab=vss}
N 820 -620 800 -620 {lab=nb}
N 860 -720 880 -720 {lab=vss}
N 880 -720 880 -360 {lab=vss}
N 820 -720 800 -720 {lab=f2}
N 1140 -1040 1140 -1060 {lab=lc2}
N 1140 -1060 1180 -1060 {lab=lc2}
N 1140 -980 1140 -940 {lab=xz}
N 1140 -880 1140 -820 {lab=out}
N 1120 -910 1100 -910 {lab=vss}
N 1020 -820 1220 -820 {lab=out}
N 1620 -1300 1620 -1280 {lab=#net19}
N 1620 -1220 1620 -1200 {lab=#net20}
N 1620 -1140 1620 -1120 {lab=#net21}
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
N 1320 -870 1320 -360 {lab=vss}
N 1320 -900 1340 -900 {lab=vss}
N 1340 -900 1340 -360 {lab=vss}
N 1320 -930 1320 -1000 {lab=kd}
N 1280 -900 1260 -900 {lab=kd}
N 1260 -900 1260 -1000 {lab=kd}
N 1520 -870 1520 -360 {lab=vss}
N 1520 -900 1540 -900 {lab=vss}
N 1540 -900 1540 -360 {lab=vss}
N 1520 -930 1520 -1000 {lab=kd}
N 1420 -900 1480 -900 {lab=pd}
N 1720 -870 1720 -360 {lab=vss}
N 1720 -900 1740 -900 {lab=vss}
N 1740 -900 1740 -360 {lab=vss}
N 1720 -930 1720 -1000 {lab=kd}
N 1680 -900 1660 -900 {lab=kick_n}
N 1920 -870 1920 -360 {lab=vss}
N 1920 -900 1940 -900 {lab=vss}
N 1940 -900 1940 -360 {lab=vss}
N 1880 -900 1860 -900 {lab=kd}
N 1860 -900 1860 -1000 {lab=kd}
N 1920 -930 1920 -960 {lab=pm}
N 1920 -960 1980 -960 {lab=pm}
N 2120 -870 2120 -360 {lab=vss}
N 2120 -900 2140 -900 {lab=vss}
N 2140 -900 2140 -360 {lab=vss}
N 2080 -900 2060 -900 {lab=kd}
N 2060 -900 2060 -1000 {lab=kd}
N 2120 -930 2120 -960 {lab=out}
N 2120 -960 2180 -960 {lab=out}
N 2360 -1280 2360 -1400 {lab=vdd}
N 2360 -1250 2380 -1250 {lab=vdd}
N 2380 -1250 2380 -1400 {lab=vdd}
N 2320 -1250 2280 -1250 {lab=x1}
N 2360 -1220 2360 -1170 {lab=xs}
N 2320 -1140 2280 -1140 {lab=nb}
N 2360 -1110 2360 -360 {lab=vss}
N 2360 -1140 2380 -1140 {lab=vss}
N 2380 -1140 2380 -360 {lab=vss}
N 2360 -1195 2460 -1195 {lab=xs}
N 2500 -1225 2500 -1260 {lab=x1}
N 2500 -1165 2500 -360 {lab=vss}
N 2500 -1195 2520 -1195 {lab=vdd}
N 2420 -1330 2420 -1400 {lab=vdd}
N 2420 -1270 2420 -1195 {lab=xs}
C {iopin.sym} -1000 -1400 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -360 0 1 {name=p_vss lab=vss}
C {ipin.sym} 360 -880 0 1 {name=p_inp lab=inp}
C {ipin.sym} -360 -880 0 0 {name=p_inn lab=inn}
C {opin.sym} 1220 -820 0 0 {name=p_out lab=out}
C {ipin.sym} -300 -1180 0 0 {name=p_pc lab=pc}
C {ipin.sym} -140 -1290 0 0 {name=p_pt lab=pt}
C {ipin.sym} 1420 -900 0 0 {name=p_pd lab=pd}
C {ipin.sym} 1480 -1210 0 0 {name=p_kick_n lab=kick_n}
C {ipin.sym} -760 -600 0 0 {name=p_nb lab=nb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -1330 0 0 {name=MTB L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -1250 0 0 {name=MTA L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -140 -960 0 0 {name=l1 sig_type=std_logic lab=tail}
C {capa.sym} 60 -930 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 60 -900 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -880 0 0 {name=M1 L=3 W=650 nf=65 mult=1 ad=95.7 as=95.7 pd=679.14 ps=679.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -880 0 1 {name=M2 L=3 W=650 nf=65 mult=1 ad=95.7 as=95.7 pd=679.14 ps=679.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -400 -800 0 0 {name=l3 sig_type=std_logic lab=f1}
C {lab_wire.sym} 400 -800 0 0 {name=l4 sig_type=std_logic lab=f2}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} -580 -1360 0 0 {name=RL1A L=420 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} -580 -1290 0 0 {name=RL1B L=420 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} -580 -1220 0 0 {name=RL1C L=420 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -600 -1360 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -1290 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -1220 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -580 -1325 0 0 {name=l24 sig_type=std_logic lab=rl1_1}
C {lab_wire.sym} -580 -1255 0 0 {name=l25 sig_type=std_logic lab=rl1_2}
C {lab_wire.sym} -660 -1180 0 0 {name=l26 sig_type=std_logic lab=rl1}
C {sky130_fd_pr/pfet_01v8.sym} -760 -1360 0 0 {name=MKL1C L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -760 -1290 0 0 {name=MKL1B L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -760 -1220 0 0 {name=MKL1A L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -840 -1290 0 0 {name=l27 sig_type=std_logic lab=kick_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -1150 0 0 {name=MP1B L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -1080 0 0 {name=MP1A L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -1010 0 0 {name=MPC1 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -610 -950 0 0 {name=l5 sig_type=std_logic lab=pm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -880 0 0 {name=MC1 L=8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -770 0 0 {name=MS1A L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -700 0 0 {name=MS1B L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -630 0 0 {name=MS1C L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -560 0 0 {name=MS1D L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -490 0 0 {name=MS1E L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -420 0 0 {name=MS1F L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 580 -1360 0 1 {name=RL2A L=420 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 580 -1290 0 1 {name=RL2B L=420 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 580 -1220 0 1 {name=RL2C L=420 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -1290 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -1220 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 580 -1325 0 0 {name=l31 sig_type=std_logic lab=rl2_1}
C {lab_wire.sym} 580 -1255 0 0 {name=l32 sig_type=std_logic lab=rl2_2}
C {lab_wire.sym} 680 -1180 0 0 {name=l33 sig_type=std_logic lab=rl2}
C {sky130_fd_pr/pfet_01v8.sym} 760 -1360 0 1 {name=MKL2C L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -1290 0 1 {name=MKL2B L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -1220 0 1 {name=MKL2A L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -1290 0 1 {name=l34 sig_type=std_logic lab=kick_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1150 0 1 {name=MP2B L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1080 0 1 {name=MP2A L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1010 0 1 {name=MPC2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -1150 0 1 {name=l6 sig_type=std_logic lab=pm}
C {lab_pin.sym} 580 -1045 0 1 {name=l17 sig_type=std_logic lab=lc2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -880 0 1 {name=MC2 L=8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -770 0 1 {name=MS2A L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 1 {name=MS2B L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -630 0 1 {name=MS2C L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 1 {name=MS2D L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -490 0 1 {name=MS2E L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -420 0 1 {name=MS2F L=20 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -420 0 1 {name=l7 sig_type=std_logic lab=nb}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 -1250 0 0 {name=MQS L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 -1250 0 0 {name=l35 sig_type=std_logic lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -1140 0 0 {name=MNS L=16 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -1140 0 0 {name=l36 sig_type=std_logic lab=nb}
C {lab_wire.sym} 2400 -1195 0 0 {name=l37 sig_type=std_logic lab=xs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -1300 0 0 {name=CXS model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -1195 0 0 {name=MCL L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 -1260 0 1 {name=l38 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2520 -1195 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {unaref_amp: folded-cascode error amplifier, cascode compensation} -1000 -1640 0 0 0.4 0.4 {}
T {P rising lowers x1, turns MQ on and lifts pg (out)} -1000 -1580 0 0 0.25 0.25 {}
T {fold 1, diode side} -820 -1500 0 0 0.3 0.3 {}
T {tail and input pair} -240 -1500 0 0 0.3 0.3 {}
T {fold 2, output} 480 -1500 0 0 0.3 0.3 {}
T {second stage, compensation} 940 -1500 0 0 0.3 0.3 {}
T {start-up kick} 1460 -1500 0 0 0.3 0.3 {}
T {x1 clamp} 2280 -1500 0 0 0.3 0.3 {}
T {RL1, RL2: three res_xhigh_po 2.85/420
in series, about 0.9 MOhm a side at tt.
The load current drops 0.13 to 0.19 V
on them, so the threshold mismatch of
MP1, MP2 reaches the fold divided by
1 + gm R.} -1340 -1460 0 0 0.2 0.2 {}
T {MKL1, MKL2: three 0.5/20 in series,
on only while kick_n is low. They short
the strings during the kick, so that pm
follows the push and the kick is not
held back by 0.9 MOhm.} -1340 -1300 0 0 0.2 0.2 {}
T {MP1, MP2: two 12/20 lvt in series,
480 um2 a side, twice the old area. Wide
for weak inversion, so that the stack
leaves the string its drop.} -1340 -1140 0 0 0.2 0.2 {}
T {MPC1, MPC2: 16/2 lvt, gate on pm.
Wide, so they sit in weak inversion
and leave the stack its Vdsat plus
about 50 mV. They cascode x1 for the
DC gain at the hot corners, where pg
leaks, and carry CC into x1.} -1340 -1020 0 0 0.2 0.2 {}
T {MC1, MC2: 3/8 nfet lvt on nb. The
low threshold puts f1 and f2 higher
under nb than a standard device, for
the six-high sink stack.} -1340 -860 0 0 0.2 0.2 {}
T {MS1, MS2: six 12/20 in series on nb,
12/120, the W/L of the old 6/60 stack,
so the fold current is unchanged.
1440 um2 a side halves their offset.
More area on nb slows the start-up.} -1340 -620 0 0 0.2 0.2 {}
T {not used in this cell} -280 -1170 0 0 0.2 0.2 {}
T {MT: 2 x 20/1 lvt in series, about
0.25 uA from pt, so the pair gm is
high against the fold devices. More
tail current overshoots at 125 C.
The stack holds the tail current
against supply ripple.} 140 -1350 0 0 0.2 0.2 {}
T {M1, M2: 650/3 lvt, 65 fingers,
own well. 1950 um2, 0.25 mV sigma
each, and a W/L of 217 puts the pair
deep in weak inversion, so its gm
divides the fold and load terms.} -300 -760 0 0 0.2 0.2 {}
T {wire load} 80 -910 0 0 0.2 0.2 {}
T {estimated wire load} 660 -870 0 0 0.2 0.2 {}
T {MQ: 0.5/8 lvt, strong inversion.
A small gate on x1 keeps the pole
pair of the cascode compensation
high, and its Vsg (0.74 V at fs,
125 C) leaves the cascoded load
0.3 V of headroom.} 1060 -1300 0 0 0.2 0.2 {}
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
T {MK: four 0.42/20 give about 0.15 uA into kd
while kick_n is low. MKP (1/16) draws it from
pm, so the mirror lifts x1, and MKG (3/16)
pulls pg down three times as hard. MKR
empties kd at release, MPD holds it in
power-down.} 1760 -1340 0 0 0.2 0.2 {}
T {MQS, MNS, MCL: a replica of the second
stage. MQS (0.42/8 lvt) is 0.84 of MQ and
MNS (0.84/16) 0.42 of MN2, so xs falls
once MQ carries less than half of MN2.
MCL (1/8 lvt) then pulls x1 down. In a
start x1 waits near the MQ threshold
instead of near vdd, and the crossing of
P over A turns MQ on without a slew.
In operation MQ carries all of MN2 and
xs sits high.
CXS: 7 x 7 MIM, about 0.1 pF to vdd.
While MCL clamps, x1 follows xs, and
without CXS the loop through MQS crossed
above the x1 pole and rang. To vdd, so
that xs rises with the supply and MCL
stays off during the ramp.
MCL is 1/8, not 1/1 or 1/2: at 1 mV
supply and 125 C the stronger device
made x1 ring at each trapezoidal step,
and a start took minutes to over an
hour in ngspice (design note 89).} 2280 -1100 0 0 0.2 0.2 {}
