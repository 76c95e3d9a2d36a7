# adabias datasheet

adabias is a bias current reference for SKY130. A diode-connected nfet_01v8 sets a 10 uA core current through a two-stage op-amp and a resistor pair, and four matched, low-voltage cascoded NMOS sinks copy it. Each sink has its own range pin that selects 10 uA or 1 uA. A seven-bit serial trim register sets the resistor of the core, so that the chip's controller can trim the absolute current once after power-up, and a PD pin powers the IP down.

These notes give the figures that the sign-off runs measured, the curves behind them and the model that stands in for the transistors in long records. Every figure names its view: the extracted core means ztc_core, ztc_res and ztc_opamp simulated from their extracted layouts together with the output bank (ztc_bias, ztc_sink) from its schematic, which stays undrawn. signoff calls that mixed view "schematic" in its own reports.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground |
| OUT0 to OUT3 | current sink | output current, into the pin |
| RANGE0 to RANGE3 | CMOS input | 1 selects the 10 uA range (ten units), 0 selects the 1 uA range (one unit) |
| PD | CMOS input | 1 powers the IP down and turns every output off, 0 runs it |
| RSTN | CMOS input | active low, resets the trim register to code 71, the nominal resistor |
| SCK | CMOS input | serial clock of the trim register, up to 50 MHz |
| SDI, SLD | CMOS input | serial data, shifted on the rising edge of SCK, and load of the shifted code into the trim register |
| SDO | CMOS output | last bit of the shift register, launched on the falling edge of SCK |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Output voltage OUTk | 0.5 | 0.9 | VDD | V |
| Range pin levels | VSS | | VDD | V |

The benches hold every output at 0.9 V unless they sweep it, and drive the range pins through 1 kOhm.

## Figures

