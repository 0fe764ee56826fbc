v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@vref @@pd @@trim0 @@trim1 @@trim2 @@trim3 @@trim4 unaref"
template="name=xref"}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 100 0 120 0 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=vref dir=out}
B 5 -122.5 -72.5 -117.5 -67.5 {name=pd dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=trim0 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=trim1 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=trim2 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim3 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=trim4 dir=in}
T {@symname} -30 -50 0 0 0.3 0.3 {}
T {@name} 105 -130 0 0 0.2 0.2 {}
T {600 mV reference} -55 70 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {vref} 95 -14 0 1 0.2 0.2 {}
T {pd} -95 -84 0 0 0.2 0.2 {}
T {trim4} -95 -44 0 0 0.2 0.2 {}
T {trim3} -95 -24 0 0 0.2 0.2 {}
T {trim2} -95 -4 0 0 0.2 0.2 {}
T {trim1} -95 16 0 0 0.2 0.2 {}
T {trim0} -95 36 0 0 0.2 0.2 {}
