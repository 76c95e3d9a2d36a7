v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=TOP dir=inout}
L 4 -120 -70 -100 -70 {}
T {TOP} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=BOT dir=inout}
L 4 -120 -50 -100 -50 {}
T {BOT} -95 -56 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=VSS dir=inout}
L 4 120 -70 100 -70 {}
T {VSS} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=T0 dir=inout}
L 4 120 -50 100 -50 {}
T {T0} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=T1 dir=inout}
L 4 120 -30 100 -30 {}
T {T1} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=T2 dir=inout}
L 4 120 -10 100 -10 {}
T {T2} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=T3 dir=inout}
L 4 120 10 100 10 {}
T {T3} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=T4 dir=inout}
L 4 120 30 100 30 {}
T {T4} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=T5 dir=inout}
L 4 120 50 100 50 {}
T {T5} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=T6 dir=inout}
L 4 120 70 100 70 {}
T {T6} 95 64 0 1 0.2 0.2 {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
T {@symname} -40 95 0 0 0.25 0.25 {}
T {@name} -40 -115 0 0 0.25 0.25 {}
