# adabias datasheet

adabias is a bias current reference for SKY130. A diode-connected nfet_01v8 sets a 10 uA core current through a two-stage op-amp and a resistor pair, and four matched, low-voltage cascoded NMOS sinks copy it. Each sink has its own range pin that selects 10 uA or 1 uA. The current is untrimmed, and a one-time trim of the absolute value is planned as a later addition.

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

Every figure below comes from one `signoff run signoff/ztcbias.toml` and one `signoff run signoff/ztccore.toml` on commit 923e4ee, unless its row names another run. The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high R and C), ff_hot (ff, 125 C, 1.98 V, low R and C), and two crossings kept as corners, ss_cold_lv_low and ss_hot_lv_low (ss, 1.62 V, low R and C, at -40 C and 125 C). A temperature sweep overrides the corner's own temperature, so the two kept crossings read alike in the drift rows and at 27 C. The last column gives the view.

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold_lv_low | ss_hot_lv_low | View |
|---|---|---|---|---|---|---|---|
| Output current over nominal at 0.9 V, every output in both ranges | 0.95 to 1.05 at tt | 0.988 | | | | | extracted core |
| Output current at 27 C and 1.8 V, 10 uA range (reported) | none | 9.88 uA | 8.65 uA | 11.74 uA | 12.79 uA | 12.79 uA | extracted core |
| Sink error from 0.5 V to VDD | 2% | 0.063% | 0.063% | 0.083% | 0.048% | 0.046% | extracted core |
| Drift, 10 uA range (box method, -40 C to 125 C) | 400 ppm/C | 92 | 149 | 144 | 234 | 234 | extracted core |
| Drift, 1 uA range | 500 ppm/C | 91 | 148 | 144 | 235 | 235 | extracted core |
| Drift, 10 uA range, stretch row | 150 ppm/C at tt | 92 | | | | | extracted core |
| Line regulation, 1.62 V to 1.98 V | 3 %/V | 0.26 | 0.50 | 0.57 | 0.82 | 0.90 | extracted core |
| Largest local slope against the supply, 10 mV steps (project row) | 3 %/V | 0.95 | 1.52 | 1.29 | 2.60 | 2.63 | extracted core |
| Supply current, 10 uA range, outputs excluded | 120 uA at tt | 58.6 uA | | | | | extracted core |
| Mismatch, sigma of each output's deviation from the mean (40 samples) | 1.5% | 0.26% to 0.34% | | | | | extracted core |
| Loop phase margin (Tian's method at PG) | 55 deg | 87.0 | 88.0 | 83.6 | 68.4 | 70.2 | extracted core |
| Loop phase margin, drawn cells alone (signoff/ztccore.toml) | 55 deg | 87.0 | 88.0 | 83.6 | | | extracted core |
| Start-up from a 10 us supply ramp | 20 us | 10.2 us | 11.9 us | 10.2 us | 10.9 us | 10.7 us | extracted core |
| Opening of the filters' bypass after the start of the ramp (printed, no row) | none | 33.7 us | 38.8 us | 29.2 us | 25.2 us | 28.6 us | extracted core |
| Start-up branch current once running (project row) | 50 nA | 0.21 nA | 0.003 nA | 7.6 nA | 0.003 nA | 0.011 nA | extracted core |
| Recovery after PG is held low from 10 us to 15 us (project row) | 30 us | 17.9 us | 18.5 us | 17.0 us | 18.5 us | 17.0 us | extracted core |
| Op-amp V_DS - V_DSAT, worst device (project row) | 140 mV | 321 mV | 259 mV | 246 mV | 187 mV | 164 mV | extracted core |
| Supply rejection, peak of abs(dI/I)/dV over 10 Hz to 10 MHz, both ranges (project row) | 10 %/V | 2.79 | 3.11 | 2.77 | 3.41 | 4.29 | extracted core |
| Frequency of that peak | none | 106 kHz | 89 kHz | 126 kHz | 0.32 to 0.35 MHz | 133 kHz | extracted core |
| Output noise over 1 kHz to 10 MHz, 10 uA range (project row) | 1000 ppm | 535 | 522 | 535 | 437 | 508 | .noise, extracted core |
| The same, 1 uA range (project row) | 2500 ppm | 1610 | 1573 | 1608 | 1289 | 1522 | .noise, extracted core |
| Share of the selected units and their source resistors in that noise power, 10 uA and 1 uA ranges | none | 90%, 99% | 90%, 99% | 90%, 99% | 86%, 98% | 89%, 99% | .noise, extracted core |
| Overshoot after a 2% current step into R (project row) | 13% | 0 | 0.001% | 0 | 2.1% | 1.0% | extracted core |
| Peak disturbance of the other outputs when RANGE0 toggles (project row) | 1% | 0.52% | 0.54% | 0.44% | 0.55% | 0.42% | extracted core |
| Time until the other outputs are back within 0.5% (project row) | 1 us | 5 ns | 8 ns | 0 | 6 ns | 0 | extracted core |
| Model against circuit, largest difference over -40 C to 125 C | 2% at tt | 0.46% | 0.44% | 0.43% | 0.32% | 0.32% | model and extracted core |
| Drift, 10 uA range, from the model | none | 95 | 146 | 163 | 243 | 243 | model |

The model rows away from tt come from the runs of `make datasheet` on commit 923e4ee (`signoff sim signoff/ztcbias.toml model --corner C`). `signoff run` binds the model at tt only. The noise figures are estimates from .noise, because ngspice's devices make no noise in a transient.

The drawn cells pass DRC and LVS. Their areas are 2794 um2 (ztc_core), 838 um2 (ztc_res) and 5779 um2 (ztc_opamp). Ten further crossings of the specification's ranges are in doc/crossings.md (`make crossings`, extracted core). Every row that binds every corner holds there.

## Temperature behaviour

The loop solves I R(T) = V_GS(I, T). The textbook form holds the device at its ZTC current and cancels the temperature coefficients of the two resistors against each other. The PDK's resistor pair has no opposite coefficients: in the ngspice models both res_high_po and res_generic_po rise with temperature, and res_high_po's heads carry no coefficient at all. We therefore bias the ZTC device (W/L = 4.15/12) at about three times its ZTC current, where V_GS rises with temperature at the rate of the resistor pair. Eleven res_high_po segments set the value and two res_generic_po segments trim the first-order coefficient.

The model bench fits both halves of that balance at every corner. At tt (`make datasheet`) it reads V_GSF = 0.806 V, alpha = -1.007 mV/K, I_DF = 3.21 uA and m = 1.71 for the device, within 4.6 mV of the simulated V_GS from 4 uA to 18 uA, and R0 = 104.1 kOhm, tc1 = 498 ppm/K and tc2 = 1.16 ppm/K^2 for the pair. At 10 uA the device runs at 3.1 times I_DF. The core current is the ratio of two rising quantities, so what is left is their curvature: the current peaks near 30 C and falls by about 1% towards -40 C and 1.5% towards 125 C (drift.png).

## Spread over corners

The untrimmed current at 27 C and 1.8 V follows the resistor's process corner more than the transistors'. At the five corners it runs from 8.65 uA (ss, high R) to 12.79 uA (ss, low R), against 9.88 uA at tt, and at the ten crossings of doc/crossings.md from 7.96 uA (ff, high R) to 12.71 uA (fs, low R). The untrimmed spread is therefore about -20% to +28% of nominal. The model bench shows where it comes from: R0 moves from 87.8 kOhm (low R) to 117.1 kOhm (high R) while V_GSF moves by 31 mV between ss and ff. The later trim must cover this range.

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
| Total | the supply source | 58.58 | 100% |

The figures come from the branches bench at tt in `make datasheet` on commit 923e4ee (`signoff sim signoff/ztcbias.toml branches --corner tt`). The total is compared with the supply row, which averages from 50 us to 60 us of the supply bench and reads 58.58 uA too. The filters, the bypass and its delay must add no static current, and a new static branch gets its own line here.

The bench carries no row, so `signoff run` does not run it. `make datasheet` runs it at tt, checks that the VDD pins and the branches each add up to the supply current within 0.1% and that the bypass is open in the averaging window, and writes the table to build/datasheet/branches.md with the command that made it.

## Supply rejection and noise

The outputs bias pixel columns and a column ADC, so ripple and noise on an output are common to every column that it feeds. Two benches measure them on every output in both ranges, with the outputs held at 0.9 V:

- psrr: an AC source of 1 V on VDD from 10 Hz to 10 MHz, giving |dI/I|/dV of each output in %/V. The project row psrr holds the peak over that band at 10 %/V at every corner.
- noise: a .noise run of each output current from 1 kHz to 10 MHz. The project rows noise_10u and noise_1u hold the rms noise over that band, relative to the output's DC current, at 1000 ppm and 2500 ppm. ngspice's devices make no noise in a transient, so these figures are estimates from .noise.

At low frequency the loop holds the rejection to a few %/V. Above the loop's crossover the op-amp's output node follows VDD, and MN turns it into a change of PG against VDD (design review, Z1). The RC filters between the reference diode and the sinks' gates (NB and NC) cut that part above their corner. Between the filters' corner and the loop's crossover the rising rejection and the falling filter leave a plateau, which sets the psrr row's figure.

The filter on NB is six res_high_po segments (1.13 MOhm at tt) into three 4 pF MIM units, sized for its kT/C, and the filter on NC is nine segments into two units, each near 10 kHz at tt with the sinks' gates (an estimate from R and C). A transmission gate of LVT devices across each filter's resistor keeps the filters out of the start-up. It opens when a delay of the same kinds of parts (3.4 MOhm into 16 pF from VDD) has run, 25 us to 39 us after the start of the supply ramp at the five corners and 26 us to 49 us at the crossings, and the start-up sense SU restarts the delay whenever it goes high at full supply. Nothing but the bypass touches a filtered node, so no leakage flows through a filter's resistor, and none of these parts draws current once the bypass is open.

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

No row misses at the sign-off corners, and every row that binds every corner also holds at the ten crossings of doc/crossings.md.

Matching in the 1 uA range, where one unit sets each output, is not measured by any bench. The OUT-to-VDD capacitance of a drawn bank, which sets the supply rejection above 10 MHz, cannot be seen on the schematic bank.
