v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -430 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -400 0 0 {name=p3 lab=PG}
C {iopin.sym} -380 -370 0 0 {name=p4 lab=Z}
C {iopin.sym} -380 -340 0 0 {name=p5 lab=R}
C {iopin.sym} -380 -310 0 0 {name=p6 lab=IOUT}
C {iopin.sym} -380 -280 0 0 {name=p7 lab=IAMP}
C {iopin.sym} -380 -250 0 0 {name=p8 lab=ICAS}
C {iopin.sym} -380 -220 0 0 {name=p9 lab=SU}
C {ipin.sym} -360 -190 0 0 {name=p10 lab=PD}
T {PMOS MIRROR, UNITS W=8 L=2 NF=2 LVT} 0 -420 0 0 0.3 0.3 {}
T {W/L = 4 runs the units in moderate inversion (gm/ID 9 to 13 at tt): V_SDSAT is 0.21 V at ss, low R, 125 C, where V_Z reaches 1.20 V and 1.62 V leaves the legs 0.42 V. L=2 keeps the output conductance low, because the output leg's drain departs from V_Z by up to 0.13 V cold. LVT keeps PG at 0.8 V or more (ss_cold), where MN in ztc_opamp sinks the master's current.} 0 -390 0 0 0.2 0.2 {}
T {Z and R legs share a drain voltage; the output leg is brought close to it by RS1 to RS5} 0 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPDUM1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {end dummy} -10 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -300 0 0 {name=MPZ1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 140 -300 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 180 -270 0 1 {name=l7 lab=Z}
C {lab_pin.sym} 180 -300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -300 0 0 {name=MPR1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 300 -300 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 340 -270 0 1 {name=l11 lab=R}
C {lab_pin.sym} 340 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 0 0 {name=MPO1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 460 -300 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 500 -270 0 1 {name=l15 lab=IOUTD}
C {lab_pin.sym} 500 -300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -300 0 0 {name=MPZ2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 660 -270 0 1 {name=l19 lab=Z}
C {lab_pin.sym} 660 -300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MPR2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 820 -270 0 1 {name=l23 lab=R}
C {lab_pin.sym} 820 -300 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=MPO2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 940 -300 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 980 -270 0 1 {name=l27 lab=IOUTD}
C {lab_pin.sym} 980 -300 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -300 0 0 {name=MPC1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1100 -300 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 1140 -270 0 1 {name=l31 lab=ICAS}
C {lab_pin.sym} 1140 -300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -300 0 0 {name=MPC2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1420 -300 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 1460 -270 0 1 {name=l39 lab=ICAS}
C {lab_pin.sym} 1460 -300 0 1 {name=l40 lab=VDD}
T {two units, 5 uA, cascode bias leg} 1090 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MPO3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 1620 -270 0 1 {name=l43 lab=IOUTD}
C {lab_pin.sym} 1620 -300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -300 0 0 {name=MPR3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1740 -300 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 1780 -270 0 1 {name=l47 lab=R}
C {lab_pin.sym} 1780 -300 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -300 0 0 {name=MPZ3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1900 -300 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 1940 -270 0 1 {name=l51 lab=Z}
C {lab_pin.sym} 1940 -300 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -300 0 0 {name=MPO4 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2060 -300 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 2100 -270 0 1 {name=l55 lab=IOUTD}
C {lab_pin.sym} 2100 -300 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -300 0 0 {name=MPR4 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2220 -300 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 2260 -270 0 1 {name=l59 lab=R}
C {lab_pin.sym} 2260 -300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=MPZ4 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 2420 -270 0 1 {name=l63 lab=Z}
C {lab_pin.sym} 2420 -300 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -300 0 0 {name=MPDUM2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 -330 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2540 -300 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2580 -270 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2580 -300 0 1 {name=l68 lab=VDD}
T {end dummy} 2550 -250 0 0 0.2 0.2 {}
T {MIRROR MASTER} 2800 -420 0 0 0.3 0.3 {}
T {Four diode units on PG. MN in ztc_opamp sinks their current, so PG sits one unit's V_SG below VDD and the op-amp's own devices never share that room. Four units give 89 uS to 147 uS against about 1.3 pF of unit gates (20 units of 58 fF to 75 fF), so the pole of PG sits at 10 MHz to 18 MHz, above the loop's crossover (at most 5.4 MHz).} 2800 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -300 0 0 {name=MPM1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=lm1a lab=VDD}
C {lab_pin.sym} 2780 -300 0 0 {name=lm1b lab=PG}
C {lab_pin.sym} 2820 -270 0 1 {name=lm1c lab=PG}
C {lab_pin.sym} 2820 -300 0 1 {name=lm1d lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -300 0 0 {name=MPM2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 -330 0 1 {name=lm2a lab=VDD}
C {lab_pin.sym} 2940 -300 0 0 {name=lm2b lab=PG}
C {lab_pin.sym} 2980 -270 0 1 {name=lm2c lab=PG}
C {lab_pin.sym} 2980 -300 0 1 {name=lm2d lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -300 0 0 {name=MPM3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 -330 0 1 {name=lm3a lab=VDD}
C {lab_pin.sym} 3100 -300 0 0 {name=lm3b lab=PG}
C {lab_pin.sym} 3140 -270 0 1 {name=lm3c lab=PG}
C {lab_pin.sym} 3140 -300 0 1 {name=lm3d lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 -300 0 0 {name=MPM4 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3300 -330 0 1 {name=lm4a lab=VDD}
C {lab_pin.sym} 3260 -300 0 0 {name=lm4b lab=PG}
C {lab_pin.sym} 3300 -270 0 1 {name=lm4c lab=PG}
C {lab_pin.sym} 3300 -300 0 1 {name=lm4d lab=VDD}
T {ZTC DEVICE} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MZ L=12 W=4.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l69 lab=Z}
C {lab_pin.sym} 140 0 0 0 {name=l70 lab=Z}
C {lab_pin.sym} 180 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=l72 lab=VSS}
T {W/L = 4.15/12 runs 10 uA above the ZTC current, so V_GS rises with T at the resistor pair's coefficient. At the same coefficient the long channel sits about 0.1 V lower than L=3.9, which the mirror needs at ss, low R, 125 C and 1.62 V.} 0 60 0 0 0.2 0.2 {}
T {START-UP} 800 -120 0 0 0.3 0.3 {}
T {Z low (no current) lifts SU and MST pulls PG down; a live Z near 1.1 V holds SU at ground} 800 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MSU1 L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l73 lab=SUP}
C {lab_pin.sym} 780 0 0 0 {name=l74 lab=Z}
C {lab_pin.sym} 820 30 0 1 {name=l75 lab=SUM}
C {lab_pin.sym} 820 0 0 1 {name=l76 lab=VDD}
T {regular VT, two L=16 in series: 24 nA at ff, 125 C, 1.98 V with high R once Z is live (the lowest V_Z with the highest leakage), 7.5 nA at ff_hot} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MSU2 L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l77 lab=SUM}
C {lab_pin.sym} 780 100 0 0 {name=l78 lab=Z}
C {lab_pin.sym} 820 130 0 1 {name=l79 lab=SU}
C {lab_pin.sym} 820 100 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MSN L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l81 lab=SU}
C {lab_pin.sym} 780 220 0 0 {name=l82 lab=Z}
C {lab_pin.sym} 820 250 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=l84 lab=VSS}
T {sense, L=15 so SU holds high until Z passes about 0.67 V at tt, above the level that mirror leakage gives a dead core} 860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MST L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l85 lab=PG}
C {lab_pin.sym} 1180 100 0 0 {name=l86 lab=SU}
C {lab_pin.sym} 1220 130 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l88 lab=VSS}
T {pull-down on PG, tens of uA when SU is high, off with SU at ground} 1260 60 0 0 0.2 0.2 {}
T {OP-AMP BIAS FLOOR} 1600 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=MBF L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1580 260 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 1620 290 0 1 {name=l95 lab=IAMP}
C {lab_pin.sym} 1620 260 0 1 {name=l96 lab=VDD}
T {gate on PD, the op-amp's only bias: 2.9 uA at tt (1.6 uA at ss_cold, 4.3 uA at ff_hot). A bias leg on PG let a DC solution latch with PG low and Z and R at the supply, so none is used.} 1660 300 0 0 0.2 0.2 {}
T {OUTPUT LEG DROP} 0 380 0 0 0.3 0.3 {}
T {5 x 16.8 um res_high_po drop 0.42 V at tt (0.38 V to 0.49 V over the corners). IOUTD then sits within 36 mV of V_Z at 125 C, where the legs have least room, and up to 0.13 V above it cold, where they have room to spare. The drop sets the largest local line slope: 4 x 18.3 um gave 7.0 %/V at fs, 125 C, 1.62 V, low R (the output leg had more room than the core legs), 5 x 18.3 um gave 4.1 %/V at ss, -40 C, 1.62 V, low R (less room). RSDUM1 and RSDUM2 end the array.} 0 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RS1 W=0.69 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=lr0a lab=IOUTD}
C {lab_pin.sym} 0 530 0 0 {name=lr0b lab=IS1}
C {lab_pin.sym} -20 500 0 0 {name=lr0c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=RS2 W=0.69 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 470 0 0 {name=lr1a lab=IS1}
C {lab_pin.sym} 100 530 0 0 {name=lr1b lab=IS2}
C {lab_pin.sym} 80 500 0 0 {name=lr1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RS3 W=0.69 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=lr2a lab=IS2}
C {lab_pin.sym} 200 530 0 0 {name=lr2b lab=IS3}
C {lab_pin.sym} 180 500 0 0 {name=lr2c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RS4 W=0.69 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=lr3a lab=IS3}
C {lab_pin.sym} 300 530 0 0 {name=lr3b lab=IS4}
C {lab_pin.sym} 280 500 0 0 {name=lr3c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 500 0 0 {name=RSDUM1 W=0.69 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 470 0 0 {name=lrd1a lab=VSS}
C {lab_pin.sym} -100 530 0 0 {name=lrd1b lab=VSS}
C {lab_pin.sym} -120 500 0 0 {name=lrd1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=RS5 W=0.69 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=lr4a lab=IS4}
C {lab_pin.sym} 400 530 0 0 {name=lr4b lab=IOUT}
C {lab_pin.sym} 380 500 0 0 {name=lr4c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=RSDUM2 W=0.69 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 470 0 0 {name=lrd2a lab=VSS}
C {lab_pin.sym} 500 530 0 0 {name=lrd2b lab=VSS}
C {lab_pin.sym} 480 500 0 0 {name=lrd2c lab=VSS}
T {POWER-DOWN} 2000 -120 0 0 0.3 0.3 {}
T {PD high opens the start-up pull-up and holds SU and Z at ground, so that MST stays off against the PG pull-up of ztc_opamp and the sense draws nothing. W/L = 0.42/1 keeps the gate via clear of the contacts, and the switches carry no current in either state.} 2000 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MSP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=lspa lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=lspb lab=PD}
C {lab_pin.sym} 620 -70 0 1 {name=lspc lab=SUP}
C {lab_pin.sym} 620 -100 0 1 {name=lspd lab=VDD}
T {top of the start-up pull-up} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 40 0 0 {name=MSD L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 10 0 1 {name=lsda lab=SU}
C {lab_pin.sym} 1980 40 0 0 {name=lsdb lab=PD}
C {lab_pin.sym} 2020 70 0 1 {name=lsdc lab=VSS}
C {lab_pin.sym} 2020 40 0 1 {name=lsdd lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 40 0 0 {name=MZD L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 10 0 1 {name=lzda lab=Z}
C {lab_pin.sym} 2280 40 0 0 {name=lzdb lab=PD}
C {lab_pin.sym} 2320 70 0 1 {name=lzdc lab=VSS}
C {lab_pin.sym} 2320 40 0 1 {name=lzdd lab=VSS}
T {Z to ground, so that the input pair and the sense are off at once and not after Z has leaked away. Its leakage into the ZTC device in the live state is picoamperes against 10 uA.} 2000 100 0 0 0.2 0.2 {}
