# Own noise of the 1 uA units at hot crossings with high R

Every 1 uA unit of ztc_sink and of the reference diode in ztc_bias is an nfet_01v8 of W/L = 3/3 with its own res_high_po of 0.35 um by 42 um (about 43 kOhm at tt) in its source. The cascode gate replica has its triode pair at W/L = 3/3 and five segments of the same size in parallel below it, one for each cascode unit, so YCAS and NC rise with the units' source drop.

## What failed

With undegenerated units of W/L = 1.5/3 the noise_1u row (2500 ppm) missed at three hot crossings with high R and C, where the core carries only 7.7 uA to 8.4 uA and each unit runs at 0.77 uA to 0.84 uA:

| Crossing | noise_1u (ppm) |
|---|---|
| ss_hot_lv_high | 2736 |
| ff_hot_hv_high | 2897 |
| fs_hot_hv_high | 2752 |

The figures come from `signoff sim crossings/ztcbias.toml noise` (extracted core, schematic bank). The unit itself gave 99% of the noise power, so no filter on NB or NC could help.

## Cause

We split the noise of output 0 in the 1 uA range at ff_hot_hv_high with a .noise run that keeps each device's contributions, built from the noise bench's deck at that crossing (extracted core, schematic bank):

| Figure | Value |
|---|---|
| Unit current | 0.769 uA |
| gm/ID of the unit | 12.6 1/V |
| Channel thermal noise, 1 kHz to 10 MHz | 2774 ppm, 92.5% of the unit's noise power |
| Flicker noise, 1 kHz to 10 MHz | 790 ppm, 7.5% |
| Flicker corner | 80 kHz |
| Thermal density | 0.674 pA/sqrt(Hz), 1.85 times 2qI |

The kit's nfet_01v8 gives a channel noise of 2.15 times 4kT gm at this bias. Flicker is small, so a larger gate area cannot mend the row: removing all of it would still leave 2774 ppm, and the row needs the unit's noise power about 26% lower. The levers on the thermal part are these:

- A lower gm/ID. From W/L = 3/3 to 1.5/3 gm/ID falls from 14.8 to 12.6 1/V and V_GS rises by 51 mV (a lone device at 0.77 uA, ff_hot_hv_high). A 26% cut would take W/L near 0.2 and about 100 mV more V_GS and V_DSAT.
- Source degeneration. With x = gm R the unit's thermal noise power falls by (1 + x/2.15)/(1 + x)^2, and its flicker by 1/(1 + x)^2. At x = 0.5 the power halves for a drop of x/(gm/ID), 40 mV at ff_hot_hv_high.

Both levers raise the reference diode's gate, and NB at the diode is also the core's IOUT. The core's output-leg drop resistor is sized to bring IOUTD near V_Z (see the note on the local line slope), so a higher IOUT takes room from the output leg at 1.62 V.

Degeneration alone (W/L = 1.5/3, segments of 0.35 um by 60 um) met noise_1u at the three crossings with 1768, 1862 and 1756 ppm, but NB rose by 68 mV to 82 mV at the five corners and ff_hot_hv_high. line_slope then read 4.78 %/V at ss_hot_lv_low (3 %/V, 2.32 before), and the psrr peak at ss_cold_lv_low rose from 3.55 to 6.61 %/V (`signoff sim signoff/ztcbias.toml line` and `psrr`).

## Fix

The unit is widened to W/L = 3/3, whose V_GS at 1 uA is 44 mV to 65 mV lower than that of 1.5/3 between ss_cold and ss_hot_lv_low, and the segment is shortened to 42 um so that the drop and its body effect cancel that. NB then stays within -6 mV to +5 mV of its former value at the five corners and at ff_hot_hv_high (operating point of the noise bench's deck, 1 uA range). The replica pair is widened with the units, which keeps the units' V_DS at about twice their V_DSAT as before.

At ff_hot_hv_high the output now carries 1.56 nA rms in the 1 uA range, of which the unit's transistor gives 1.29 nA (1.26 nA thermal, 0.29 nA flicker), its resistor 0.87 nA and the cascode 0.07 nA. The noise bench's units share counts each selected unit's transistor and source resistor together, 99% of the power here.

The cascode's headroom grew, because the units' V_DSAT fell by more than the source drop. V(D0) plus the cascode's V_DSAT reads 0.430 V at ss_hot_lv_low (0.466 V before), 0.406 V at ff_hot (0.434 V) and 0.345 V at ff_hot_hv_high (0.363 V), from the same operating points.

## Results

Extracted core, schematic bank, `signoff sim` on the rows named:

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lv_low | ss_hot_lv_low |
|---|---|---|---|---|---|---|
| noise_1u (ppm) | 2500 | 1610 | 1573 | 1608 | 1289 | 1522 |
| noise_10u (ppm) | 1000 | 535 | 522 | 535 | 437 | 508 |
| psrr (%/V) | 10 | 2.85 | 3.18 | 2.81 | 3.48 | 4.33 |
| startup (us) | 20 | 10.18 | 11.26 | 10.16 | 10.60 | 10.74 |
| sink_error (%) | 2 | 0.063 | 0.063 | 0.084 | 0.048 | 0.046 |
| drift_10u, drift_1u (ppm/C) | 400, 500 | 92.0, 90.8 | | 143.6, 143.6 | | |
| line_reg (%/V) | 3 | | | | 0.82 | 0.90 |
| line_slope (%/V) | 3 | | | | 2.60 | 2.63 |
| phase_margin (deg) | 55 | 87.0 | | | 68.4 | 70.2 |

main_tt reads 0.988 at tt, and the sigma of each output's deviation is 0.27% to 0.32% (rows mismatch_out0 to mismatch_out3, 40 samples at tt). The drawn core's phase margin with the new bank as load is 87.0, 88.0 and 83.6 degrees at tt, ss_cold and ff_hot (core_loop in signoff/ztccore.toml).

At the crossings (`signoff sim crossings/ztcbias.toml`):

| Crossing | noise_1u (ppm) | noise_10u (ppm) | sink_error (%) | line_slope (%/V) |
|---|---|---|---|---|
| ss_hot_lv_high | 1936 | 635 | 0.066 | 0.15 |
| ff_hot_hv_high | 2035 | 665 | 0.120 | |
| fs_hot_hv_high | 1927 | 631 | 0.112 | |
| fs_hot_lv_low | | | | 2.77 |
| ff_hot_lv_low | | | | 1.29 |
| tt_cold_lv | | | | 1.51 |
| sf_cold_lv_high | | | | 0.73 |

The local line slope is the row with the least margin left. It rose by 0.1 to 0.3 %/V at ss_cold_lv_low, ss_hot_lv_low and fs_hot_lv_low, where the output leg is shortest of room.
