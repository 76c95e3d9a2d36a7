# Unstable loop with MN and the mirror master

The first cut of the new output stage (M5 pfet_01v8_lvt W/L = 8/8 at 2.9 uA, tail at 0.6 of IBIAS, no degeneration) oscillated at every corner: the loop bench read -57 degrees at tt with a crossover of 2.2 MHz. Two things were wrong:

- M5 at L=8 ran in strong inversion, gm5 was 17 uS, and 1/gm5 (59 kOhm) exceeded the nulling resistor (42 kOhm). The Miller zero sat in the right half plane near 3 MHz, beside the stage's output pole.
- The larger tail raised gm1, and with it the crossover, about four times.

We fixed it in steps, each checked with the loop bench at eight to fifteen corners (schematic op-amp):

- M5 at L=2 and later L=1, at three times IBIAS (M6 W=90 L=1), which raised gm5 enough to keep the zero in the left half plane at ss, -40 C with a 95 um R1. A longer R1 moved the zero below the crossover at ff, -40 C, 1.98 V, high R, where gm5 is highest, and pushed the crossover out to 6 MHz to 14 MHz.
- Degeneration of 2 x 70 um of res_high_po in each source of the pair, which sets gm1 near 1/R.
- MN at W/L = 1/1. It gave the same loop as 2/2 (about 50 degrees at 7.4 MHz at ff, -40 C, 1.98 V, high R, before the other steps); 1/2 lowered that crossover to 4.8 MHz but raised drive to 1.11 V and left M5 103 mV at fs, 125 C, 1.62 V, low R. gm_N is 0.57 to 0.65 of the master's gm.
- A Miller capacitor of 42 um x 42 um.

A bias leg from PG into IBIAS, which the new stage would have turned into negative feedback, was tried and set aside: it moved the phase to above 90 degrees at 2.5 MHz to 6 MHz and took the margins of the first stage down to 18 mV.

The extracted core gives 62.7 to 97.9 degrees at every corner and crossing, with the crossover between 0.72 MHz (ss, 125 C, 1.62 V, high R) and 5.4 MHz (ff, -40 C, 1.98 V, high R), and signoff/ztccore.toml gives 83.6 to 88.0 degrees on the drawn core at its three corners (`.ci/run` after the wire estimates followed the new floorplan; the crossings figures in doc/crossings.md come from the run before, with 2 fF less on R and IAMP and 2 fF more on PG).
