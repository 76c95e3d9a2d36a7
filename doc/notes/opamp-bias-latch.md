# DC solutions latched with PG low

With wider mirror units every DC bench at ss, low R and C found a second solution: PG at 0.15 V to 0.27 V, Z and R within 3 mV of the supply and 18 uA in each output. The start-up transient at tt still settled at the right point, so a bench that started from an operating point and one that started from a ramp disagreed.

At that solution the op-amp's inputs sit at the supply and the input pair has no drain-source voltage, so stage1 and the mirror node of the first stage equalise. M5 then sources what its width ratio to M3 gives, while M6 mirrors IBIAS. IBIAS came partly from a mirror unit on PG, which carried hundreds of microamps with PG that low, so M6 won and held PG down.

We fixed it in two steps:

- The op-amp takes its bias from the floor device MBF in ztc_core alone. The bias leg on PG and its filter (3 x 130 kOhm and 5 pF) are gone, which also removes the positive-feedback path through the bias that the filter was there to slow.
- M5 is W=10, 1.25 times the width at which its gate voltage matches M3's. With a starved input pair it outsources M6 and PG rises out of the latch. The loop's gain hides the systematic offset that this leaves. A wider M5 (W=12) also escaped, but its lower gate drive left M4 less than 140 mV above saturation at ff, 125 C.

The startup bench compares each output after the ramp with the DC solution at the same corner, and the two agree at tt, ss_cold, ff_hot and every crossing in doc/crossings.md (signoff sim, schematic). The op-amp bias now varies with the supply (1.6 uA at ss_cold, 4.3 uA at ff_hot), which moves the crossover but not the margin, because gm1 and gm2 scale together.

The wider M5 did not hold at cold, slow corners once PG was forced low after start-up, which the startup bench never does. The op-amp now has a latch release, and M5 is W=12.5 for the margins of M4 and M5 (see the notes on the latch release and on the load width).
