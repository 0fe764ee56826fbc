v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unaref_start: start-up with its own bias, kick, node A push and amplifier bias} -1700 -760 0 0 0.4 0.4 {}
T {A bias from a resistor to vdd runs a comparator and a current detector that work with the core at zero current.
Until the core carries 12 times the bias current, kick_n pushes the amplifier and pc is pulled low; it fires again below 8 times.
While node A lies above rr (0.97 I R2), a small current into node A carries the loop through the state with both PNPs off,
and nb is held at the level of 8 bias currents, so the amplifier works before the core does. After release that floor fades.
While vdd is below Vbe plus an nfet Vgs (about 1.5 V at -40 C), pg is held at vdd and the core stays off.} -1700 -720 0 0 0.2 0.2 {}
C {iopin.sym} -1700 -620 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1700 -600 0 0 {name=p_vss lab=vss}
C {iopin.sym} -1700 -580 0 0 {name=p_pg lab=pg}
C {iopin.sym} -1700 -560 0 0 {name=p_pc lab=pc}
C {iopin.sym} -1700 -540 0 0 {name=p_a lab=a}
C {ipin.sym} -1700 -520 0 0 {name=p_pd lab=pd}
C {opin.sym} -1700 -500 0 0 {name=p_kick_n lab=kick_n}
C {iopin.sym} -1700 -480 0 0 {name=p_nb lab=nb}
T {power-down and bias} -1700 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -300 0 0 {name=MI1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1580 -300 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -180 0 0 {name=MI2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 -150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1580 -180 0 1 {name=l4 sig_type=std_logic lab=vss}
N -1620 -300 -1640 -300 {lab=pd}
N -1640 -300 -1640 -180 {lab=pd}
N -1640 -180 -1620 -180 {lab=pd}
N -1640 -300 -1660 -300 {lab=pd}
C {lab_pin.sym} -1660 -300 0 0 {name=l5 sig_type=std_logic lab=pd}
N -1580 -270 -1580 -240 {lab=pdb}
N -1580 -240 -1580 -210 {lab=pdb}
N -1580 -240 -1520 -240 {lab=pdb}
C {lab_pin.sym} -1520 -240 0 1 {name=l6 sig_type=std_logic lab=pdb}
T {pd inverter} -1700 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1400 -300 0 0 {name=MBP L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1380 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
N -1420 -300 -1420 -250 {lab=pb}
N -1420 -250 -1380 -250 {lab=pb}
N -1380 -270 -1380 -250 {lab=pb}
N -1380 -250 -1380 -230 {lab=pb}
N -1380 -250 -1320 -250 {lab=pb}
C {lab_pin.sym} -1320 -250 0 1 {name=l9 sig_type=std_logic lab=pb}
T {1/20 lvt diode: pb, the gate of every bias mirror. Long and narrow,
so that the mirrors work near moderate inversion and match to a few percent} -1300 -310 0 0 0.2 0.2 {}
N -1320 -250 -1320 -230 {lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1320 -200 0 0 {name=CPB model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} -1320 -170 0 1 {name=l119 sig_type=std_logic lab=vss}
T {9 x 9 MIM, 0.16 pF: balances the pfet gates
that lift pb with vdd, so the bias current is
within 25 % of its final value when a 10 us
ramp ends (a quarter of it without, five times
it with 0.8 pF)} -1300 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1380 -200 0 0 {name=RB1 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1380 -120 0 0 {name=RB2 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1380 -40 0 0 {name=RB3 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1380 40 0 0 {name=RB4 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1380 120 0 0 {name=RB5 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1380 200 0 0 {name=RB6 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1380 280 0 0 {name=RB7 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1380 360 0 0 {name=RB8 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N -1380 -170 -1380 -150 {lab=rb_1}
N -1380 -90 -1380 -70 {lab=rb_2}
N -1380 -10 -1380 10 {lab=rb_3}
N -1380 70 -1380 90 {lab=rb_4}
N -1380 150 -1380 170 {lab=rb_5}
N -1380 230 -1380 250 {lab=rb_6}
N -1380 310 -1380 330 {lab=rb_7}
C {lab_pin.sym} -1400 -200 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1400 -120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1400 -40 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1400 40 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1400 120 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1400 200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1400 280 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1400 360 0 0 {name=l17 sig_type=std_logic lab=vss}
T {8 x 540 um at 0.35 um, 31.9 MOhm at tt:
23 nA at ss_cold, 37 nA at tt, 57 nA at ff_hot.
res_xhigh_po tracks R3, so the bias
follows the core current over the
resistor corners.} -1340 -110 0 0 0.2 0.2 {}
N -1380 390 -1380 420 {lab=rb}
C {sky130_fd_pr/nfet_01v8.sym} -1400 450 0 0 {name=MBS L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 450 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -1380 480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 450 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cuts the bias current in power-down} -1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -400 0 0 {name=MBU L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1320 -400 0 0 {name=l21 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -1280 -430 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 -400 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 -370 0 1 {name=l24 sig_type=std_logic lab=pb}
T {pb to vdd in power-down: every bias mirror off} -1240 -410 0 0 0.2 0.2 {}
T {replica leg} -1040 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -400 0 0 {name=MR1 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -320 0 0 {name=MR2 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -240 0 0 {name=MR3 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -160 0 0 {name=MR4 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -80 0 0 {name=MR5 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 0 0 0 {name=MR6 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 -400 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 -320 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 -240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 -160 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 -80 0 1 {name=l29a sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 0 0 1 {name=l29b sig_type=std_logic lab=vdd}
N -980 -370 -980 -350 {}
N -980 -290 -980 -270 {}
N -980 -210 -980 -190 {}
N -980 -130 -980 -110 {}
N -980 -50 -980 -30 {}
N -1020 -400 -1020 -320 {lab=pg}
N -1020 -320 -1020 -240 {lab=pg}
N -1020 -240 -1020 -160 {lab=pg}
N -1020 -160 -1020 -80 {lab=pg}
N -1020 -80 -1020 0 {lab=pg}
N -1020 -400 -1060 -400 {lab=pg}
C {lab_pin.sym} -1060 -400 0 0 {name=l34 sig_type=std_logic lab=pg}
T {six 2/20 in series, 2/120: an eighth of an 8/60
leg (0.14 uA), 240 um2 of gate on pg.
At 2 um the narrow-width shift moves rr by a few
percent at low current, inside the release margin} -1240 -480 0 0 0.2 0.2 {}
N -980 30 -980 210 {lab=rm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 240 0 0 {name=MRC L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1020 240 0 0 {name=l35 sig_type=std_logic lab=pc}
C {lab_pin.sym} -980 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {4/2 cascode at pc, as in the legs} -1200 260 0 0 0.2 0.2 {}
N -980 270 -980 285 {lab=rr}
N -980 285 -980 300 {lab=rr}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -980 330 0 0 {name=RR1 L=283.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -980 410 0 0 {name=RR2 L=283.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -980 490 0 0 {name=RR3 L=283.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -980 570 0 0 {name=RR4 L=283.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N -980 360 -980 380 {lab=rr_1}
N -980 440 -980 460 {lab=rr_2}
N -980 520 -980 540 {lab=rr_3}
C {lab_pin.sym} -980 600 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 410 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 490 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 570 0 0 {name=l41 sig_type=std_logic lab=vss}
T {4 x 283.8 um at 0.35 um: 8.37 MOhm = 0.97 x 8 x R2,
so rr = 0.97 I R2. Below the PNPs' turn-on node A is I R2
and lies above rr, once Q1 clamps A at Vbe1, rr passes it.} -940 460 0 0 0.2 0.2 {}
N -980 285 -900 285 {lab=rr}
N -900 285 -540 285 {lab=rr}
C {capa.sym} -900 315 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -900 345 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} -880 320 0 0 0.2 0.2 {}
T {comparator, node A against rr} -840 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -200 0 0 {name=MC0 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -620 -200 0 0 {name=l43 sig_type=std_logic lab=pbc}
C {lab_pin.sym} -580 -230 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -200 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {tail 1/20 on pbc, a copy of nbs: tail and
sinks rise together while nbs settles} -560 -250 0 0 0.2 0.2 {}
N -580 -170 -580 -150 {lab=ct}
N -680 -150 -660 -150 {lab=ct}
N -660 -150 -580 -150 {lab=ct}
N -580 -150 -480 -150 {lab=ct}
N -480 -150 -460 -150 {lab=ct}
N -680 -150 -680 -130 {lab=ct}
N -480 -150 -480 -130 {lab=ct}
N -680 -100 -660 -100 {lab=ct}
N -660 -100 -660 -150 {lab=ct}
N -480 -100 -460 -100 {lab=ct}
N -460 -100 -460 -150 {lab=ct}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -100 0 0 {name=MC1 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -720 -100 0 0 {name=l46 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -100 0 0 {name=MC2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -540 285 -540 -100 {lab=rr}
N -540 -100 -520 -100 {lab=rr}
C {lab_pin.sym} -480 -70 0 1 {name=l47 sig_type=std_logic lab=vss}
T {16/2 lvt pair in its own well: 2.7 mV of offset
sigma (was 7.7 mV at 4/1), works from
A = rr = 0 V up to Vbe1 at 1.62 V, -40 C} -440 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -220 0 0 {name=MCN L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 -220 0 0 {name=l48 sig_type=std_logic lab=pb}
C {lab_pin.sym} -780 -250 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -220 0 1 {name=l50 sig_type=std_logic lab=vdd}
N -780 -190 -780 -170 {lab=nbs}
N -780 -170 -780 -150 {lab=nbs}
N -820 -120 -820 -170 {lab=nbs}
N -820 -170 -780 -170 {lab=nbs}
N -780 -170 -740 -170 {lab=nbs}
C {lab_pin.sym} -740 -170 0 1 {name=l51 sig_type=std_logic lab=nbs}
N -880 -150 -880 -170 {lab=nbs}
N -880 -170 -820 -170 {lab=nbs}
C {sky130_fd_pr/nfet_01v8.sym} -900 -120 0 0 {name=MCP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -120 0 0 {name=l158 sig_type=std_logic lab=pd}
C {lab_pin.sym} -880 -90 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -120 0 1 {name=l160 sig_type=std_logic lab=vss}
T {0.42/1: nbs to vss in power-down, so that
nbs, pbc and the kick wait for pb after pd} -1000 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -120 0 0 {name=MC3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -90 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -120 0 1 {name=l53 sig_type=std_logic lab=vss}
T {nbs: the bias current in a 4/1 diode, small so
that nbs follows pb within a microsecond} -1000 -290 0 0 0.2 0.2 {}
T {tail bias from nbs} -760 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 420 0 0 {name=MCD L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 390 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 420 0 1 {name=l121 sig_type=std_logic lab=vdd}
N -720 420 -720 470 {lab=pbc}
N -720 470 -680 470 {lab=pbc}
N -680 450 -680 470 {lab=pbc}
N -680 470 -680 490 {lab=pbc}
N -680 470 -620 470 {lab=pbc}
C {lab_pin.sym} -620 470 0 1 {name=l122 sig_type=std_logic lab=pbc}
C {sky130_fd_pr/nfet_01v8.sym} -700 520 0 0 {name=MCT L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 520 0 0 {name=l123 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -680 550 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 520 0 1 {name=l125 sig_type=std_logic lab=vss}
T {MCT 8/2 copies nbs as MC4 does, MCD 1/20
mirrors it to MC0: the sink to tail ratio is
set by two matched pairs (MC4/MCT, MC0/MCD),
about 5 % sigma together, and by no device on pb.
At 16/4 and 10/4 (3.2 %) the 104 um2 of gates on nbs
held the kick 11 to 18 us after pd} -600 400 0 0 0.2 0.2 {}
N -680 -70 -680 -50 {lab=cx}
N -680 -50 -680 -30 {lab=cx}
N -800 -50 -680 -50 {lab=cx}
N -800 -50 -800 -30 {lab=cx}
N -680 -50 -580 -50 {lab=cx}
N -580 -50 -580 -30 {lab=cx}
N -580 -50 -380 -50 {lab=cx}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=MC4 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 0 0 0 {name=l54 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -680 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {5/2 sinks 0.625 of the tail from cx,
so with A = rr, or the pair starved,
cx is low and the start-up fires} -700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -820 0 0 0 {name=MC5 L=2 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -840 0 0 0 {name=l57 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -800 0 0 1 {name=l58 sig_type=std_logic lab=vss}
N -800 30 -800 60 {lab=ch}
C {sky130_fd_pr/nfet_01v8.sym} -820 90 0 0 {name=MC5S L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -840 90 0 0 {name=l59 sig_type=std_logic lab=s}
C {lab_pin.sym} -800 120 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -800 90 0 1 {name=l61 sig_type=std_logic lab=vss}
T {hysteresis: 0.6/2 adds 0.075 of the tail while s is high.
Release then needs 0.7 of the tail in MC1, which leaves 30 %
for the mismatch of the mirrors (at 2/4 one sample in 30 never let go)} -900 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=MXC L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 0 0 0 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} -580 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cx low in power-down, so the first
decision after release is to fire} -600 70 0 0 0.2 0.2 {}
T {gain stage} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -120 0 0 {name=MGL L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -120 0 0 {name=l65 sig_type=std_logic lab=pb}
N -340 -170 -340 -150 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -200 0 0 {name=MGL2 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -200 0 0 {name=l113 sig_type=std_logic lab=pb}
C {lab_pin.sym} -340 -230 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -200 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -120 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -360 0 0 0 {name=MG L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 -50 -380 0 {lab=cx}
C {lab_pin.sym} -340 30 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 0 0 1 {name=l69 sig_type=std_logic lab=vss}
N -340 -90 -340 -60 {lab=cy}
N -340 -60 -340 -30 {lab=cy}
N -340 -60 -240 -60 {lab=cy}
N -240 -60 -240 -30 {lab=cy}
N -240 -60 -140 -60 {lab=cy}
T {cx rises only to the tail node, so an nfet with
a weak load (two 1/20, half the bias current)
gives cy from rail to rail} -420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 0 0 0 {name=MGX L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 0 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} -240 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {cy low in power-down} -260 110 0 0 0.2 0.2 {}
T {s, high while node A lies above rr} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -120 0 0 {name=MK1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -150 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -120 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 0 0 0 {name=MK2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 30 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 0 0 1 {name=l76 sig_type=std_logic lab=vss}
N -140 -120 -140 -60 {lab=cy}
N -140 -60 -140 0 {lab=cy}
N -100 -90 -100 -60 {lab=sn}
N -100 -60 -100 -30 {lab=sn}
N -100 -60 -20 -60 {lab=sn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l80 sig_type=std_logic lab=vss}
N -20 -120 -20 -60 {lab=sn}
N -20 -60 -20 0 {lab=sn}
N 20 -90 20 -60 {lab=s}
N 20 -60 20 -30 {lab=s}
N 20 -60 100 -60 {lab=s}
C {lab_pin.sym} 100 -60 0 1 {name=l81 sig_type=std_logic lab=s}
C {capa.sym} 100 -30 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 0 0 1 {name=l82 sig_type=std_logic lab=vss}
T {lvt pull-ups: 0.6 V or more of drive at ss, -40 C, 1.62 V} -160 60 0 0 0.2 0.2 {}
T {wire load} 120 -20 0 0 0.2 0.2 {}
T {push on node A} 200 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -120 0 0 {name=MJ L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l83 sig_type=std_logic lab=pb}
N 260 -170 260 -150 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 0 {name=MJ2 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l115 sig_type=std_logic lab=pb}
C {lab_pin.sym} 260 -200 0 1 {name=l116 sig_type=std_logic lab=vdd}
N 260 -250 260 -230 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -280 0 0 {name=MJ3 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l117 sig_type=std_logic lab=pb}
C {lab_pin.sym} 260 -310 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -280 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -120 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 260 -90 260 -30 {lab=jm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=MJS L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l86 sig_type=std_logic lab=s}
C {lab_pin.sym} 260 30 0 1 {name=l87 sig_type=std_logic lab=a}
C {lab_pin.sym} 260 0 0 1 {name=l88 sig_type=std_logic lab=vss}
T {three 1/20 in series: about a third of the bias current
(8 to 19 nA) into node A keeps 8 to 15 mV of A - P while both
PNPs are off, so the loop does not rest on the amplifier's
offset once the kick lets go. Three 1/10 (two thirds) took the
restart at ff, -40 C, 1.98 V to 633 mV, one 1/10 (twice the
bias current) to 645 mV at tt, -40 C} 180 60 0 0 0.2 0.2 {}
T {nfet switch like the copy switch in the A path: at low
supply, while that switch is off, node A cannot be pushed
above vdd less one threshold} 180 210 0 0 0.2 0.2 {}
T {kick while the core current is low} 380 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -280 0 0 {name=MZ0 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 0 0 {name=MZ1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l89 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 -310 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -280 0 1 {name=l90a sig_type=std_logic lab=vdd}
N 440 -250 440 -230 {}
N 400 -280 400 -200 {lab=pg}
C {lab_pin.sym} 440 -200 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -120 0 0 {name=MZ2 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -120 0 1 {name=l92 sig_type=std_logic lab=vdd}
N 400 -200 400 -120 {lab=pg}
N 440 -170 440 -150 {}
T {three 0.5/20: I/16 of an 8/60 leg, no cascode} 300 -350 0 0 0.2 0.2 {}
N 440 -90 440 -60 {lab=kx}
N 440 -60 440 -30 {lab=kx}
N 440 -60 520 -60 {lab=kx}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MZS L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l93 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 440 30 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l95 sig_type=std_logic lab=vss}
N 360 -30 360 -60 {lab=kx}
N 360 -60 440 -60 {lab=kx}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MZH L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l126 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 360 0 0 1 {name=l127 sig_type=std_logic lab=vss}
N 360 30 360 60 {lab=kh}
C {sky130_fd_pr/nfet_01v8.sym} 340 90 0 0 {name=MZW L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l128 sig_type=std_logic lab=kp}
C {lab_pin.sym} 360 120 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 90 0 1 {name=l130 sig_type=std_logic lab=vss}
T {2/1 sinks half the bias current (MC3 is 4/1),
1/1 a quarter more while the kick is on: the kick
lets go at 12 times the bias current (30 to 60 %
of the working current) and fires again below 8.
Without the hysteresis the kick let go and fired
five times at ss, -40 C} 380 160 0 0 0.2 0.2 {}
N 520 -200 520 -60 {lab=kx}
N 520 -60 520 0 {lab=kx}
N 520 -200 540 -200 {lab=kx}
N 520 0 540 0 {lab=kx}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -200 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 580 -260 580 -230 {lab=kc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -290 0 0 {name=MNC L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -290 0 0 {name=l96 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 580 -320 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -290 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {1/1 on pbc: the kick cannot start before the
comparator's tail has current (nbs up); after pd the
kick fired with its detector sink still off and let
go at once (642 mV restart peak at ff, 125 C)} 620 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -200 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -120 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -120 0 0 {name=l98 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 -120 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 580 -170 580 -150 {lab=kq}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 0 0 0 {name=l102 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 30 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l104 sig_type=std_logic lab=vss}
N 580 -90 580 -60 {lab=kp}
N 580 -60 580 -30 {lab=kp}
N 580 -60 700 -60 {lab=kp}
N 700 -60 700 -30 {lab=kp}
N 700 -60 800 -60 {lab=kp}
T {kp = nor(kx, pd), lvt pull-ups so that
kx has no dead band at ss, -40 C} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -120 0 0 {name=MN5 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -150 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -120 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MN6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l108 sig_type=std_logic lab=vss}
N 800 -120 800 -60 {lab=kp}
N 800 -60 800 0 {lab=kp}
N 800 0 800 140 {lab=kp}
N 840 -90 840 -60 {lab=kick_n}
N 840 -60 840 -30 {lab=kick_n}
N 840 -60 920 -60 {lab=kick_n}
C {lab_pin.sym} 920 -60 0 1 {name=l109 sig_type=std_logic lab=kick_n}
T {kick_n low gates the amplifier's push} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 140 0 0 {name=MU2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 110 0 1 {name=l110 sig_type=std_logic lab=pc}
C {lab_pin.sym} 840 170 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 140 0 1 {name=l112 sig_type=std_logic lab=vss}
T {pc low with the kick: after power-down
every cascode gate sits at vdd} 880 130 0 0 0.2 0.2 {}
C {lab_wire.sym} -980 370 0 0 {name=lrr1 sig_type=std_logic lab=rr_1}
C {lab_wire.sym} -980 450 0 0 {name=lrr2 sig_type=std_logic lab=rr_2}
C {lab_wire.sym} -980 530 0 0 {name=lrr3 sig_type=std_logic lab=rr_3}
C {lab_wire.sym} -1380 -160 0 0 {name=lrb1 sig_type=std_logic lab=rb_1}
C {lab_wire.sym} -1380 -80 0 0 {name=lrb2 sig_type=std_logic lab=rb_2}
C {lab_wire.sym} -1380 0 0 0 {name=lrb3 sig_type=std_logic lab=rb_3}
C {lab_wire.sym} -1380 80 0 0 {name=lrb4 sig_type=std_logic lab=rb_4}
C {lab_wire.sym} -1380 160 0 0 {name=lrb5 sig_type=std_logic lab=rb_5}
C {lab_wire.sym} -1380 240 0 0 {name=lrb6 sig_type=std_logic lab=rb_6}
C {lab_wire.sym} -1380 320 0 0 {name=lrb7 sig_type=std_logic lab=rb_7}
C {lab_wire.sym} -1380 405 0 0 {name=lrb sig_type=std_logic lab=rb}
C {lab_wire.sym} -940 285 0 0 {name=lrr sig_type=std_logic lab=rr}
C {lab_wire.sym} -60 -60 0 0 {name=lsn sig_type=std_logic lab=sn}
C {lab_wire.sym} 640 -60 0 0 {name=lkp sig_type=std_logic lab=kp}
T {supply detector} 1080 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MDB L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l201 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 -330 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {1/20: the bias current} 1160 -330 0 0 0.2 0.2 {}
N 1120 -270 1120 -100 {lab=ve}
N 1120 -100 1120 -30 {lab=ve}
C {lab_wire.sym} 1120 -200 0 0 {name=lve sig_type=std_logic lab=ve}
C {sky130_fd_pr/pnp_05v5.sym} 1100 0 0 0 {name=QD model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 30 0 1 {name=l205 sig_type=std_logic lab=vss}
T {small W0p68L0p68 at the bias current:
ve lies within 30 mV of node A
at its working point} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MU L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l206 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 -330 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {1/20: the bias current for MD to outrun} 1560 -330 0 0 0.2 0.2 {}
N 1520 -270 1520 -230 {lab=hs}
N 1520 -230 1520 -190 {lab=hs}
N 1520 -230 1880 -230 {lab=hs}
C {lab_wire.sym} 1700 -230 0 0 {name=lhs sig_type=std_logic lab=hs}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=MD L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -160 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -160 0 1 {name=l210 sig_type=std_logic lab=vss}
N 1520 -130 1520 -100 {lab=ve}
N 1520 -100 1120 -100 {lab=ve}
T {2/4 nfet, gate at vdd: outruns MU once vdd exceeds
ve + Vgs, 1.46 to 1.55 V at -40 C over the corners.
The input pair needs 1.40 to 1.50 V there, and nfet_01v8
moves 27 mV at the skewed corners where lvt pfets move 150} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -230 0 0 {name=MX L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -260 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -230 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {1/1 lvt: hs falls only to ve,
which leaves 0.7 V of drive} 1960 -300 0 0 0.2 0.2 {}
N 1920 -200 1920 -160 {lab=hok}
N 1920 -160 1920 -130 {lab=hok}
N 1920 -160 2280 -160 {lab=hok}
C {lab_wire.sym} 2100 -160 0 0 {name=lhok sig_type=std_logic lab=hok}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MY L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -100 0 0 {name=l213 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1920 -70 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -100 0 1 {name=l215 sig_type=std_logic lab=vss}
T {1/1 (MC3 is 4/1): a quarter of the bias current,
so hok is low at any supply
unless MX is on} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -160 0 0 {name=MH L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -190 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -160 0 1 {name=l217 sig_type=std_logic lab=vdd}
N 2320 -130 2320 -100 {lab=pg}
C {lab_pin.sym} 2320 -100 0 1 {name=l218 sig_type=std_logic lab=pg}
T {1/0.5 standard Vt: tens of uA with hok low,
far above MN2 and the kick on pg, and
little leakage onto pg at 125 C} 2360 -240 0 0 0.2 0.2 {}
T {amplifier bias floor while s is high} 2600 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -480 0 0 {name=MFR L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -480 0 0 {name=l131 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2660 -510 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 -480 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {2/20: two bias currents, for the larger
gate area on nb of the amplifier sinks} 2700 -520 0 0 0.2 0.2 {}
N 2660 -450 2660 -430 {lab=fr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -400 0 0 {name=MFRS L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -400 0 0 {name=l134 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2660 -400 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {1/1 switch, on while s is high} 2700 -420 0 0 0.2 0.2 {}
N 2660 -370 2660 -350 {lab=fh}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -320 0 0 {name=MFH L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -320 0 0 {name=l154 sig_type=std_logic lab=hs}
C {lab_pin.sym} 2660 -320 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {1/1 switch on hs, off while the supply hold is on:
a floor built up during a slow ramp let MN2 pull pg
down at once when the hold let go (830 mV at ff, -40 C)} 2700 -340 0 0 0.2 0.2 {}
N 2660 -290 2660 -270 {lab=vr}
N 2660 -270 2660 -250 {lab=vr}
N 2620 -220 2620 -270 {lab=vr}
N 2620 -270 2660 -270 {lab=vr}
N 2660 -270 3180 -270 {lab=vr}
C {lab_wire.sym} 2740 -270 0 0 {name=lvr sig_type=std_logic lab=vr}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -220 0 0 {name=MFA L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -220 0 1 {name=l136 sig_type=std_logic lab=vss}
N 2660 -190 2660 -170 {lab=vq}
N 2620 -180 2660 -180 {lab=vq}
N 2620 -180 2620 100 {lab=vq}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -140 0 0 {name=MFB1 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -140 0 1 {name=l137 sig_type=std_logic lab=vss}
N 2660 -110 2660 -90 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -60 0 0 {name=MFB2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -60 0 1 {name=l138 sig_type=std_logic lab=vss}
N 2660 -30 2660 -10 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 20 0 0 {name=MFB3 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 20 0 1 {name=l139 sig_type=std_logic lab=vss}
N 2660 50 2660 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 100 0 0 {name=MFB4 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 100 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 130 0 1 {name=l141 sig_type=std_logic lab=vss}
T {MFA 2/1 on four 1/16 in series: the replica of MB2 (1/16 in
unaref_bias) at eight bias currents, so vr sits one Vgs above
the nb of 1.6 (ss, -40 C) to 2 (125 C) times the working current} 2460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -160 0 0 {name=MFF L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 -160 2820 -270 {lab=vr}
C {lab_pin.sym} 2860 -190 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 -160 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 -130 0 1 {name=l144 sig_type=std_logic lab=nb}
T {2/1 follower like MFA: charges the amplifier's
nb (about 5 pF of sink gates) within a few us
and holds it at the floor; above it, MB1 alone} 2760 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -220 0 0 {name=MFD L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2980 -250 2980 -270 {lab=vr}
C {lab_pin.sym} 2940 -220 0 0 {name=l145 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 2980 -190 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -220 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -220 0 0 {name=MFP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3100 -250 3100 -270 {lab=vr}
C {lab_pin.sym} 3060 -220 0 0 {name=l148 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3100 -190 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 -220 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -220 0 0 {name=MFC L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3180 -220 3180 -270 {lab=vr}
C {lab_pin.sym} 3220 -250 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -190 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -220 0 1 {name=l153 sig_type=std_logic lab=vss}
T {MFD 1/16 on nbs (a 64th of the bias current) discharges vr
through the 5/5 gate of MFC once s is low: the floor fades over
10 to 20 us, where a step in the amplifier's currents near the
end cost 35 us at ss, -40 C. MFP clears vr in power-down} 2940 -130 0 0 0.2 0.2 {}
