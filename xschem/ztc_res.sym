v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=TOP dir=inout}
L 4 -120 -10 -100 -10 {}
T {TOP} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=BOT dir=inout}
L 4 -120 10 -100 10 {}
T {BOT} -95 4 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VSS dir=inout}
L 4 120 -10 100 -10 {}
T {VSS} 95 -16 0 1 0.2 0.2 {}
L 4 -100 -30 100 -30 {}
L 4 -100 30 100 30 {}
L 4 -100 -30 -100 30 {}
L 4 100 -30 100 30 {}
T {@symname} -40 35 0 0 0.25 0.25 {}
T {@name} -40 -55 0 0 0.25 0.25 {}