Every figure below comes from one `signoff run signoff/ztcbias.toml` and one `signoff run signoff/ztccore.toml` on commit 1f12b56, unless its row names another run. The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high R and C), ff_hot (ff, 125 C, 1.98 V, low R and C), and two crossings kept as corners, ss_cold_lv_low and ss_hot_lv_low (ss, 1.62 V, low R and C, at -40 C and 125 C). A temperature sweep overrides the corner's own temperature, so the two kept crossings read alike in the drift rows and at 27 C. Every locked row runs untrimmed, with the trim register held in reset at code 71. The last column gives the view.

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold_lv_low | ss_hot_lv_low | View |
|---|---|---|---|---|---|---|---|
| Output current over nominal at 0.9 V, every output in both ranges | 0.95 to 1.05 at tt | 0.988 | | | | | extracted core |
| Output current at 27 C and 1.8 V, 10 uA range, untrimmed (reported) | none | 9.88 uA | 8.65 uA | 11.74 uA | 12.78 uA | 12.78 uA | extracted core |
| Sink error from 0.5 V to VDD | 2% | 0.063% | 0.063% | 0.083% | 0.048% | 0.046% | extracted core |
| Drift, 10 uA range (box method, -40 C to 125 C) | 400 ppm/C | 88 | 145 | 145 | 238 | 238 | extracted core |
| Drift, 1 uA range | 500 ppm/C | 87 | 144 | 145 | 239 | 239 | extracted core |
| Drift, 10 uA range, stretch row | 150 ppm/C at tt | 88 | | | | | extracted core |
| Line regulation, 1.62 V to 1.98 V | 3 %/V | 0.29 | 0.53 | 0.52 | 0.86 | 0.83 | extracted core |
| Largest local slope against the supply, 10 mV steps (project row) | 3 %/V | 1.00 | 1.56 | 1.23 | 2.65 | 2.54 | extracted core |
| Supply current, 10 uA range, outputs excluded | 120 uA at tt | 58.6 uA | | | | | extracted core |
| Mismatch, sigma of each output's deviation from the mean, 10 uA range (40 samples) | 1.5% | 0.31% to 0.35% | | | | | extracted core |
| Loop phase margin (Tian's method at PG) | 55 deg | 86.1 | 87.1 | 82.9 | 67.7 | 69.8 | extracted core |
| Start-up from a 10 us supply ramp | 20 us | 10.2 us | 11.9 us | 10.2 us | 10.9 us | 10.7 us | extracted core |
| Start-up after a power cycle, VDD at 0 V for 20 us between two 10 us ramps (project row) | 20 us | 10.2 us | 9.9 us | 10.2 us | 9.9 us | 10.9 us | extracted core, register at transistor level |
| The same, VDD at 0 V for 1 ms (project row) | 20 us | 10.2 us | 10.2 us | 10.2 us | 9.9 us | 10.8 us | extracted core, register at transistor level |
| Power-cycle records with the bypass still closed when the supply falls (project row, signoff run on commit dd8dda0) | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, register at transistor level |
| Start-up branch current once running (project row) | 50 nA | 0.21 nA | 0.003 nA | 7.6 nA | 0.003 nA | 0.011 nA | extracted core |
| Recovery after PG is held low from 10 us to 15 us (project row) | 30 us | 17.2 us | 18.5 us | 16.3 us | 18.5 us | 17.0 us | extracted core |
| Op-amp V_DS - V_DSAT, worst device (project row) | 140 mV | 321 mV | 259 mV | 246 mV | 188 mV | 164 mV | extracted core |
| Supply rejection, peak of abs(dI/I)/dV over 10 Hz to 10 MHz, both ranges (project row) | 10 %/V | 2.78 | 3.10 | 2.75 | 3.40 | 4.28 | extracted core |
| Output noise over 1 kHz to 10 MHz, 10 uA range (project row) | 1000 ppm | 535 | 522 | 535 | 437 | 508 | .noise, extracted core |
| The same, 1 uA range (project row) | 2500 ppm | 1610 | 1573 | 1608 | 1289 | 1522 | .noise, extracted core |
| Overshoot after a 2% current step into R (project row) | 13% | 0 | 0.001% | 0 | 2.5% | 1.2% | extracted core |
| Peak disturbance of the other outputs in the 10 uA range when RANGE0 toggles with 1 ns edges (project row) | 1% | 0.53% | 0.55% | 0.45% | 0.56% | 0.43% | extracted core |
| Time until the other outputs are back within 0.5% (project row) | 1 us | 5 ns | 8 ns | 0 | 6 ns | 0 | extracted core |
| Larger of V(NB) - V(NBD) and V(NC) - V(NCD) at 125 C (project row, open) | 50 uV | 746 uV | 649 uV | 1010 uV | 495 uV | 495 uV | extracted core |
| Supply current in power-down, from the transient (project rows) | 100 nA at tt, 2 uA | 2.6 nA | 1.2 nA | 1256 nA | 0.69 nA | 38 nA | extracted core, register at transistor level |
| Largest output current in power-down (project row) | 1 nA at tt | 0.011 nA | | | | | extracted core |
| Wake-up from PD falling, every output within 5% (project row) | 20 us | 3.3 us | 9.0 us | 1.8 us | 3.5 us | 2.2 us | extracted core |
| Mode changes that do not end live (project row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |
| Trimmed code at 27 C and 1.8 V | none | 74 | 101 | 35 | 14 | 14 | extracted core |
| Trimmed current against ideal, every output in both ranges (project row) | 1% | 0.22% | 0.13% | 0.07% | 0.05% | 0.05% | extracted core |
| Drift at the trimmed code, 10 uA range (project row) | 120 ppm/C | 81 | 82 | 89 | 76 | 76 | extracted core |
| Drift at the trimmed code, 1 uA range | none | 80 | 82 | 88 | 76 | 76 | extracted core |
| Largest step between neighbouring codes (project row) | 1% | 0.59% | 0.58% | 0.60% | 0.58% | 0.58% | extracted core |
| Codes where the current does not rise (project row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |
| Output current at code 0 and code 127, 10 uA range | none | 7.37, 13.26 uA | 6.49, 11.54 uA | 8.70, 15.86 uA | 9.49, 17.19 uA | 9.49, 17.19 uA | extracted core |
| Sum of the switches' on-resistance at code 127 (project row at ss_hot_lv_low) | 150 Ohm | 88 Ohm | 86 Ohm | 108 Ohm | 86 Ohm | 136 Ohm | extracted core |
| Line regulation at code 0, 127 and the trimmed code | none | 0.15, 3.24, 0.32 %/V | 0.06, 2.70, 1.18 %/V | 0.54, 3.92, 0.56 %/V | 0.07, 6.15, 0.14 %/V | 0.67, 7.53, 0.69 %/V | extracted core |
| Settling after the serial load, against DC at the code (project row) | 0.2% | 0.00001% | 0.002% | 0.00001% | 0.000002% | 0.000002% | extracted core, register in XSPICE |
| Excursion after the load outside the move, in trim steps (project row) | 1 | 0.00001 | 0.0008 | 0.0002 | 0.001 | 0.001 | extracted core, register in XSPICE |
| Model against circuit, largest difference over -40 C to 125 C | 2% at tt | 0.46% | 0.44% | 0.43% | 0.32% | 0.32% | model and extracted core |
| Drift, 10 uA range, from the model | none | 92 | 143 | 164 | 246 | 246 | model |

The model rows away from tt come from the runs of `make datasheet` on commit 111827a (`signoff sim signoff/ztcbias.toml model --corner C`), before the ramp sense of the release delay, which is off in every DC analysis. `signoff run` binds the model at tt only. The rows of the register's logic and flow hold at one corner: no mismatch and no unknown output in the logic bench, setup slack 4.61 ns and hold slack 0.25 ns at 50 MHz, and no routing or antenna violation (see Trim register below). The noise figures are estimates from .noise, because ngspice's devices make no noise in a transient. Outputs in the 1 uA range, and every output when the RANGE edge is slow (100 ns), are disturbed by more than 1% by a range change. The line regulation at code 127 exceeds the specification's 3 %/V at four corners, where code 127 sets 15.9 uA to 17.2 uA and leaves the mirror no room at 1.62 V. No corner trims near that code, and the line rows hold at the trimmed code.

The drawn cells pass DRC and LVS, and signoff/ztccore.toml holds the core's own phase margin (82.9 to 87.1 degrees on the drawn cells alone). Their areas are 2794 um2 (ztc_core), 2292 um2 (ztc_res, with the trim) and 5780 um2 (ztc_opamp). Ten further crossings of the specification's ranges are in doc/crossings.md (`make crossings`, extracted core).

## Temperature behaviour

The loop solves I R(T) = V_GS(I, T). The textbook form holds the device at its ZTC current and cancels the temperature coefficients of the two resistors against each other. The PDK's resistor pair has no opposite coefficients: in the ngspice models both res_high_po and res_generic_po rise with temperature, and res_high_po's heads carry no coefficient at all. We therefore bias the ZTC device (W/L = 4.15/12) at about three times its ZTC current, where V_GS rises with temperature at the rate of the resistor pair. Nine res_high_po segments and the res_high_po trim segments in series at the code set the value, and two res_generic_po segments trim the first-order coefficient.

The model bench fits both halves of that balance at every corner. At tt (`make datasheet` on commit 111827a) it reads V_GSF = 0.806 V, alpha = -1.007 mV/K, I_DF = 3.21 uA and m = 1.71 for the device, within 4.6 mV of the simulated V_GS from 4 uA to 18 uA, and R0 = 104.1 kOhm, tc1 = 496 ppm/K and tc2 = 1.14 ppm/K^2 for the pair at the reset code. At 10 uA the device runs at 3.1 times I_DF. The core current is the ratio of two rising quantities, so what is left is their curvature: the current peaks near 30 C and falls by about 1% towards -40 C and 1.5% towards 125 C (drift.png).

## Spread over corners

The untrimmed current at 27 C and 1.8 V follows the resistor's process corner more than the transistors'. At the five corners it runs from 8.65 uA (ss, high R) to 12.78 uA (ss, low R), against 9.88 uA at tt, and at the ten crossings of doc/crossings.md from 7.96 uA (ff, high R) to 12.71 uA (fs, low R). The untrimmed spread is therefore about -20% to +28% of nominal. The trim brings every corner and every crossing within 0.26% of 10 uA (codes 14 to 116). The model bench shows where it comes from: R0 moves from 87.8 kOhm (low R) to 117.1 kOhm (high R) while V_GSF moves by 31 mV between ss and ff. The trim covers this range.

## Trim

Seven binary res_high_po segments at the VSS end of ztc_res are each shorted by an nfet_01v8 switch (W/L = 60/0.15) whose gate is a bit of the trim register. Code 0 puts every segment in series and gives 1.25 times the nominal resistor R0, and code 127 shorts them all and gives 0.80 R0. A rising code lowers the resistor, so the current rises with the code, roughly as R to the power -1.35. Each segment is 2^k steps of about 360 Ohm (0.35% of R0) plus one switch's on-resistance at tt, so the weights stay binary with the switches in. The reset code 71 gives R0 at tt and 27 C within 0.01% (104 099 Ohm against 104 108 Ohm for the resistor before the trim, from one ngspice op of each with 10 uA forced in, on the kit models that signoff uses at tt), so every locked row runs untrimmed. From -40 C to 125 C the resistor rises by 9.02% at code 71 against 9.07% before the trim. The segments are res_high_po, like the body they replace, so the resistor pair keeps its coefficient at every code.

The trim bench (`signoff sim signoff/ztcbias.toml trim --corner C`, trim/bench.py) builds the IP from its cells with the code on a source. At each corner it sweeps all 128 codes at 27 C and 1.8 V and takes the code whose mean output is nearest 10 uA, then measures that code's error in both ranges, the line regulation at codes 0, 127 and the trimmed code, the switches' on-resistance at code 127, and the drift at the trimmed code and at code 71. It then runs the whole IP with the register at 27 C and 1.8 V. The register is released from reset at 15 us, the found code is shifted in at 1 MHz from 60 us and loaded at 67 us, and two outputs in each range are compared with their DC currents at that code over the last 10 us of a 250 us record.

At every corner the trimmed current lies within 0.22% of ideal, against 1%, and the trimmed drift in the 10 uA range is 76 to 89 ppm/C, against 145 to 238 ppm/C untrimmed. The steps are 0.58% to 0.60% of the current and never fall. At the ten crossings of doc/crossings.md (`make crossings` on commit 1f12b56) the trim lands within 0.06% to 0.26% at codes 15 to 116, the steps stay at 0.57% to 0.60%, and the trimmed drift is 78 to 101 ppm/C beside 81 to 218 ppm/C untrimmed in the drift bench. The trim bench's own untrimmed sweep at ff_hot and at ff_cold_hv_low reads 296 ppm/C at code 71 where the drift bench reads 145 ppm/C: at ff and -40 C the solver finds two DC states of NB, 2.7 mV apart, in the two decks (doc/notes/trim-bench-second-state.md). The trimmed drift at ff_hot is 89 ppm/C in both decks' runs, and which state the chip takes from power-up at ff, -40 C is not yet settled by a transient.

Fixed-seed mismatch at tt over 20 samples (`signoff sim mismatch/ztcbias.toml trim --corner tt -j 3` on commit 111827a) gives the spread below. signoff prints each figure over the samples with the four outputs pooled, and its sigma. That run's configuration also held four rows of a statistic on these figures, which signoff could not reduce because the bench prints one value an output; the configuration now holds one row on the code, which only asks for the samples.

| Figure over 20 samples at tt, four outputs pooled | Least | Greatest | Sigma |
|---|---|---|---|
| Trimmed code | 66 | 83 | 4.6 |
| Drift at the trimmed code, 10 uA range | 79 ppm/C | 141 ppm/C | 16 ppm/C |
| Drift at the trimmed code, 1 uA range | 79 ppm/C | 147 ppm/C | 17 ppm/C |
| Drift untrimmed (code 71), 10 uA range | 79 ppm/C | 122 ppm/C | 11 ppm/C |
| Drift untrimmed (code 71), 1 uA range | 75 ppm/C | 135 ppm/C | 12 ppm/C |
| Trimmed current against ideal, both ranges | 0.32% | 2.77% | 0.54% |
| Largest step between neighbouring codes | 0.61% | 0.89% | 0.08% |
| Codes where the current does not rise | 0 | 4 | 0.9 |

Mismatch moves the current mostly through the op-amp's offset and the ZTC device, not through the resistor, so trimming the resistor back to 10 uA moves the compensation away from its balance: the trimmed drift spreads wider than the untrimmed one at tt, and some samples exceed the 120 ppm/C that the trim_drift row holds at the corners. The trim error under mismatch includes each output's own mismatch, up to 1.3% sigma in the 1 uA range, which one code shared by the four outputs cannot remove. The segments of the two lowest bits are short pieces in parallel, and their mismatch lets up to four codes step down in a sample, although no step falls at any corner. The serial-load transient is a separate deck, whose mismatch draw differs from that of the DC decks, so its settling figure under mismatch (0.38% to 4.3%) compares two different samples and says nothing about the load.

## Power-down

PD high pulls PG to VDD, turns off the op-amp's bias floor and the start-up, holds drive, IBIAS and the tail of the op-amp at VSS and stage1 at VDD, and pulls NB and NC to VSS on the source side of their filters (NBD and NCD) with the bypasses closed. In the sinks PD opens every unit's drain and holds the gate lines. The release delay of the bypass is discharged and cut from VDD, so it restarts when PD falls. The start-up sense SU also pulls stage1 down on wake, because stage1 would otherwise fall from VDD through the starved input pair.

The pd bench (`signoff sim signoff/ztcbias.toml pd --corner C`) runs the register on the kit's transistor-level cells, so the idle current includes its leakage. It averages the supply current from 80 us to 100 us after PD rises and measures the wake-up from PD falling. At tt the supply draws 2.6 nA in power-down, and at ff_hot 1.26 uA, about 0.9 uA of it in the range decoders of the four sinks. The register on transistor-level cells adds about 55 nA at ff_hot against its event-driven view (1185 nA with the event-driven view, `signoff sim signoff/ztcbias.toml pd --corner ff_hot` on commit 8764914), well below the 0.5 uA that its Liberty gives at ff, 100 C. We have not traced that difference. 1 us after PD rises the supply still carries 1.4 uA to 3.9 uA while the nodes discharge, and drive sits at 8 mV to 38 mV. Three mode changes end live at every corner: a PD pulse of 100 ns, PD held high through the supply ramp and released at 20 us, and PD released at 5 us during the ramp.

## Trim register

| Register | Width | Reset | Clocked on |
|---|---|---|---|
| shift register | 7 | 0 | rising SCK, SLD low |
| TRIM | 7 | 71 | rising SCK, SLD high |
| SDO flop | 1 | 0 | falling SCK |

SDI enters MSB first. SDO is launched on the falling edge of SCK, so that a chain of IPs tolerates half a period of skew. The logic bench checks the register against a reference model with random and corner writes, read-back through SDO, resets, and two registers in a chain with SCK 1 ns late at the second, and it found no mismatch and no unknown output. The stock OpenROAD flow (sky130hd, 29 cells before its buffers) closes at 50 MHz with 4.61 ns of setup slack and 0.25 ns of hold slack, each Liberty corner loaded alone with a 5% derate, and no routing or antenna violation. The flow reports the cells' leakage as 0.06 nW to 0.66 nW at -40 C and 517 nW to 987 nW at 100 C, the Liberty's hottest.

## Supply current by branch

The supply row takes everything that VDD delivers in the 10 uA range with every output held at 0.9 V. The output currents come from the outputs' own sources, so they are not part of it. The branches bench (benches/branches.sp) splits that current. It builds ztcbias from its cells as spice/ztc_ref.spice and spice/ztcbias.spice do, with the same wire estimates, and puts a zero-volt ammeter in every cell's VDD pin and in every net that leaves ztc_core for another cell. Each ammeter is averaged from 190 us to 200 us of a transient that starts with the 10 us supply ramp, long after the filters' bypass has opened and the release delay has charged.

The extraction renumbers the core's devices, so no leg inside ztc_core can be probed by name. The Z leg is therefore the remainder: ztc_core's VDD current less the five nets that leave the cell (PG, R, IOUT, IAMP, ICAS). That line also carries the start-up and the core's leakage. The start-up's own current comes from copies of its pull-up and PG pull-down held at the real devices' node voltages, as in the supply bench.

| Branch | Ammeter | Current at tt (uA) | Share |
|---|---|---|---|
| Master on PG, sunk by MN | PG, ztc_core to ztc_opamp's OUT | 9.81 | 16.7% |
| Z leg, with the start-up and leakage (remainder) | ztc_core's VDD less its five outputs | 9.92 | 16.9% |
| R leg | R, ztc_core to ztc_res | 9.92 | 16.9% |
| Output leg | IOUT, ztc_core to ztc_bias | 9.88 | 16.9% |
| Cascode bias leg | ICAS, ztc_core to ztc_bias | 5.00 | 8.5% |
| Op-amp stages | ztc_opamp's VDD | 11.21 | 19.1% |
| Op-amp bias floor | IAMP, ztc_core to ztc_opamp | 2.85 | 4.9% |
| Start-up, included in the remainder above | copies of its two devices | 0.0002 | 0.0% |
| Filters' bypass and its release delay | ztc_bias's VDD | 0.00001 | 0.0% |
| Four sinks (range decoders, dumps) | the sinks' VDD | 0.0014 | 0.0% |
| Total | the supply source | 58.59 | 100% |

The figures come from the branches bench at tt in `make datasheet` on commit 111827a (`signoff sim signoff/ztcbias.toml branches --corner tt`). The total is compared with the supply row, which averages from 50 us to 60 us of the supply bench and reads 58.60 uA against the branches' 58.59 uA. The filters, the bypass and its delay must add no static current, and a new static branch gets its own line here.

The bench carries no row, so `signoff run` does not run it. `make datasheet` runs it at tt, checks that the VDD pins and the branches each add up to the supply current within 0.1% and that the bypass is open in the averaging window, and writes the table to build/datasheet/branches.md with the command that made it.

## Supply rejection and noise

The outputs bias pixel columns and a column ADC, so ripple and noise on an output are common to every column that it feeds. Two benches measure them on every output in both ranges, with the outputs held at 0.9 V:

- psrr: an AC source of 1 V on VDD from 10 Hz to 10 MHz, giving |dI/I|/dV of each output in %/V. The project row psrr holds the peak over that band at 10 %/V at every corner.
- noise: a .noise run of each output current from 1 kHz to 10 MHz. The project rows noise_10u and noise_1u hold the rms noise over that band, relative to the output's DC current, at 1000 ppm and 2500 ppm. ngspice's devices make no noise in a transient, so these figures are estimates from .noise.

At low frequency the loop holds the rejection to a few %/V. Above the loop's crossover the op-amp's output node follows VDD, and MN turns it into a change of PG against VDD (design review, Z1). The RC filters between the reference diode and the sinks' gates (NB and NC) cut that part above their corner. Between the filters' corner and the loop's crossover the rising rejection and the falling filter leave a plateau, which sets the psrr row's figure.

The filter on NB is six res_high_po segments (1.13 MOhm at tt) into three 4 pF MIM units, sized for its kT/C, and the filter on NC is nine segments into two units, each near 10 kHz at tt with the sinks' gates (an estimate from R and C). A transmission gate of LVT devices across each filter's resistor keeps the filters out of the start-up. It opens when a delay of the same kinds of parts (3.4 MOhm into 8 pF from VDD) has run, 27 us to 42 us after the start of the supply ramp at the five corners (28 us to 47 us at the crossings). Nothing discharges the delay's capacitor while the supply is off, so a ramp sense (8 pF of MIM from VDD with a 1.9 MOhm bleed, through two inverters) holds it at VSS through every supply ramp, and the start-up sense SU restarts the delay whenever it goes high at full supply. After a power cycle the outputs therefore settle as after the first ramp (cycle bench). A slower second ramp after 20 us off still clears the delay early in the ramp: the outputs settle 22.9 us (tt) and 28.4 us (ss_cold) after the start of a 30 us ramp, and 67 us and 82 us after the start of a 100 us ramp, before the supply has reached its final value (a variant of the cycle bench, `signoff sim` on commit 1f12b56, with no row). On NB nothing but the bypass touches the filtered node. NC also feeds the sinks' range decoders, whose junctions leak 0.5 mV to 1 mV across its resistor at 125 C (an open item). None of these parts draws current once the bypass is open.

The output's own selected units set a noise floor that no filter on NB lowers (design review, X3). Each unit (nfet_01v8, W/L = 3/3) therefore carries a res_high_po of about 43 kOhm in its source, which about halves its channel noise power, so that the 1 uA range meets its row even at the hot crossings with high R, where the untrimmed units run at 0.77 uA. The noise plot draws that share at tt as a dotted line. In the 1 uA range one unit carries the whole output, so the floor is most of the output's noise.

## Model

model/ztc_ref.va is a Verilog-A model of one output's current against temperature, compiled with OpenVAF. It solves the loop's equation with V_GS in the form of Filanovsky and Najafizadeh ("Zeroing in On a Zero-Temperature Coefficient Point", Section II, equation 6),

    V_GS = V_GSF + alpha T (1 - sqrt((I / I_DF) / (T / T0)^(2 - m)))

and R(T) = R0 (1 + tc1 dT + tc2 dT^2), and scales the core current by the gain from the core to the output, g0 (1 + g1 dT + g2 dT^2), with one set of g for each output and range. The positive root of the quadratic in sqrt(I) is the running state; the zero-current state is left to the start-up circuit.

The model bench (`signoff sim signoff/ztcbias.toml model --corner C`, part of `signoff run` at tt) takes every parameter from block simulations of the same netlists that the other benches use, at the same corner:

- V_GSF, alpha, I_DF and m from ztc_core with PG at the supply and a current of 4 uA to 18 uA forced into Z, at six temperatures. The off mirror units of the Z leg leak into the diode (16 nA at tt and 80 nA at ff, 125 C), so the R leg's units, held at V(Z), measure that leakage and the fit adds it to the forced current.
- R0, tc1 and tc2 from ztc_res carrying 10 uA from -40 C to 125 C.
- The gains from ztc_core, ztc_bias and the four ztc_sink with Z and R held at the model's V_GS and PG swept, read where the R leg carries the model's core current, at six temperatures in each range.

It then builds the model with OpenVAF, runs it and the whole circuit's drift sweep, and prints the largest difference. At tt the largest difference is 0.46% in every output and range, against the specification's 2%. At the other four corners it is 0.32% to 0.44%. At tt the model reads high over the whole range, by 0.06% at -40 C and by up to 0.46% near 80 C (model_check.png).

The model's gain comes from the bank's own simulation, so it follows a change in the bank. With the planted fault bias_diode_nine_units (a reference diode of nine units) the model bench at tt read a gain of 1.1053 in place of 0.9957 and a current of 11.006 uA in place of 9.915 uA at 27 C (`signoff sim signoff/ztcbias.toml model --corner tt` on commit 923e4ee and on a copy of it with the fault's patch applied). In the patched copy the whole circuit's temperature sweep settled in the zero-current state after its operating point failed gmin stepping, so the difference from the model read 5.3e6 % there.

The model takes the trim code as the parameters code (the loaded code), code0 (71, the reset code) and step (3.535e-3 of R0 a code, from the trim's span of 1.25 R0 to 0.80 R0), and scales R0 by 1 - step (code - code0). The model bench fits it at the reset code, which gives R0, so its figures above hold for the untrimmed IP. tests/test_model.py checks the scaled model against the same loop solved in Python at codes 0, 71 and 127.

The model omits mismatch, the output's compliance (it is an ideal sink, valid from 0.5 V to the supply), line regulation and every dynamic effect. The records from it below say so.

## Curves

Each plot is made by `make datasheet` (scripts/datasheet.py) from the benches' own output files, and its caption names the `signoff sim` command, the corners and the view. The runs behind them simulated the same circuits, benches and layout as the table's run. They show OUT0; the other outputs carry the same nominal current.

Output current against temperature at the five corners, extracted core:

![Output current against temperature](plots/drift.png)

The model's record over the same corners in 1 C steps (model):

![Model output current against temperature](plots/model.png)

Model against circuit at tt (model and extracted core):

![Model against circuit](plots/model_check.png)

Output current against supply, extracted core:

![Output current against supply](plots/line.png)

Output current against output voltage from 0.5 V to the supply in both ranges, extracted core:

![Output current against output voltage](plots/outputs.png)

Start-up after a 10 us supply ramp, extracted core:

![Start-up](plots/startup.png)

Supply rejection of OUT0 at the five corners in both ranges, with the psrr row's limit, extracted core:

![Supply rejection](plots/psrr.png)

Current noise density of OUT0 over its DC current at the five corners in both ranges, with the rms over 1 kHz to 10 MHz and the part from the output's own units with their source resistors at tt (.noise estimate, extracted core):

![Current noise](plots/noise.png)

Loop gain and phase by Tian's method at PG, tt, extracted core:

![Loop gain and phase](plots/loop.png)

The drawn core (layout/ztc_ref.tcl):

![Drawn core](plots/layout.png)

## Open items

One project row misses at the sign-off corners: filter_offset, where NC sits 0.50 mV to 1.01 mV below its source at 125 C. The range decoders of the sinks hang on the filtered NC, and their junctions leak through its 1.7 MOhm. Four attempts are recorded in signoff/pending and doc/notes/bank-nc-filter-leakage.md. The offset moves only cascode gates, and every drift and output row holds with it. At the ten crossings of doc/crossings.md it reads 0.46 mV to 1.60 mV, and every other row that binds every corner holds there.

At ff and -40 C the solver finds two DC states of NB, 2.7 mV apart, depending on the deck (the trim bench's untrimmed drift at ff_hot reads 296 ppm/C where the drift bench reads 145 ppm/C). No transient has yet shown which one the chip takes from power-up there.

Under mismatch at tt the trim is not monotonic in every sample (up to four codes step down, from the short pieces of the two lowest bits), and the trimmed drift reaches 141 ppm/C in the 10 uA range, above the 120 ppm/C that trim_drift holds at the corners (see Trim). No row binds either under mismatch.

Matching in the 1 uA range, where one unit sets each output, is bound by no row. A fixed-seed run of 20 samples at tt (`signoff sim signoff/ztcbias.toml match --corner tt --samples 20 --at range_level=0` on commit a263a0f) gives a sigma of each output's deviation from the four-output mean of 0.69% to 1.30%. The OUT-to-VDD capacitance of a drawn bank, which sets the supply rejection above 10 MHz, cannot be seen on the schematic bank.
