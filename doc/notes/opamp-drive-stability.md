# Unstable loop with MN and the mirror master

The first cut of the new output stage (M5 pfet_01v8_lvt W/L = 8/8 at 2.9 uA, tail at 0.6 of IBIAS, no degeneration) oscillated at every corner: the loop bench read -57 degrees at tt with a crossover of 2.2 MHz. Two things were wrong:

- M5 at L=8 ran in strong inversion, gm5 was 17 uS, and 1/gm5 (59 kOhm) exceeded the nulling resistor (42 kOhm). The Miller zero sat in the right half plane near 3 MHz, beside the stage's output pole.
- The larger tail raised gm1, and with it the crossover, about four times.

We fixed it in steps, each checked with the loop bench at eight to fifteen corners (schematic op-amp):

- M5 at L=2 and later L=1, at three times IBIAS (M6 W=90 L=1), which raised gm5 enough to keep the zero in the left half plane at ss, -40 C with a 95 um R1. A longer R1 moved the zero below the crossover at ff, -40 C, 1.98 V, high R, where gm5 is highest, and pushed the crossover out to 6 MHz to 14 MHz.
- Degeneration of 2 x 70 um of res_high_po in each source of the pair, which sets gm1 near 1/R.
- MN at W/L = 1/1 instead of 2/2, which halves gm_N against the master's gm and lowers the crossover.
- A Miller capacitor of 42 um x 42 um.

A bias leg from PG into IBIAS, which the new stage would have turned into negative feedback, was tried and set aside: it moved the phase to above 90 degrees at 2.5 MHz to 6 MHz and took the margins of the first stage down to 18 mV.

The extracted core gives 62.7 to 97.9 degrees at every corner and crossing, with the crossover between 0.72 MHz (ss, 125 C, 1.62 V, high R) and 5.4 MHz (ff, -40 C, 1.98 V, high R), and signoff/ztccore.toml gives 83.8 to 88.1 degrees on the drawn core at its three corners (signoff run on commit 5eb36c4 and `make crossings`).
