# Range step with wider units

When the sink units were widened to W/L = 3/3 and given source resistors for their noise (see the note on the units' own noise), the range_peak row (1%) missed at ss_cold_lv_low: a toggle of RANGE0 moved the other outputs by up to 1.097%, against 0.70% with the narrower units (`signoff run signoff/ztcbias.toml`, extracted core, schematic bank). The other four corners read 0.82% to 1.0%.

The charge comes through NC. A range change charges the gates of nine cascodes from NC through the 50 kOhm res_high_po of the switching sink within a few nanoseconds, NC dips, and the cascodes of the other outputs follow it down. Their sources (the unit drains) then discharge into the outputs for those nanoseconds. The wider units doubled the unit drains' capacitance, so the same dip moved twice the charge. With NC on a single 4 pF unit of the filter the dip was large enough to reach 1.1%.

We doubled the NC filter's capacitor to two 4 pF units and halved its resistor to nine segments, which keeps its corner. range_step at ss_cold_lv_low then reads 0.55%, and start-up at ss_cold takes 11.9 us (`signoff sim signoff/ztcbias.toml range_step` and `startup`).
