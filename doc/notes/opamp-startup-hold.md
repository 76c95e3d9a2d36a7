# Op-amp: bias filter and start-up hold time

The op-amp takes its bias from a mirror unit on PG, so it has its own zero-current state. When the start-up releases PG before the filtered bias line (nbias) has charged, M5 lifts PG past the operating point, the mirror current collapses, M6 has no bias left to pull PG back, and the loop falls back to zero current.

The first filter (eight 130 um segments, 1 MOhm with 5 pF, 30 kHz) needed a 10 uA pull of 10 us at tt before the loop held (5 us failed), and the current then took about 40 us to settle. The phase margin barely depends on the corner between 30 kHz and 110 kHz (71.6 and 71.1 degrees at tt) and drops to 50 degrees without a filter. We therefore use three segments (390 kOhm, 75 kHz at tt, a fourteenth of the crossover). A 10 uA pull must still last about 10 us at ss_cold (5 us fails). The start-up must hold PG down for that long, or release on a signal that follows nbias rather than the core current.
