v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDD dir=inout}
L 4 -120 -40 -100 -40 {}
T {VDD} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout}
L 4 -120 -20 -100 -20 {}
T {VSS} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IOUT dir=in}
L 4 -120 0 -100 0 {}
T {IOUT} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ICAS dir=in}
L 4 -120 20 -100 20 {}
T {ICAS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=SU dir=in}
L 4 -120 40 -100 40 {}
T {SU} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=NB dir=out}
L 4 120 -40 100 -40 {}
T {NB} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=NC dir=out}
L 4 120 -20 100 -20 {}
T {NC} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=PD dir=in}
L 4 120 0 100 0 {}
T {PD} 95 -6 0 1 0.2 0.2 {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -40 -85 0 0 0.25 0.25 {}
