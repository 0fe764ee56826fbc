v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {unaref.sym} 0 0 0 0 {name=xref}
C {iopin.sym} 0 -120 3 0 {name=p1 lab=supply}
C {iopin.sym} 0 120 1 0 {name=p2 lab=ground}
C {opin.sym} 120 0 0 0 {name=p3 lab=out}
C {ipin.sym} -120 -70 0 0 {name=p4 lab=powerdown}
C {ipin.sym} -120 -30 0 0 {name=p5 lab=t4}
C {ipin.sym} -120 -10 0 0 {name=p6 lab=t3}
C {ipin.sym} -120 10 0 0 {name=p7 lab=t2}
C {ipin.sym} -120 30 0 0 {name=p8 lab=t1}
C {ipin.sym} -120 50 0 0 {name=p9 lab=t0}
