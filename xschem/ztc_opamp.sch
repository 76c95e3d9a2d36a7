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
C {ipin.sym} -880 -440 0 0 {name=p7 lab=PD}
C {ipin.sym} -880 -410 0 0 {name=p8 lab=SU}

T {FIRST STAGE} -60 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3A L=8 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l202 lab=mirror}
C {lab_pin.sym} 20 -370 0 1 {name=l203 lab=mirror}
C {lab_pin.sym} 20 -400 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -400 0 0 {name=M3B L=8 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -430 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 130 -400 0 0 {name=l206 lab=mirror}
C {lab_pin.sym} 170 -370 0 1 {name=l207 lab=mirror}
C {lab_pin.sym} 170 -400 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M4A L=8 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l210 lab=mirror}
C {lab_pin.sym} 320 -370 0 1 {name=l211 lab=stage1}
C {lab_pin.sym} 320 -400 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -400 0 0 {name=M4B L=8 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -430 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 430 -400 0 0 {name=l214 lab=mirror}
C {lab_pin.sym} 470 -370 0 1 {name=l215 lab=stage1}
C {lab_pin.sym} 470 -400 0 1 {name=l216 lab=VDD}
T {LVT load, halves of W=3 interdigitated with M4.
The loads carry 0.8 of IBIAS, because a diode's room
above V_DSAT grows with its current: M3 keeps 153 mV
at fs, 125 C, 1.62 V, low R (margins bench).} -60 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2A L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l217 lab=mirror}
C {lab_pin.sym} -20 -200 0 0 {name=l218 lab=INN}
C {lab_pin.sym} 20 -170 0 1 {name=l219 lab=s2}
C {lab_pin.sym} 20 -200 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -200 0 0 {name=M2B L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l221 lab=mirror}
C {lab_pin.sym} 130 -200 0 0 {name=l222 lab=INN}
C {lab_pin.sym} 170 -170 0 1 {name=l223 lab=s2}
C {lab_pin.sym} 170 -200 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1A L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l225 lab=stage1}
C {lab_pin.sym} 280 -200 0 0 {name=l226 lab=INP}
C {lab_pin.sym} 320 -170 0 1 {name=l227 lab=s1}
C {lab_pin.sym} 320 -200 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -200 0 0 {name=M1B L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l229 lab=stage1}
C {lab_pin.sym} 430 -200 0 0 {name=l230 lab=INP}
C {lab_pin.sym} 470 -170 0 1 {name=l231 lab=s1}
C {lab_pin.sym} 470 -200 0 1 {name=l232 lab=VSS}
T {Input pair, weak inversion, halves of W=4 in a
common centroid. INP is Z and INN is R, because
MN inverts once more than the old output on PG.} 240 -145 0 0 0.2 0.2 {}
T {DEGENERATION} -60 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -40 20 0 0 {name=RS1A W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 -10 0 1 {name=l233 lab=s1}
C {lab_pin.sym} -40 50 0 1 {name=l234 lab=s1m}
C {lab_pin.sym} -60 20 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 70 20 0 0 {name=RS1B W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 70 -10 0 1 {name=l236 lab=s1m}
C {lab_pin.sym} 70 50 0 1 {name=l237 lab=tail}
C {lab_pin.sym} 50 20 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 180 20 0 0 {name=RS2A W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -10 0 1 {name=l239 lab=s2}
C {lab_pin.sym} 180 50 0 1 {name=l240 lab=s2m}
C {lab_pin.sym} 160 20 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 290 20 0 0 {name=RS2B W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 290 -10 0 1 {name=l242 lab=s2m}
C {lab_pin.sym} 290 50 0 1 {name=l243 lab=tail}
C {lab_pin.sym} 270 20 0 0 {name=l244 lab=VSS}
T {2 x 70 um of res_high_po in each source, 67 kOhm at tt.
The loads need more current than the pair's gm may have.
Degenerated, each side gives 6.6 to 9.3 uS over the corners,
where the devices alone span 11 to 31 uS.} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=M7 L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -10 0 1 {name=l245 lab=tail}
C {lab_pin.sym} 480 20 0 0 {name=l246 lab=IBIAS}
C {lab_pin.sym} 520 50 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 520 20 0 1 {name=l248 lab=VSS}
T {Tail, 0.8 of M8 in 6 um fingers. L=1 keeps V_DSAT low,
because the degeneration drop lowers the tail most at
fast NMOS with high R.} 440 75 0 0 0.2 0.2 {}
T {SECOND STAGE} 640 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M5 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l250 lab=stage1}
C {lab_pin.sym} 720 -370 0 1 {name=l251 lab=drive}
C {lab_pin.sym} 720 -400 0 1 {name=l252 lab=VDD}
T {LVT common source into drive, 3 x IBIAS. Sized weaker
than a copy of the loads at its current, so stage1 sits
below the mirror node. With Z and R at the supply the pair
starves, M6 then wins, MN turns off and PG rises. A stronger
M5 (W=2.5) sent ngspice's DC sweeps to source stepping.} 640 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=M6 L=1 W=90 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -10 0 1 {name=l253 lab=drive}
C {lab_pin.sym} 880 20 0 0 {name=l254 lab=IBIAS}
C {lab_pin.sym} 920 50 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 920 20 0 1 {name=l256 lab=VSS}
T {Sink, 3 x M8 in 6 um fingers.} 840 75 0 0 0.2 0.2 {}
T {OUTPUT} 1140 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l257 lab=OUT}
C {lab_pin.sym} 1180 -400 0 0 {name=l258 lab=drive}
C {lab_pin.sym} 1220 -370 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l260 lab=VSS}
T {Sinks the current of the mirror master, four diode units on
PG in ztc_core, so PG sits one diode drop below VDD and
no op-amp device stands between VDD and PG. drive sits at
V_GS of MN (0.78 V to 0.96 V), with room for M5 and M6.
gm_N is 0.57 to 0.65 of the master's gm. W/L = 1/2 lowered
the crossover but raised drive to 1.11 V and left M5 only
103 mV at fs, 125 C, 1.62 V, low R.} 1140 -345 0 0 0.2 0.2 {}
T {COMPENSATION} 440 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 500 -250 0 0 {name=R1 W=0.69 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -280 0 1 {name=l261 lab=stage1}
C {lab_pin.sym} 500 -220 0 1 {name=l262 lab=zero}
C {lab_pin.sym} 480 -250 0 0 {name=l263 lab=VSS}
T {Nulling resistor, 95 um (about 45 kOhm), above 1/gm5
(14 kOhm to 35 kOhm over the corners), so the Miller
zero stays in the left half plane.
Longer moves the zero under the crossover
at ff, -40 C, 1.98 V, high R.} 530 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l264 lab=zero}
C {lab_pin.sym} 500 -70 0 1 {name=l265 lab=drive}
T {Miller capacitor, 42 x 42 um, bottom plate on drive.} 530 -110 0 0 0.2 0.2 {}
T {BIAS} -760 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 20 0 0 {name=M8 L=1 W=30 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -10 0 1 {name=l266 lab=IBIAS}
C {lab_pin.sym} -420 20 0 0 {name=l267 lab=IBIAS}
C {lab_pin.sym} -380 50 0 1 {name=l268 lab=VSS}
C {lab_pin.sym} -380 20 0 1 {name=l269 lab=VSS}
T {Bias diode for IBIAS, fed by the floor
of ztc_core alone, so the bias never
follows PG.} -460 75 0 0 0.2 0.2 {}
T {POWER-DOWN} 1140 -120 0 0 0.3 0.3 {}
T {PD holds OUT (PG) and stage1 at VDD and drive, IBIAS and the tail at ground. The Miller capacitor would otherwise carry the step of stage1 onto drive and leave MN on. Every switch is W/L = 0.42/1, which keeps the gate via clear of the contacts, and none carries current in either state.} 1140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=MPI L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 1 {name=lpia lab=VDD}
C {lab_pin.sym} 1180 20 0 0 {name=lpib lab=PD}
C {lab_pin.sym} 1220 50 0 1 {name=lpic lab=PDB}
C {lab_pin.sym} 1220 20 0 1 {name=lpid lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=MNI L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=lnia lab=PDB}
C {lab_pin.sym} 1180 140 0 0 {name=lnib lab=PD}
C {lab_pin.sym} 1220 170 0 1 {name=lnic lab=VSS}
C {lab_pin.sym} 1220 140 0 1 {name=lnid lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 20 0 0 {name=MPG L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 1 {name=lpga lab=VDD}
C {lab_pin.sym} 1380 20 0 0 {name=lpgb lab=PDB}
C {lab_pin.sym} 1420 50 0 1 {name=lpgc lab=OUT}
C {lab_pin.sym} 1420 20 0 1 {name=lpgd lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 20 0 0 {name=MPS L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 1 {name=lpsa lab=VDD}
C {lab_pin.sym} 1580 20 0 0 {name=lpsb lab=PDB}
C {lab_pin.sym} 1620 50 0 1 {name=lpsc lab=stage1}
C {lab_pin.sym} 1620 20 0 1 {name=lpsd lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=lpda lab=drive}
C {lab_pin.sym} 1380 140 0 0 {name=lpdb lab=PD}
C {lab_pin.sym} 1420 170 0 1 {name=lpdc lab=VSS}
C {lab_pin.sym} 1420 140 0 1 {name=lpdd lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 110 0 1 {name=lpba lab=IBIAS}
C {lab_pin.sym} 1580 140 0 0 {name=lpbb lab=PD}
C {lab_pin.sym} 1620 170 0 1 {name=lpbc lab=VSS}
C {lab_pin.sym} 1620 140 0 1 {name=lpbd lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MPT L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 110 0 1 {name=lpta lab=tail}
C {lab_pin.sym} 1780 140 0 0 {name=lptb lab=PD}
C {lab_pin.sym} 1820 170 0 1 {name=lptc lab=VSS}
C {lab_pin.sym} 1820 140 0 1 {name=lptd lab=VSS}
T {MSK and MPS leak into stage1, the high-impedance node, in the live state: tens of picoamperes
and under one at ff, 125 C, a few microvolts of input offset against the degenerated pair.} 1140 200 0 0 0.2 0.2 {}
T {WAKE-UP} 1140 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MSK L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=lska lab=stage1}
C {lab_pin.sym} 1180 360 0 0 {name=lskb lab=SU}
C {lab_pin.sym} 1220 390 0 1 {name=lskc lab=VSS}
C {lab_pin.sym} 1220 360 0 1 {name=lskd lab=VSS}
T {While the start-up sense SU of ztc_core is high, MSK pulls stage1 down from VDD, where power-down
left it, so that M5 and MN turn on as after a supply ramp. Without it the first stage, starved at
the low Z of the start-up, slewed stage1 down at under 0.1 V/us and the outputs woke 18.4 us after
PD fell at sf, -40 C, 1.62 V, high R (8.5 us with it). SU is at ground once Z runs.} 1260 330 0 0 0.2 0.2 {}
