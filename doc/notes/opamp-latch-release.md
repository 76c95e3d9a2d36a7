# Op-amp resting with PG low at cold, slow corners

A bench that holds PG at ground for 5 us once the loop runs (benches/release.sp) showed that the loop stayed at 20 uA to 25 uA after the release at ss_cold, at ss with low R and C at -40 C and 1.62 V, and at sf, -40 C, 1.62 V with high R and C (signoff sim, schematic op-amp). Z and R sat within 85 mV of the supply, the input pair had 10 mV across it, and stage1 equalled the first stage's mirror node. M5, at 1.25 times the width that matches M3, was still weaker than M6 there, because M5 (L=1) and the loads (L=8) shift apart with process and temperature. The start-up from a ramp and from a held-zero state never entered this state, so no earlier bench saw it. A wider M5 (W=20) did not release it at ss_cold either, and it took M4's margin at ff_hot to 116 mV.

We added a latch release to ztc_opamp:

- MDET (pfet_01v8_lvt W/L = 10/1, gate on INN) holds LATCH at VDD against the 60 nA of MPD whenever Z sits 0.4 V or more below the supply, which holds at every corner in operation.
- With Z and R at the supply MDET turns off and LATCH falls. MSD (pfet_01v8_lvt, from stage1 to VSS, gate on LATCH) pulls stage1 down so that M5 drives PG up, and MPU (pfet_01v8 from VDD to PG) helps it. Without MSD the step of PG coupled stage1 above the supply through the Miller capacitor, and the release took up to 17 us.

The release bench now recovers within 2.4 us to 10.2 us of the release at tt, ss_cold, ff_hot, both kept crossings and three more (signoff sim, schematic op-amp). The project row latch_release holds it to 30 us from the start of the record (15 us after the release) at every corner. At hot, fast corners the low threshold of the pfet_01v8_lvt keeps MDET on even with Z at the supply, so the release does not act there; the state does not hold there either, because M5 outpulls M6 (release bench at ff_hot and at ff, 125 C, 1.98 V with high R and C).
