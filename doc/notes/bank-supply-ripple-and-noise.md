# Supply ripple and noise on the unfiltered output bank

The sinks' gates (NB) and cascodes (NC) are driven straight from the reference diode and its replica in ztc_bias, so whatever the core puts on IOUT and ICAS reaches every output. The psrr and noise benches measure this with every output held at 0.9 V. On the bank without a filter the psrr and noise_10u rows miss by far at every corner, and noise_1u misses at every corner but ss_cold_lv_low, where the outputs carry 12.4 uA.

| Corner | Peak rejection (%/V) | Peak at | 100 Hz | 10 kHz | 100 kHz | Noise, 10 uA (ppm) | Noise, 1 uA (ppm) |
|---|---|---|---|---|---|---|---|
| tt | 315 | 3.5 MHz | 0.14 | 2.8 | 27 | 1624 | 2743 |
| ss_cold | 399 | 3.8 MHz | 1.5 | 3.9 | 36 | 1656 | 2768 |
| ff_hot | 262 | 2.8 MHz | 0.30 | 2.3 | 23 | 1563 | 2659 |
| ss_cold_lv_low | 437 | 2.8 MHz | 2.6 | 3.6 | 24 | 1608 | 2409 |
| ss_hot_lv_low | 305 | 1.5 MHz | 2.4 | 4.2 | 34 | 1512 | 2515 |

The figures come from `signoff sim signoff/ztcbias.toml psrr` and `noise` at each corner (extracted core, schematic bank). The rejection columns are for the 10 uA range, and the 1 uA range reads the same within 0.2%.

## Cause

Above the loop's crossover the op-amp's output node follows VDD, and MN turns that into a current, so PG departs from VDD and the core's output leg carries the ripple. At the peak NB moves by 230 to 307 mV per volt on VDD and NC by 210 to 510 mV/V.

The noise splits into two parts that add in power:

- the output's own selected units, about 600 to 740 ppm of a 10 uA output and 1890 to 2340 ppm of a 1 uA output, which is 14% to 21% and 62% to 73% of the noise power
- everything that arrives on NB and NC, 1360 to 1490 ppm in both ranges alike

Only the second part can be filtered.

## Fix

An RC filter on NB and on NC, each with a bypass for start-up. The same benches on the filtered bank (extracted core, schematic bank) give:

| Corner | Peak rejection, 10 uA (%/V) | 1 uA (%/V) | Peak at | Noise, 10 uA (ppm) | Noise, 1 uA (ppm) |
|---|---|---|---|---|---|
| tt | 2.82 | 2.90 | 106 kHz | 780 | 2345 |
| ss_cold | 3.11 | 3.23 | 89 kHz | 783 | 2353 |
| ff_hot | 2.82 | 2.88 | 126 kHz | 760 | 2281 |
| ss_cold_lv_low | 3.44 | 3.55 | 300 kHz | 650 | 1909 |
| ss_hot_lv_low | 4.39 | 4.45 | 141 kHz | 711 | 2132 |

At the peak NB now moves by 1.9 to 4.2 mV/V and NC by 7 to 21 mV/V. Everything but the units' own noise comes to 240 to 260 ppm in both ranges, so the units carry 85% to 89% of the noise power at 10 uA and 98% to 99% at 1 uA.

At hot crossings with high R the outputs carry 7.7 uA to 8.4 uA in the 10 uA range, and the units' own noise alone exceeds the 1 uA row's 2500 ppm. With the filters the 1 uA range reads 2736 ppm at ss_hot_lv_high, 2897 ppm at ff_hot_hv_high and 2752 ppm at fs_hot_hv_high, of which the units give 99% (`signoff sim crossings/ztcbias.toml noise`). The 10 uA range reads 896 to 947 ppm there. No filter mends that. The trim, which brings the current back to 10 uA, or a change of the units themselves is needed at those crossings.

## Resistor noise

Before these figures were quoted we checked that the kit's poly resistors make noise in ngspice. A lone res_high_po_0p69 of 18.3 um (9.14 kOhm at tt) gave exactly sqrt(4kTR), 12.3 nV/sqrt(Hz), and in a .noise run of the whole IP at tt in the 10 uA range (extracted core, schematic bank, output 0) the degeneration resistors of the op-amp carried 0.48% of an output's noise power and the res_high_po segments of ztc_res 0.22%. The kit gives these resistors no flicker noise.
