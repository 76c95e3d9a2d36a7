v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -100 30 -80 30 {}
L 4 60 60 60 80 {}
L 4 30 60 30 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=IBIAS dir=in}
B 5 57.5 77.5 62.5 82.5 {name=PD dir=in}
B 5 27.5 77.5 32.5 82.5 {name=SU dir=in}
T {@symname} -45 -50 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 42 0 0 0.2 0.2 {}
T {INP} -75 -38 0 0 0.2 0.2 {}
T {INN} -75 -8 0 0 0.2 0.2 {}
T {IBIAS} -75 22 0 0 0.2 0.2 {}
T {OUT} 75 -8 0 1 0.2 0.2 {}
T {PD} 55 42 0 1 0.2 0.2 {}
T {SU} 25 42 0 1 0.2 0.2 {}
