v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -900 -680 0 0 0.3 0.3 {}
C {iopin.sym} -900 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -590 0 0 {name=p2 lab=VSS}
C {ipin.sym} -880 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -880 -530 0 0 {name=p4 lab=INN}
C {opin.sym} -860 -500 0 0 {name=p5 lab=OUT}
C {ipin.sym} -880 -470 0 0 {name=p6 lab=IBIAS}

T {FIRST STAGE} -60 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {LVT load, 16 um2 for matching. Larger loads
pull the mirror pole onto the crossover.} -60 -345 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M4 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=stage1}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VDD}
T {Matched to M3} 240 -345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
T {Matched to M1} -60 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=stage1}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=VSS}
T {Input pair, weak inversion at 0.16 uA each (tt).
32 um2 for 1.4 mV pair offset sigma.
W/L 0.5 keeps the tail low for headroom.} 240 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M7 L=4 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 130 0 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 170 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 170 0 0 1 {name=l20 lab=VSS}
T {Tail, W 1.5 against M8's 10 at equal L:
0.32 uA of M8's 2.9 uA at tt (lower V_DS).
Sets gm1 near 3.5 uS (2.1 to 4.6 uS).} 90 55 0 0 0.2 0.2 {}

T {SECOND STAGE} 640 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M5 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=stage1}
C {lab_pin.sym} 720 -370 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 720 -400 0 1 {name=l24 lab=VDD}
T {LVT common source, 5.9 uA at tt. W=10 is 1.25 times
the width that matches M3's gate voltage, so PG is
pulled up when Z and R sit at the supply and the
pair is starved. A balanced M5 let PG latch low.
A wider one leaves M4 less than 140 mV at ff, 125 C.} 640 -345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6 L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=VSS}
T {Sink, twice M8. PG sits at 0.82 V or more (ss_cold),
where the margins bench gives every op-amp device
at least 370 mV above V_DSAT.} 640 55 0 0 0.2 0.2 {}

T {COMPENSATION} 440 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 500 -250 0 0 {name=R1 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -280 0 1 {name=l29 lab=stage1}
C {lab_pin.sym} 500 -220 0 1 {name=l30 lab=zero}
C {lab_pin.sym} 480 -250 0 0 {name=l31 lab=VSS}
T {Nulling resistor, 29 kOhm, about
(1 + C_PG/Cc)/gm2 at ss_cold (gm2 51 uS),
so the zero stays in the left half plane.} 530 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l32 lab=zero}
C {lab_pin.sym} 500 -70 0 1 {name=l33 lab=OUT}
T {Miller capacitor, 2.9 pF, against about 1.1 pF
on PG: crossover 1.2 MHz at tt, 71 to 73 degrees
at the three corners. Bottom plate on OUT.} 530 -110 0 0 0.2 0.2 {}

T {BIAS} -760 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M8 L=4 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l34 lab=IBIAS}
C {lab_pin.sym} -420 0 0 0 {name=l35 lab=IBIAS}
C {lab_pin.sym} -380 30 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} -380 0 0 1 {name=l37 lab=VSS}
T {Bias diode for IBIAS, fed by the floor
of ztc_core alone (2.9 uA at tt), so the
bias never follows PG.} -460 55 0 0 0.2 0.2 {}
