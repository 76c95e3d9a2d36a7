# Op-amp resting with PG low at cold, slow corners

A bench that holds PG at ground for 5 us once the loop runs (benches/release.sp) showed that the loop stayed at 20 uA to 25 uA after the release at ss_cold, at ss with low R and C at -40 C and 1.62 V, and at sf, -40 C, 1.62 V with high R and C (signoff sim, schematic op-amp). Z and R sat within 85 mV of the supply, the input pair had 10 mV across it, and stage1 equalled the first stage's mirror node. M5, at 1.25 times the width that matches M3, was still weaker than M6 there, because M5 (L=1) and the loads (L=8) shift apart with process and temperature. The start-up from a ramp and from a held-zero state never entered this state, so no earlier bench saw it. A wider M5 (W=20) did not release it at ss_cold either, and it took M4's margin at ff_hot to 116 mV.

We added a latch release to ztc_opamp:

- MDET (pfet_01v8_lvt W/L = 10/1, gate on INN) holds LATCH at VDD against the 60 nA of MPD whenever Z sits 0.4 V or more below the supply, which holds at every corner in operation.
- With Z and R at the supply MDET turns off and LATCH falls. MSD (pfet_01v8_lvt, from stage1 to VSS, gate on LATCH) pulls stage1 down so that M5 drives PG up, and MPU (pfet_01v8 from VDD to PG) helps it. Without MSD the step of PG coupled stage1 above the supply through the Miller capacitor, and the release took up to 17 us.

The release bench recovers within 2.4 us to 7.2 us of the release at the five corners of signoff/ztcbias.toml (make test, extracted core), and the project row latch_release holds it to 30 us from the start of the record (15 us after the release).

A second review of the change found that the release does not act hot. MDET's trip point is a fixed gate drive against a fixed current, while the pfet_01v8_lvt threshold falls to about 0.1 V at 125 C with fast PMOS: in the held state Z sits 24 mV to 36 mV below the supply and MDET still holds LATCH above 0.86 VDD. At ff and fs, 125 C, 1.62 V, low R the outputs are back only 33 us to 41 us after the release, and at fs, 125 C, 1.98 V about 20 us after it, so the row misses at those crossings (doc/crossings.md). At sf, -40 C, 1.62 V, low R the same fixed trip point leaves MDET only 1.2 times MPD's current in operation, and the core drops out below 1.555 V (below the specification's range). Below the range the release can also take over the regulation and ring. The fix is a trip point that follows the lvt threshold, for example against a matched lvt replica, and a one-shot release; it is listed in signoff/pending.

Four releases that detect the latch by the mirror leaving saturation were tried since (MDET from Z with its gate on PG, with and without a diode under LATCH and a gate device on R, and a diode clamp from Z to PG). The best of them recovered within 17.2 us to 25.0 us at every corner and crossing and passed DRC and LVS drawn, but its detector, which draws current from Z to ground through a node that floats when both of its devices are off, made ngspice lose the operating point at about half of the drift sweep's points at ss_cold, and the whole sign-off run missed drift_1u at tt through a transient fallback. The clamp converged but stalled at the mirror's saturation edge for up to 37 us. The committed release is kept, and the attempts and their figures are in the open item in signoff/pending.

The latch release was removed when the op-amp got its own output node and MN (see the note on the op-amp's room at PG). With Z and R at the supply the starved pair now leaves M5 weaker than M6, so drive falls and PG rises without a detector.
