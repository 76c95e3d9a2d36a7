v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VDD dir=inout}
L 4 -120 -30 -100 -30 {}
T {VDD} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VSS dir=inout}
L 4 -120 -10 -100 -10 {}
T {VSS} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=PG dir=inout}
L 4 -120 10 -100 10 {}
T {PG} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=Z dir=inout}
L 4 -120 30 -100 30 {}
T {Z} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=R dir=inout}
L 4 120 -30 100 -30 {}
T {R} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=IOUT dir=inout}
L 4 120 -10 100 -10 {}
T {IOUT} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=IAMP dir=inout}
L 4 120 10 100 10 {}
T {IAMP} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ICAS dir=inout}
L 4 120 30 100 30 {}
T {ICAS} 95 24 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=SU dir=inout}
L 4 -120 50 -100 50 {}
T {SU} -95 44 0 0 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=PD dir=in}
L 4 120 50 100 50 {}
T {PD} 95 44 0 1 0.2 0.2 {}
L 4 -100 -50 100 -50 {}
L 4 -100 70 100 70 {}
L 4 -100 -50 -100 70 {}
L 4 100 -50 100 70 {}
T {@symname} -40 75 0 0 0.25 0.25 {}
T {@name} -40 -75 0 0 0.25 0.25 {}
