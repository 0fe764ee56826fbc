v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unaref_amp: two-stage Miller error amplifier, output pg follows vdd} -400 -560 0 0 0.4 0.4 {}
T {P rising lowers x1, cuts the second stage and lifts pg, so inp is P and inn is A} -400 -520 0 0 0.25 0.25 {}
C {iopin.sym} -400 -440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -360 0 0 {name=p_out lab=out}
C {ipin.sym} -400 -340 0 0 {name=p_pc lab=pc}
C {ipin.sym} -400 -320 0 0 {name=p_pt lab=pt}
C {ipin.sym} -400 -300 0 0 {name=p_pd lab=pd}
C {ipin.sym} -400 -280 0 0 {name=p_kick_n lab=kick_n}
T {tail} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MT L=1 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {14/1: 4x the pt diode, 0.4 uA, weak inversion so Vsd can fall to 0.1 V} 60 -410 0 0 0.2 0.2 {}
T {input pair in its own well} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=M1 L=4 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -220 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -190 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -220 0 1 {name=l8 sig_type=std_logic lab=tail}
T {60/4: 240 um2 for about 1 mV sigma, L = 4 keeps Vsd with hot Vbe} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -220 0 0 {name=M2 L=4 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -220 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -190 0 1 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 -220 0 1 {name=l12 sig_type=std_logic lab=tail}
T {load mirror} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=MN1A L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=lm1aa sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 -60 0 0 {name=lm1ab sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -30 0 1 {name=lm1ac sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -60 0 1 {name=lm1ad sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MN1B L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=lm1ba sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 40 0 0 {name=lm1bb sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 70 0 1 {name=lm1bc sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=lm1bd sig_type=std_logic lab=vss}
T {two 4/8 lvt in series per side: 64 um2 for the offset, and Vgs low enough
that the pair stays saturated at 125 C} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=MN2A L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=lm2aa sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 -60 0 0 {name=lm2ab sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 -30 0 1 {name=lm2ac sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 -60 0 1 {name=lm2ad sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 40 0 0 {name=MN2B L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=lm2ba sig_type=std_logic lab=n2}
C {lab_pin.sym} 280 40 0 0 {name=lm2bb sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 70 0 1 {name=lm2bc sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 40 0 1 {name=lm2bd sig_type=std_logic lab=vss}
T {second stage and its diode load} 700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MD L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 -370 0 1 {name=l23 sig_type=std_logic lab=md}
C {lab_pin.sym} 720 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1/20: a quarter of a core leg, so pg sits one mirror Vsg below vdd} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MDC L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l25 sig_type=std_logic lab=md}
C {lab_pin.sym} 680 -300 0 0 {name=l26 sig_type=std_logic lab=pc}
C {lab_pin.sym} 720 -270 0 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1/2: cascode like the core legs} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -60 0 0 {name=MN3A L=8 W=5.6 nf=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=lm3aa sig_type=std_logic lab=out}
C {lab_pin.sym} 680 -60 0 0 {name=lm3ab sig_type=std_logic lab=x1}
C {lab_pin.sym} 720 -30 0 1 {name=lm3ac sig_type=std_logic lab=n3}
C {lab_pin.sym} 720 -60 0 1 {name=lm3ad sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 40 0 0 {name=MN3B L=8 W=5.6 nf=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=lm3ba sig_type=std_logic lab=n3}
C {lab_pin.sym} 680 40 0 0 {name=lm3bb sig_type=std_logic lab=x1}
C {lab_pin.sym} 720 70 0 1 {name=lm3bc sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 40 0 1 {name=lm3bd sig_type=std_logic lab=vss}
T {two 5.6/8 in series: the load density at 0.28 uA, so no systematic offset} 760 -70 0 0 0.2 0.2 {}
T {compensation} 1200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -380 0 0 {name=CC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -410 0 1 {name=l33 sig_type=std_logic lab=xz}
C {lab_pin.sym} 1200 -350 0 1 {name=l34 sig_type=std_logic lab=x1}
T {2 pF Miller} 1240 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -220 0 0 {name=RZ W=0.35 L=536.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -250 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 -190 0 1 {name=l36 sig_type=std_logic lab=xz}
C {lab_pin.sym} 1180 -220 0 0 {name=l37 sig_type=std_logic lab=vss}
T {500 kOhm nulling resistor, zero near the second pole. res_high_po, because
the behavioural res_xhigh_po left node xz singular in gmin stepping.} 1240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -380 0 0 {name=CF model=cap_mim_m3_1 W=34 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -410 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -350 0 1 {name=l39 sig_type=std_logic lab=d1}
T {Near CC, into the diode side. The mirror cancels the supply current that CC
injects into x1, because out rides on vdd. Without it PSRR at 1 kHz is 34 dB.
34 x 32 is 6 % above CC: PSRR at ss_cold peaks there and falls to 29 dB at
32 x 32 or 35 x 32, so this cancellation has little margin.} 1540 -400 0 0 0.2 0.2 {}
T {power-down} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l40 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1180 -40 0 0 {name=l41 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -10 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l43 sig_type=std_logic lab=vss}
T {holds the second stage off so it never fights the pg pull-up} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -340 0 0 {name=MK1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 1 {name=lk1a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -340 0 0 {name=lk1b sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 1520 -310 0 1 {name=lk1c sig_type=std_logic lab=k1}
C {lab_pin.sym} 1520 -340 0 1 {name=lk1d sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -240 0 0 {name=MK2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=lk2a sig_type=std_logic lab=k1}
C {lab_pin.sym} 1480 -240 0 0 {name=lk2b sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 1520 -210 0 1 {name=lk2c sig_type=std_logic lab=k2}
C {lab_pin.sym} 1520 -240 0 1 {name=lk2d sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -140 0 0 {name=MK3 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=lk3a sig_type=std_logic lab=k2}
C {lab_pin.sym} 1480 -140 0 0 {name=lk3b sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 1520 -110 0 1 {name=lk3c sig_type=std_logic lab=k3}
C {lab_pin.sym} 1520 -140 0 1 {name=lk3d sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -40 0 0 {name=MK4 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=lk4a sig_type=std_logic lab=k3}
C {lab_pin.sym} 1480 -40 0 0 {name=lk4b sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 1520 -10 0 1 {name=lk4c sig_type=std_logic lab=x1}
C {lab_pin.sym} 1520 -40 0 1 {name=lk4d sig_type=std_logic lab=vdd}
T {Start-up charges x1 with about 0.15 uA from four 0.42/20 in series, less
than the first stage can sink, so the loop itself stops the rise once the
PNPs conduct. A pull on pg, or a stronger charge, overshoots, and the loop
then rings back into the state with both PNPs off.} 1560 -100 0 0 0.2 0.2 {}
T {estimated wire loads} 2100 -120 0 0 0.3 0.3 {}
C {capa.sym} 2100 -40 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 -70 0 1 {name=l44 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2100 -10 0 1 {name=l45 sig_type=std_logic lab=vss}
C {capa.sym} 2200 -40 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -70 0 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2200 -10 0 1 {name=l47 sig_type=std_logic lab=vss}
