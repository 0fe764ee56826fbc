v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unaref_amp: folded-cascode first stage, pfet second stage} -400 -560 0 0 0.4 0.4 {}
T {P rising lowers x1, turns MQ on and lifts pg} -400 -520 0 0 0.25 0.25 {}
C {iopin.sym} -400 -440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -360 0 0 {name=p_out lab=out}
C {ipin.sym} -400 -340 0 0 {name=p_pc lab=pc}
C {ipin.sym} -400 -320 0 0 {name=p_pt lab=pt}
C {ipin.sym} -400 -300 0 0 {name=p_pd lab=pd}
C {ipin.sym} -400 -280 0 0 {name=p_kick_n lab=kick_n}
C {ipin.sym} -400 -260 0 0 {name=p_nb lab=nb}
T {tail} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MT L=1 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {7/1: 1.4x the pt diode of the bias, 0.2 uA} 0 -300 0 0 0.2 0.2 {}
T {input pair, own well} 900 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=M1 L=8 W=120 nf=12 mult=1 ad=17.4 as=17.4 pd=123.48 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 -400 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 -370 0 1 {name=l7 sig_type=std_logic lab=f1}
C {lab_pin.sym} 920 -400 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=M2 L=8 W=120 nf=12 mult=1 ad=17.4 as=17.4 pd=123.48 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1080 -400 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 -370 0 1 {name=l11 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1120 -400 0 1 {name=l12 sig_type=std_logic lab=tail}
T {120/8: 960 um2 each for 0.35 mV sigma, L = 8 keeps Vsg up when hot} 900 -300 0 0 0.2 0.2 {}
T {fold sinks} 1800 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MS1A L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1780 -400 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 -370 0 1 {name=l15 sig_type=std_logic lab=ms11}
C {lab_pin.sym} 1820 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MS1B L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l17 sig_type=std_logic lab=ms11}
C {lab_pin.sym} 1980 -400 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 -370 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MS2A L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l21 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2180 -400 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2220 -370 0 1 {name=l23 sig_type=std_logic lab=ms21}
C {lab_pin.sym} 2220 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MS2B L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l25 sig_type=std_logic lab=ms21}
C {lab_pin.sym} 2380 -400 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2420 -370 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {2 x 4/20 in series: low gm/I and 160 um2, so the sinks add little offset} 1800 -300 0 0 0.2 0.2 {}
T {fold cascodes} 2700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -400 0 0 {name=MC1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 1 {name=l29 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2680 -400 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2720 -370 0 1 {name=l31 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2720 -400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -400 0 0 {name=MC2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 1 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2880 -400 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2920 -370 0 1 {name=l35 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2920 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {8/2 on nb: wide, so f1 and f2 sit near 0.2 V and the pair keeps its Vsd hot} 2700 -300 0 0 0.2 0.2 {}
T {pfet load mirror} 3600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -400 0 0 {name=MP1A L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 1 {name=l37 sig_type=std_logic lab=mp11}
C {lab_pin.sym} 3580 -400 0 0 {name=l38 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3620 -370 0 1 {name=l39 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3620 -400 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -400 0 0 {name=MP1B L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -400 0 0 {name=l42 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3820 -370 0 1 {name=l43 sig_type=std_logic lab=mp11}
C {lab_pin.sym} 3820 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -400 0 0 {name=MP2A L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 1 {name=l45 sig_type=std_logic lab=mp21}
C {lab_pin.sym} 3980 -400 0 0 {name=l46 sig_type=std_logic lab=pm}
C {lab_pin.sym} 4020 -370 0 1 {name=l47 sig_type=std_logic lab=x1}
C {lab_pin.sym} 4020 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -400 0 0 {name=MP2B L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -430 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -400 0 0 {name=l50 sig_type=std_logic lab=pm}
C {lab_pin.sym} 4220 -370 0 1 {name=l51 sig_type=std_logic lab=mp21}
C {lab_pin.sym} 4220 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {2 x 4/20 in series: x1 is referred to vdd, strong inversion for the offset} 3600 -300 0 0 0.2 0.2 {}
T {second stage} 4500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -400 0 0 {name=MQ L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -430 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 -400 0 0 {name=l54 sig_type=std_logic lab=x1}
C {lab_pin.sym} 4520 -370 0 1 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 4520 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -400 0 0 {name=MN2 L=16 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -430 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 4680 -400 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4720 -370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 -400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {8/8 lvt, so MQ tracks the lvt pg mirror and still conducts while the loop rises (x1 about 0.3 V above pg). A standard-Vt MQ is off on the way up and pg undershoots by 0.13 V before it turns on (1.1 V peak). 2/16 sink at twice the nb leg} 4500 -300 0 0 0.2 0.2 {}
T {start-up kick} 5400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -400 0 0 {name=MKA L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -430 0 1 {name=l61 sig_type=std_logic lab=mk1}
C {lab_pin.sym} 5380 -400 0 0 {name=l62 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 5420 -370 0 1 {name=l63 sig_type=std_logic lab=kd}
C {lab_pin.sym} 5420 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -400 0 0 {name=MKB L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -430 0 1 {name=l65 sig_type=std_logic lab=mk2}
C {lab_pin.sym} 5580 -400 0 0 {name=l66 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 5620 -370 0 1 {name=l67 sig_type=std_logic lab=mk1}
C {lab_pin.sym} 5620 -400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -400 0 0 {name=MKC L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -430 0 1 {name=l69 sig_type=std_logic lab=mk3}
C {lab_pin.sym} 5780 -400 0 0 {name=l70 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 5820 -370 0 1 {name=l71 sig_type=std_logic lab=mk2}
C {lab_pin.sym} 5820 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -400 0 0 {name=MKD L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -430 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 -400 0 0 {name=l74 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 6020 -370 0 1 {name=l75 sig_type=std_logic lab=mk3}
C {lab_pin.sym} 6020 -400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -240 0 0 {name=MKN L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -270 0 1 {name=l77 sig_type=std_logic lab=kd}
C {lab_pin.sym} 5380 -240 0 0 {name=l78 sig_type=std_logic lab=kd}
C {lab_pin.sym} 5420 -210 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 -240 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -240 0 0 {name=MKP L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -270 0 1 {name=l81 sig_type=std_logic lab=pm}
C {lab_pin.sym} 5580 -240 0 0 {name=l82 sig_type=std_logic lab=kd}
C {lab_pin.sym} 5620 -210 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 -240 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -240 0 0 {name=MKG L=16 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -270 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 5780 -240 0 0 {name=l86 sig_type=std_logic lab=kd}
C {lab_pin.sym} 5820 -210 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5820 -240 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -240 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -270 0 1 {name=l89 sig_type=std_logic lab=kd}
C {lab_pin.sym} 5980 -240 0 0 {name=l90 sig_type=std_logic lab=pd}
C {lab_pin.sym} 6020 -210 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 -240 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -80 0 0 {name=MKR L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -110 0 1 {name=l93 sig_type=std_logic lab=kd}
C {lab_pin.sym} 5380 -80 0 0 {name=l94 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 5420 -50 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 -80 0 1 {name=l96 sig_type=std_logic lab=vss}
T {0.15 uA from four 0.42/20, mirrored from pm (x1 up) and three times from pg, so the loop starts with no bias. MKR empties kd at release, or its decaying current drifts the offset for 100 us.} 5400 20 0 0 0.2 0.2 {}
T {compensation} 6300 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 -380 0 0 {name=CC model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 -410 0 1 {name=lc1 sig_type=std_logic lab=xz}
C {lab_pin.sym} 6300 -350 0 1 {name=lc2 sig_type=std_logic lab=x1}
C {sky130_fd_pr/res_high_po.sym} 6300 -220 0 0 {name=RZ W=0.35 L=536.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6300 -250 0 1 {name=lc3 sig_type=std_logic lab=out}
C {lab_pin.sym} 6300 -190 0 1 {name=lc4 sig_type=std_logic lab=xz}
C {lab_pin.sym} 6280 -220 0 0 {name=lc5 sig_type=std_logic lab=vss}
T {Cc 6 pF from pg to x1: above the pg pole of the 8 pF mirror gates, the second stage is a diode and pg follows vdd. RZ 500 kOhm res_high_po puts the zero in the left half plane.} 6360 -400 0 0 0.2 0.2 {}
C {capa.sym} 6300 -60 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 6300 -90 0 1 {name=lc6 sig_type=std_logic lab=x1}
C {lab_pin.sym} 6300 -30 0 1 {name=lc7 sig_type=std_logic lab=vss}
C {capa.sym} 6400 -60 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 6400 -90 0 1 {name=lc8 sig_type=std_logic lab=tail}
C {lab_pin.sym} 6400 -30 0 1 {name=lc9 sig_type=std_logic lab=vss}
