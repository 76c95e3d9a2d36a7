# Range step of a sink disturbed the other outputs

Each sink steers nine units between OUT and a dump to VDD by swapping the gates of two cascodes (GON and GOFF) between NC and ground, as in finding L7 of the design review. Our first cut drove each gate line with a transmission gate from NC and a plain pull-down, with no decoupling on NB or NC. Toggling RANGE0 with 1 ns edges made outputs 1 to 3 lose 40% of their current for about 35 ns at tt (NC dipped 130 mV, NB 8 mV).

There were two causes:

- GON charges its nine cascode gates (about 90 fC) from NC within a few ns. NC carries only about 0.4 pF of gates, so it dips, and the reference diode's cascode passes the dip on to NB.
- GOFF fell before GON had risen. For a few ns neither cascode of a unit conducted, the unit drains collapsed to about 50 mV and the mirror devices went into triode. Their gate charge then came from NB, and at gm/ID near 15 a 2 mV dip on NB costs about 4% of the current.

We fixed it in three steps:

- A 4 pF MIM on NC and another on NB, placed in ztc_bias.
- A 50 kOhm res_high_po between NC and the transmission gates, so the charge is drawn over a few ns instead of one.
- Each gate line now falls through a small nfet_01v8 with its gate on NB (W = 0.42 um, L = 2 um, about 0.4 uA at tt by a DC run of the device alone at the bank's NB of 0.68 V) in series with the switch. The rising line reaches NC within a few ns and the falling one needs about 80 ns, so the switching is make-before-break and the unit drains stay within 30 mV of their bias. The limiter sits above the switch, because below it the limiter's triode channel shared its charge with the falling line and pulled it down at once.

After the fix the worst peak deviation of outputs 1 to 3 is 0.46% to 0.93% at tt, ff_hot and ss at 125 C. No output stays more than 1% off after the edge. The worst case is ss_cold with the other sinks in the 1 uA range, where the peak is 1.17% and the output is back within 1% after 1.1 ns. The stepped sink itself settles to 1% within 20 to 40 ns going to 10 uA and within 85 to 115 ns going to 1 uA.

Transient runs of this bench use `.option method=gear`. With the default trapezoidal method an idle output cascode showed a false -29 nA for microseconds after the step.
