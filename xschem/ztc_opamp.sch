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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3A L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 20 -370 0 1 {name=l103 lab=mirror}
C {lab_pin.sym} 20 -400 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -400 0 0 {name=M3B L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -430 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 130 -400 0 0 {name=l106 lab=mirror}
C {lab_pin.sym} 170 -370 0 1 {name=l107 lab=mirror}
C {lab_pin.sym} 170 -400 0 1 {name=l108 lab=VDD}
T {LVT load, halves of W=2 interdigitated with M4.
With halves of W=1 (and M5 at W=10) M4 had
119 mV above V_DSAT at ff_hot (margins bench).
Larger loads pull the mirror pole onto the crossover.} -60 -345 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M4A L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l110 lab=mirror}
C {lab_pin.sym} 320 -370 0 1 {name=l111 lab=stage1}
C {lab_pin.sym} 320 -400 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -400 0 0 {name=M4B L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -430 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 430 -400 0 0 {name=l114 lab=mirror}
C {lab_pin.sym} 470 -370 0 1 {name=l115 lab=stage1}
C {lab_pin.sym} 470 -400 0 1 {name=l116 lab=VDD}
T {Matched to M3A and M3B} 240 -345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2A L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l117 lab=mirror}
C {lab_pin.sym} -20 -200 0 0 {name=l118 lab=INN}
C {lab_pin.sym} 20 -170 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -200 0 0 {name=M2B L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l121 lab=mirror}
C {lab_pin.sym} 130 -200 0 0 {name=l122 lab=INN}
C {lab_pin.sym} 170 -170 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 170 -200 0 1 {name=l124 lab=VSS}
T {Matched to M1A and M1B} -60 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1A L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l125 lab=stage1}
C {lab_pin.sym} 280 -200 0 0 {name=l126 lab=INP}
C {lab_pin.sym} 320 -170 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -200 0 0 {name=M1B L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l129 lab=stage1}
C {lab_pin.sym} 430 -200 0 0 {name=l130 lab=INP}
C {lab_pin.sym} 470 -170 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 470 -200 0 1 {name=l132 lab=VSS}
T {Input pair, weak inversion at 0.16 uA each (tt),
halves of W=2 in a common centroid.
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M5 L=1 W=12.5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=stage1}
C {lab_pin.sym} 720 -370 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 720 -400 0 1 {name=l24 lab=VDD}
T {LVT common source, 5.9 uA at tt, five fingers.
Its width splits the room that PG leaves at
ff, 125 C between M4 (V_SD = V_SG of M5) and M5
(V_SD = V_SG of the core mirror).} 640 -345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6 L=4 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=VSS}
T {Sink, twice M8. PG sits at 0.82 V or more (ss_cold),
where the margins bench gives every op-amp device
at least 360 mV above V_DSAT.} 640 55 0 0 0.2 0.2 {}

T {COMPENSATION} 440 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 500 -250 0 0 {name=R1 W=0.69 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -280 0 1 {name=l29 lab=stage1}
C {lab_pin.sym} 500 -220 0 1 {name=l30 lab=zero}
C {lab_pin.sym} 480 -250 0 0 {name=l31 lab=VSS}
T {Nulling resistor, 43 kOhm, above
(1 + C_PG/Cc)/gm2 at ss_cold (gm2 51 uS).
Against 29 kOhm it raised the phase margin at
ss, -40 C, 1.62 V, low R from 58 to 68 degrees.} 530 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l32 lab=zero}
C {lab_pin.sym} 500 -70 0 1 {name=l33 lab=OUT}
T {Miller capacitor, 2.9 pF, against about 1.1 pF
on PG. Bottom plate on OUT.} 530 -110 0 0 0.2 0.2 {}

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

T {LATCH RELEASE} 640 160 0 0 0.3 0.3 {}
T {Z and R driven to the supply starve the input pair, and at cold, slow corners the op-amp
can then rest with PG low. MDET holds LATCH near VDD against the tens of nA of MPD in
operation; the closest case is sf, -40 C, 1.62 V, low R, where LATCH sits 37 mV below VDD.
Once Z comes within about 0.1 V of VDD at cold corners, LATCH falls: MSD pulls stage1 down,
so that M5 drives PG up, and MPU helps it. Without MSD the step of PG lifted stage1 above
VDD through C1. At 85 C and above MDET stays on even with Z 25 mV below VDD, so the
release does not act there and recovery is slow (signoff/pending).} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 330 0 0 {name=MDET L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 300 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 680 330 0 0 {name=l202 lab=INN}
C {lab_pin.sym} 720 360 0 1 {name=l203 lab=LATCH}
C {lab_pin.sym} 720 330 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MPD L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l205 lab=LATCH}
C {lab_pin.sym} 680 450 0 0 {name=l206 lab=IBIAS}
C {lab_pin.sym} 720 480 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 720 450 0 1 {name=l208 lab=VSS}
T {about 2% of M8's current} 760 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 450 0 0 {name=MSD L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l213 lab=stage1}
C {lab_pin.sym} 880 450 0 0 {name=l214 lab=LATCH}
C {lab_pin.sym} 920 480 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 920 450 0 1 {name=l216 lab=VDD}
T {off with LATCH at VDD, since stage1 never rises above VDD in operation} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 330 0 0 {name=MPU L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 880 330 0 0 {name=l210 lab=LATCH}
C {lab_pin.sym} 920 360 0 1 {name=l211 lab=OUT}
C {lab_pin.sym} 920 330 0 1 {name=l212 lab=VDD}
T {regular VT, so that it leaks nothing into PG with LATCH at VDD} 960 360 0 0 0.2 0.2 {}
