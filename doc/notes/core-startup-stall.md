# Start-up stalled at a few percent of the core current

With the first start-up (sense device nfet_01v8 W/L = 0.42/4 on Z, start device on PG) the loop did not reach its operating point within 40 us at tt after a 10 us supply ramp. The startup bench failed because the outputs ended near 0.25 uA against a DC solution of 10.08 uA.

There were two causes:

- Mirror leakage with PG near VDD lifts Z to about 0.57 V in the dead state, which is where the first sense device already tripped. SU never rose far enough to turn the start device fully on, and the circuit relaxed between SU high and SU low.
- The op-amp takes its bias from the IAMP mirror leg. At a few percent of the core current its tail carries nanoamps, its first stage slews at a few mV/us against the 2 pF Miller capacitor, and it needs tens of microseconds to pull PG down. A stronger kick overshot the core to about three times its current, and the op-amp then drove PG back up and stalled again.

We fixed it in two steps:

- The sense device is now W/L = 0.42/15, so SU stays high until Z passes about 0.67 V at tt (DC sweep of the start-up alone).
- A pfet_01v8 of W/L = 0.42/4 with its gate at VSS (MBF in ztc_core) feeds current into IAMP whatever PG does: 2.8 uA at tt, 1.6 uA at ss_cold and 4.3 uA at ff_hot (op of the whole circuit after the startup transient). That is more than the 1 uA first estimated; with it the op-amp and its bias leg draw 16.9 uA at tt, above the plan's 15 uA budget for that branch, while the total supply current stays at 51.4 uA against the specification's 120 uA. The op-amp keeps a working bias while the core is near zero current, and the positive-feedback path through its bias (design review L2) is weaker by the same share.

The startup bench then settled in 14.4 us at tt, 18.6 us at ss_cold and 11.5 us at ff_hot (signoff sim, schematic). With the larger mirror units of the line-regulation fix it settles in 14.5 us at tt, 18.1 us at ss_cold and 11.8 us at ff_hot (signoff run, schematic).
