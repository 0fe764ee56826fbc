v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -520 20 -520 {lab=vdd}
N 20 -520 40 -520 {lab=vdd}
N 40 -520 720 -520 {lab=vdd}
N 720 -520 740 -520 {lab=vdd}
N 740 -520 1420 -520 {lab=vdd}
N 1420 -520 1440 -520 {lab=vdd}
N 1440 -520 2120 -520 {lab=vdd}
N 2120 -520 2140 -520 {lab=vdd}
N 2140 -520 2820 -520 {lab=vdd}
N 2820 -520 2840 -520 {lab=vdd}
N 2840 -520 3360 -520 {lab=vdd}
N 3360 -520 3520 -520 {lab=vdd}
N 3520 -520 3540 -520 {lab=vdd}
N 3540 -520 3660 -520 {lab=vdd}
N 3660 -520 3680 -520 {lab=vdd}
N -500 0 -140 0 {lab=vss}
N -140 0 20 0 {lab=vss}
N 20 0 40 0 {lab=vss}
N 40 0 160 0 {lab=vss}
N 160 0 180 0 {lab=vss}
N 180 0 560 0 {lab=vss}
N 560 0 720 0 {lab=vss}
N 720 0 740 0 {lab=vss}
N 740 0 860 0 {lab=vss}
N 860 0 880 0 {lab=vss}
N 880 0 1260 0 {lab=vss}
N 1260 0 1420 0 {lab=vss}
N 1420 0 1440 0 {lab=vss}
N 1440 0 1560 0 {lab=vss}
N 1560 0 1580 0 {lab=vss}
N 1580 0 1960 0 {lab=vss}
N 1960 0 2120 0 {lab=vss}
N 2120 0 2140 0 {lab=vss}
N 2140 0 2260 0 {lab=vss}
N 2260 0 2280 0 {lab=vss}
N 2280 0 2660 0 {lab=vss}
N 2660 0 2820 0 {lab=vss}
N 2820 0 2840 0 {lab=vss}
N 2840 0 2960 0 {lab=vss}
N 2960 0 2980 0 {lab=vss}
N 2980 0 3520 0 {lab=vss}
N 3520 0 3540 0 {lab=vss}
N -240 -250 -140 -250 {lab=pd}
N -140 -250 -40 -250 {lab=pd}
N -40 -340 -40 -250 {lab=pd}
N -40 -250 -40 -160 {lab=pd}
N -40 -340 -20 -340 {lab=pd}
N -40 -160 -20 -160 {lab=pd}
N -140 -250 -140 -150 {lab=pd}
N -140 -90 -140 0 {lab=vss}
N -140 -250 -140 -440 {lab=pd}
N -140 -440 160 -440 {lab=pd}
N 160 -440 160 -110 {lab=pd}
N 20 -310 20 -250 {lab=pd_n}
N 20 -250 20 -190 {lab=pd_n}
N 20 -250 100 -250 {lab=pd_n}
N 100 -250 100 -80 {lab=pd_n}
N 100 -80 120 -80 {lab=pd_n}
N 20 -370 20 -520 {lab=vdd}
N 20 -340 40 -340 {lab=vdd}
N 40 -340 40 -520 {lab=vdd}
N 20 -130 20 0 {lab=vss}
N 20 -160 40 -160 {lab=vss}
N 40 -160 40 0 {lab=vss}
N 160 -50 160 0 {lab=vss}
N 160 -80 180 -80 {lab=vss}
N 180 -80 180 0 {lab=vss}
N 460 -250 560 -250 {lab=trim0}
N 560 -250 660 -250 {lab=trim0}
N 660 -340 660 -250 {lab=trim0}
N 660 -250 660 -160 {lab=trim0}
N 660 -340 680 -340 {lab=trim0}
N 660 -160 680 -160 {lab=trim0}
N 560 -250 560 -150 {lab=trim0}
N 560 -90 560 0 {lab=vss}
N 560 -250 560 -440 {lab=trim0}
N 560 -440 860 -440 {lab=trim0}
N 860 -440 860 -110 {lab=trim0}
N 720 -310 720 -250 {lab=trim0_n}
N 720 -250 720 -190 {lab=trim0_n}
N 720 -250 800 -250 {lab=trim0_n}
N 800 -250 800 -80 {lab=trim0_n}
N 800 -80 820 -80 {lab=trim0_n}
N 720 -370 720 -520 {lab=vdd}
N 720 -340 740 -340 {lab=vdd}
N 740 -340 740 -520 {lab=vdd}
N 720 -130 720 0 {lab=vss}
N 720 -160 740 -160 {lab=vss}
N 740 -160 740 0 {lab=vss}
N 860 -50 860 0 {lab=vss}
N 860 -80 880 -80 {lab=vss}
N 880 -80 880 0 {lab=vss}
N 1160 -250 1260 -250 {lab=trim1}
N 1260 -250 1360 -250 {lab=trim1}
N 1360 -340 1360 -250 {lab=trim1}
N 1360 -250 1360 -160 {lab=trim1}
N 1360 -340 1380 -340 {lab=trim1}
N 1360 -160 1380 -160 {lab=trim1}
N 1260 -250 1260 -150 {lab=trim1}
N 1260 -90 1260 0 {lab=vss}
N 1260 -250 1260 -440 {lab=trim1}
N 1260 -440 1560 -440 {lab=trim1}
N 1560 -440 1560 -110 {lab=trim1}
N 1420 -310 1420 -250 {lab=trim1_n}
N 1420 -250 1420 -190 {lab=trim1_n}
N 1420 -250 1500 -250 {lab=trim1_n}
N 1500 -250 1500 -80 {lab=trim1_n}
N 1500 -80 1520 -80 {lab=trim1_n}
N 1420 -370 1420 -520 {lab=vdd}
N 1420 -340 1440 -340 {lab=vdd}
N 1440 -340 1440 -520 {lab=vdd}
N 1420 -130 1420 0 {lab=vss}
N 1420 -160 1440 -160 {lab=vss}
N 1440 -160 1440 0 {lab=vss}
N 1560 -50 1560 0 {lab=vss}
N 1560 -80 1580 -80 {lab=vss}
N 1580 -80 1580 0 {lab=vss}
N 1860 -250 1960 -250 {lab=trim2}
N 1960 -250 2060 -250 {lab=trim2}
N 2060 -340 2060 -250 {lab=trim2}
N 2060 -250 2060 -160 {lab=trim2}
N 2060 -340 2080 -340 {lab=trim2}
N 2060 -160 2080 -160 {lab=trim2}
N 1960 -250 1960 -150 {lab=trim2}
N 1960 -90 1960 0 {lab=vss}
N 1960 -250 1960 -440 {lab=trim2}
N 1960 -440 2260 -440 {lab=trim2}
N 2260 -440 2260 -110 {lab=trim2}
N 2120 -310 2120 -250 {lab=trim2_n}
N 2120 -250 2120 -190 {lab=trim2_n}
N 2120 -250 2200 -250 {lab=trim2_n}
N 2200 -250 2200 -80 {lab=trim2_n}
N 2200 -80 2220 -80 {lab=trim2_n}
N 2120 -370 2120 -520 {lab=vdd}
N 2120 -340 2140 -340 {lab=vdd}
N 2140 -340 2140 -520 {lab=vdd}
N 2120 -130 2120 0 {lab=vss}
N 2120 -160 2140 -160 {lab=vss}
N 2140 -160 2140 0 {lab=vss}
N 2260 -50 2260 0 {lab=vss}
N 2260 -80 2280 -80 {lab=vss}
N 2280 -80 2280 0 {lab=vss}
N 2560 -250 2660 -250 {lab=trim3}
N 2660 -250 2760 -250 {lab=trim3}
N 2760 -340 2760 -250 {lab=trim3}
N 2760 -250 2760 -160 {lab=trim3}
N 2760 -340 2780 -340 {lab=trim3}
N 2760 -160 2780 -160 {lab=trim3}
N 2660 -250 2660 -150 {lab=trim3}
N 2660 -90 2660 0 {lab=vss}
N 2660 -250 2660 -440 {lab=trim3}
N 2660 -440 2960 -440 {lab=trim3}
N 2960 -440 2960 -110 {lab=trim3}
N 2820 -310 2820 -250 {lab=trim3_n}
N 2820 -250 2820 -190 {lab=trim3_n}
N 2820 -250 2900 -250 {lab=trim3_n}
N 2900 -250 2900 -80 {lab=trim3_n}
N 2900 -80 2920 -80 {lab=trim3_n}
N 2820 -370 2820 -520 {lab=vdd}
N 2820 -340 2840 -340 {lab=vdd}
N 2840 -340 2840 -520 {lab=vdd}
N 2820 -130 2820 0 {lab=vss}
N 2820 -160 2840 -160 {lab=vss}
N 2840 -160 2840 0 {lab=vss}
N 2960 -50 2960 0 {lab=vss}
N 2960 -80 2980 -80 {lab=vss}
N 2980 -80 2980 0 {lab=vss}
N 3260 -250 3360 -250 {lab=trim4}
N 3360 -250 3460 -250 {lab=trim4}
N 3460 -340 3460 -250 {lab=trim4}
N 3460 -250 3460 -160 {lab=trim4}
N 3460 -340 3480 -340 {lab=trim4}
N 3460 -160 3480 -160 {lab=trim4}
N 3360 -410 3360 -520 {lab=vdd}
N 3360 -350 3360 -250 {lab=trim4}
N 3360 -250 3360 -60 {lab=trim4}
N 3360 -60 3660 -60 {lab=trim4}
N 3660 -60 3660 -390 {lab=trim4}
N 3520 -310 3520 -250 {lab=trim4_n}
N 3520 -250 3520 -190 {lab=trim4_n}
N 3520 -250 3600 -250 {lab=trim4_n}
N 3600 -250 3600 -420 {lab=trim4_n}
N 3600 -420 3620 -420 {lab=trim4_n}
N 3520 -370 3520 -520 {lab=vdd}
N 3520 -340 3540 -340 {lab=vdd}
N 3540 -340 3540 -520 {lab=vdd}
N 3520 -130 3520 0 {lab=vss}
N 3520 -160 3540 -160 {lab=vss}
N 3540 -160 3540 0 {lab=vss}
N 3660 -450 3660 -520 {lab=vdd}
N 3660 -420 3680 -420 {lab=vdd}
N 3680 -420 3680 -520 {lab=vdd}
C {iopin.sym} -500 -520 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -500 0 0 1 {name=p_vss lab=vss}
C {iopin.sym} -240 -250 0 1 {name=p_pd lab=pd}
C {iopin.sym} 460 -250 0 1 {name=p_trim0 lab=trim0}
C {iopin.sym} 1160 -250 0 1 {name=p_trim1 lab=trim1}
C {iopin.sym} 1860 -250 0 1 {name=p_trim2 lab=trim2}
C {iopin.sym} 2560 -250 0 1 {name=p_trim3 lab=trim3}
C {iopin.sym} 3260 -250 0 1 {name=p_trim4 lab=trim4}
T {unaref_pins: pin keepers, pd low and trim 10000 when open} -500 -800 0 0 0.4 0.4 {}
T {pd: held low} -240 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MINV_P_PD L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MINV_N_PD L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -80 0 0 {name=MKEEP_PD L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -120 0 0 {name=CHOLD_PD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -250 0 1 {name=l1 sig_type=std_logic lab=pd_n}
T {0.42/1 inverter: L of 1 um keeps
the crossing current near 10 uA
while a driver moves the pin} 50 -400 0 0 0.2 0.2 {}
T {0.5/20 keeper: a few hundred kOhm on
holds the pin against any leakage,
and a driver overcomes it with 7 uA.
0.42/20 fails the ss model check
(Pclm below zero at -40 C)} 200 -130 0 0 0.2 0.2 {}
T {10 x 10 um MIM, 0.2 pF: holds
the pin near vss while vdd rises
below the keeper threshold, against
the gates of the pd loads that
couple it to vdd} -460 -140 0 0 0.2 0.2 {}
T {trim0: held low} 460 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=MINV_P_T0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=MINV_N_T0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -80 0 0 {name=MKEEP_T0 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -120 0 0 {name=CHOLD_T0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -250 0 1 {name=l2 sig_type=std_logic lab=trim0_n}
T {as pd} 750 -400 0 0 0.2 0.2 {}
T {as pd} 900 -130 0 0 0.2 0.2 {}
T {as pd: only decoder
inputs load it} 380 -140 0 0 0.2 0.2 {}
T {trim1: held low} 1160 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -340 0 0 {name=MINV_P_T1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=MINV_N_T1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -80 0 0 {name=MKEEP_T1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -120 0 0 {name=CHOLD_T1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -250 0 1 {name=l3 sig_type=std_logic lab=trim1_n}
T {as pd} 1450 -400 0 0 0.2 0.2 {}
T {as pd} 1600 -130 0 0 0.2 0.2 {}
T {as trim0} 1100 -140 0 0 0.2 0.2 {}
T {trim2: held low} 1860 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -340 0 0 {name=MINV_P_T2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -160 0 0 {name=MINV_N_T2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -80 0 0 {name=MKEEP_T2 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -120 0 0 {name=CHOLD_T2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -250 0 1 {name=l4 sig_type=std_logic lab=trim2_n}
T {as pd} 2150 -400 0 0 0.2 0.2 {}
T {as pd} 2300 -130 0 0 0.2 0.2 {}
T {as trim0} 1800 -140 0 0 0.2 0.2 {}
T {trim3: held low} 2560 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -340 0 0 {name=MINV_P_T3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -160 0 0 {name=MINV_N_T3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -80 0 0 {name=MKEEP_T3 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 -120 0 0 {name=CHOLD_T3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -250 0 1 {name=l5 sig_type=std_logic lab=trim3_n}
T {as pd} 2850 -400 0 0 0.2 0.2 {}
T {as pd} 3000 -130 0 0 0.2 0.2 {}
T {as trim0} 2500 -140 0 0 0.2 0.2 {}
T {trim4: held high} 3260 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -340 0 0 {name=MINV_P_T4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -160 0 0 {name=MINV_N_T4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -420 0 0 {name=MKEEP_T4 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 -380 0 0 {name=CHOLD_T4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -250 0 1 {name=l6 sig_type=std_logic lab=trim4_n}
T {as pd} 3550 -130 0 0 0.2 0.2 {}
T {0.5/20 pfet keeper, 1 uA at most
against a driver; 0.42/20 fails the
ss model check (Pclm below zero)} 3700 -470 0 0 0.2 0.2 {}
T {10 x 10 um MIM to vdd: lifts
the open pin with vdd at power-up,
so that the keeper takes it high} 3000 -440 0 0 0.2 0.2 {}
