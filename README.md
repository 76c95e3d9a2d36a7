# adabias: ZTC bias current reference for SKY130

adabias is the bias current reference of an image-sensor chip. A diode-connected nfet_01v8 runs at a bias where its gate-source voltage follows temperature, a two-stage Miller op-amp forces that voltage across a series pair of res_high_po and res_generic_po, and a PMOS mirror feeds the resulting 10 uA core current to the device, the resistor and an output leg. Four matched, low-voltage cascoded NMOS sinks copy the output leg, and each sink has its own range pin for 10 uA or 1 uA. The supply is 1.62 V to 1.98 V and the junction range is -40 C to 125 C. Everything is transistors on the PDK under `$PDK_ROOT`.

```
 VDD --+------------+------------+------------+------------+-------------
   ztc_core: PMOS mirror on PG (master, Z, R, output, cascode bias), start-up, bias floor
       | Z          | R          | IOUT       | IAMP       | ICAS         SU
   ZTC diode    ztc_res        ztc_bias     ztc_opamp    ztc_bias         |
   nfet_01v8    high_po +      NMOS diode   bias diode   cascode bias     |
                generic_po     (10 units)                   |            |
       +-- INP - ztc_opamp - INN --+  |                      |            |
                    |                 +- RC filter, bypass --+- release delay
                    |                         | NB, NC
                    | OUT: MN sinks the master on PG   4 x ztc_sink (OUTk, RANGEk)
```

## Principle

The loop solves I R(T) = V_GS(I, T). In the notation of Filanovsky and Najafizadeh ("Zeroing in On a Zero-Temperature Coefficient Point", Section II, equation 7), V_GS = V_GSF + alpha_T T (1 - sqrt(I/I_DF)).

The textbook form holds the device at its ZTC current and cancels the resistor pair's coefficients against each other. That is not possible in this PDK: the ngspice models give res_high_po about +8.7% and res_generic_po about +15% from -40 C to 125 C, both positive, and res_high_po's heads carry no coefficient at all. We therefore bias the ZTC device (W/L = 4.15/12) at about three times its ZTC current (3.1 times at tt by the model bench's fit), where V_GS rises with temperature at the rate of the resistor pair. The long channel puts V_GS about 0.1 V lower than a short one at the same coefficient, which leaves the mirror its headroom at 1.62 V with slow transistors and low resistors. Nine res_high_po segments and the res_high_po trim segments in series at the code set the value, and two res_generic_po segments trim the first-order coefficient. Every segment is its own instance at its drawn length, because the heads set part of the coefficient.

The op-amp does not drive PG itself. Its second stage drives an nfet_01v8 (MN) that sinks the current of four diode-connected mirror units on PG (the master), so PG sits one unit's gate drive below VDD and no op-amp device shares that small room at 125 C with fast or slow PMOS. The input pair is degenerated with res_high_po, because the loads need more current than the pair's transconductance may have. The op-amp takes its bias from a fixed pull-up in ztc_core (MBF, 2.9 uA at tt), never from the mirror on PG.

Above the loop's crossover the op-amp's output node follows VDD, so the core's output leg carries supply ripple, and the op-amp's noise near the crossover arrives with it. Both reach the outputs through the sinks' gate lines. ztc_bias therefore feeds NB and NC through RC low-passes of res_high_po and MIM to VSS (1.13 MOhm and 12 pF of MIM on NB, 1.7 MOhm and 8 pF on NC, each near 10 kHz at tt with the sinks' gates by estimate from R and C), with the corner set from the rejection curve: between the loop's gain corner and its crossover the unfiltered rejection rises as fast as a first-order filter falls, so the filtered peak stays near the unfiltered value at the filter's corner. The capacitor on NB is sized for its kT/C. What remains of an output's noise is its own selected units' channel noise, which no filter removes. Each 1 uA unit (nfet_01v8, W/L = 3/3) therefore carries a res_high_po of about 43 kOhm in its source, which about halves its channel noise power at the hot crossings with high R, where the untrimmed units run at 0.77 uA. The unit is wide enough that its lower V_GS gives the source drop back, so NB, which is also the core's IOUT, stays where the core's output leg needs it. A transmission gate across each filter's resistor keeps the filters out of the start-up. It opens after a delay built from the filter's own kinds of resistor and capacitor, so that it tracks the filters over corners, and the delay restarts whenever the start-up sense SU of ztc_core goes high at full supply. Nothing discharges the delay's capacitor while the supply is off, so a ramp sense (MIM from VDD with a res_high_po bleed) holds it at VSS through every supply ramp, and the delay starts from VSS after a power cycle too. On NB nothing but the bypass touches the filtered node, so almost no leakage flows through the filter's resistor. NC also feeds the range decoders of the sinks, whose junction leakage at 125 C drops 0.5 mV to 1 mV across its resistor (an open item, see Results).

## Blocks and pins

| Cell | Form | Contents |
|---|---|---|
| ztc_opamp | xschem, drawn | two-stage Miller op-amp, nfet_01v8_lvt pair degenerated with res_high_po, pfet_01v8_lvt loads, MIM Miller capacitor with nulling resistor, output device MN, power-down switches and the pull-down of stage1 on wake |
| ztc_res | xschem (written by scripts/gen_ztc_res.py), drawn | resistor pair drawn segment by segment, seven-bit trim of res_high_po segments at the VSS end with an nfet_01v8 switch across each, end dummies |
| ztc_core | xschem, drawn | ZTC device, pfet_01v8_lvt mirror with its diode master, start-up with its sense SU brought out, output-leg drop resistor, op-amp bias floor, power-down switches |
| ztc_bias | xschem (written by scripts/gen_bank.py) | ten-unit reference diode with cascode, NC replica, RC filters on NB and NC with their bypass, its release delay and the delay's ramp sense, power-down pull-downs on the source side of the filters |
| ztc_sink | xschem (written by scripts/gen_bank.py) | ten source-degenerated units with cascodes, nine steered between OUT and a dump, range decoder, power-down switches |
| ztc_ref | spice/ztc_ref.spice | ztc_core, ztc_res, ztc_opamp |
| ztc_trim | rtl/ztc_trim.sv, synthesised | seven-bit serial trim register |
| ztcbias | spice/ztcbias.spice | ztc_ref, ztc_bias, four ztc_sink, ztc_trim (top level) |

| Pin | Function |
|---|---|
| VDD, VSS | 1.62 V to 1.98 V supply and ground |
| OUT0 to OUT3 | sink outputs, hold their current from 0.5 V to VDD |
| RANGE0 to RANGE3 | CMOS level, 1 selects 10 uA, 0 selects 1 uA |
| PD | CMOS level, 1 powers the IP down and turns every output off, 0 runs it |
| RSTN | active low, asynchronous reset of the trim register to code 71 |
| SCK, SDI, SLD | serial write of the trim register |
| SDO | serial output of the trim register, for read-back and chaining |

## Results

Every figure below comes from one `signoff run signoff/ztcbias.toml` and one `signoff run signoff/ztccore.toml` on commit 1f12b56. doc/datasheet.md gives the same figures with their curves and the model's agreement away from tt. ztc_core, ztc_res and ztc_opamp are simulated from their extracted layouts and ztc_bias and ztc_sink from their schematics with junction areas and estimated wire loads; signoff calls that mixed view "schematic" because the bank is not drawn. The five corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high R and C), ff_hot (ff, 125 C, 1.98 V, low R and C) and two crossings kept as corners: ss_cold_lv_low and ss_hot_lv_low (ss, low R and C, 1.62 V, at -40 C and 125 C). The specification's rows run untrimmed, at the reset code 71.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lv_low | ss_hot_lv_low |
|---|---|---|---|---|---|---|
| Output current over nominal at 0.9 V, both ranges | 0.95 to 1.05 at tt | 0.988 | | | | |
| Output current at 27 C and 1.8 V, 10 uA range, untrimmed (reported) | none | 9.88 uA | 8.65 uA | 11.74 uA | 12.78 uA | 12.78 uA |
| Sink error, 0.5 V to VDD | 2% | 0.06% | 0.06% | 0.08% | 0.05% | 0.05% |
| Drift, 10 uA range (box method) | 400 ppm/C | 88 | 145 | 145 | 238 | 238 |
| Drift, 1 uA range (box method) | 500 ppm/C | 87 | 144 | 145 | 239 | 239 |
| Drift stretch row, 10 uA range | 150 ppm/C at tt | 88 | | | | |
| Line regulation, 1.62 V to 1.98 V | 3 %/V | 0.29 | 0.53 | 0.52 | 0.86 | 0.83 |
| Largest local slope against the supply, 10 mV steps (project row) | 3 %/V | 1.00 | 1.56 | 1.23 | 2.65 | 2.54 |
| Supply current, 10 uA range | 120 uA at tt | 58.6 uA | | | | |
| Mismatch, sigma of deviation from the mean (40 samples) | 1.5% | 0.31% to 0.35% | | | | |
| Phase margin (Tian's method at PG) | 55 deg | 86.1 | 87.1 | 82.9 | 67.7 | 69.8 |
| Phase margin of the drawn core alone (signoff/ztccore.toml) | 55 deg | 86.1 | 87.1 | 82.9 | | |
| Start-up after a 10 us ramp | 20 us | 10.2 us | 11.9 us | 10.2 us | 10.9 us | 10.7 us |
| Start-up after a power cycle, VDD at 0 V for 20 us (project row) | 20 us | 10.2 us | 9.9 us | 10.2 us | 9.9 us | 10.9 us |
| The same, VDD at 0 V for 1 ms (project row) | 20 us | 10.2 us | 10.2 us | 10.2 us | 9.9 us | 10.8 us |
| Power-cycle records with the bypass still closed when the supply falls (project row, signoff run on commit dd8dda0) | 0 | 0 | 0 | 0 | 0 | 0 |
| Start-up branch current once running (project row) | 50 nA | 0.21 nA | 0.003 nA | 7.6 nA | 0.003 nA | 0.011 nA |
| Recovery after PG is held low from 10 us to 15 us (project row) | 30 us | 17.2 us | 18.5 us | 16.3 us | 18.5 us | 17.0 us |
| Op-amp V_DS - V_DSAT, worst device (project row) | 140 mV | 321 mV | 259 mV | 246 mV | 188 mV | 164 mV |
| Supply rejection, peak of abs(dI/I)/dV over 10 Hz to 10 MHz, both ranges (project row) | 10 %/V | 2.78 | 3.10 | 2.75 | 3.40 | 4.28 |
| Output noise over 1 kHz to 10 MHz, 10 uA range, estimate from .noise (project row) | 1000 ppm | 535 | 522 | 535 | 437 | 508 |
| The same, 1 uA range (project row) | 2500 ppm | 1610 | 1573 | 1608 | 1289 | 1522 |
| Overshoot after a 2% current step into R (project row) | 13% | 0 | 0.001% | 0 | 2.5% | 1.2% |
| Peak disturbance of the other outputs in the 10 uA range when RANGE0 toggles with 1 ns edges (project row) | 1% | 0.53% | 0.55% | 0.45% | 0.56% | 0.43% |
| Time until the other outputs are back within 0.5% (project row) | 1 us | 5 ns | 8 ns | 0 | 6 ns | 0 |
| V(NB) - V(NBD) and V(NC) - V(NCD) at 125 C, the larger (project row, open) | 50 uV | 746 uV | 649 uV | 1010 uV | 495 uV | 495 uV |
| Supply current in power-down (project rows) | 100 nA at tt, 2 uA | 2.6 nA | 1.2 nA | 1256 nA | 0.69 nA | 38 nA |
| Largest output current in power-down (project row) | 1 nA at tt | 0.011 nA | | | | |
| Wake-up from PD falling (project row) | 20 us | 3.3 us | 9.0 us | 1.8 us | 3.5 us | 2.2 us |
| Mode changes that do not end live (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Trimmed current against ideal, both ranges (project row) | 1% | 0.22% | 0.13% | 0.07% | 0.05% | 0.05% |
| Drift at the trimmed code, 10 uA range (project row) | 120 ppm/C | 81 | 82 | 89 | 76 | 76 |
| Largest trim step (project row) | 1% | 0.59% | 0.58% | 0.60% | 0.58% | 0.58% |
| Switches' on-resistance at code 127 (project row at ss_hot_lv_low) | 150 Ohm | 88 Ohm | 86 Ohm | 108 Ohm | 86 Ohm | 136 Ohm |
| Settling after the serial load (project row) | 0.2% | 0.00001% | 0.002% | 0.00001% | 0.000002% | 0.000002% |
| Model against circuit, largest difference over -40 C to 125 C | 2% at tt | 0.46% | | | | |

The register's rows hold at one corner: no mismatch and no unknown output in the logic bench, 4.61 ns of setup slack and 0.25 ns of hold slack at 50 MHz after the stock flow, and no routing or antenna violation. No trimmed code steps down, and no output moves outside its way from the old to the new current after a load. The drawn cells pass DRC and LVS, and their areas are 2794 um2 (ztc_core), 2292 um2 (ztc_res, with the trim) and 5780 um2 (ztc_opamp). The loop crosses over at 0.73 MHz (ss_hot_lv_low) to 1.6 MHz (tt).

The supply rejection peaks between 89 kHz and 0.35 MHz. Without the filters the same benches read 262 to 437 %/V near 3 MHz and 1512 to 1656 ppm of noise at 10 uA (doc/notes/bank-supply-ripple-and-noise.md). An output's own selected units, with their source resistors, make 86% to 90% of its noise power in the 10 uA range and about 99% in the 1 uA range. The bypass of the filters opens 27 us to 42 us after the start of the supply ramp (startup bench), once the outputs have settled, and as long after the second ramp of a power cycle (cycle bench). The filters, the bypass and its delay draw no current once the bypass is open. A range change leaves a tail of a few tenths of a percent on the other outputs that decays with the filter's time constant. Outputs in the 1 uA range, and every output when the RANGE edge is slow (100 ns), are disturbed by more than 1%.

signoff/pending holds one row, filter_offset: NC sits 0.50 mV to 1.01 mV below its source at 125 C, because the range decoders of the sinks hang on the filtered NC and their junctions leak through its 1.7 MOhm (doc/notes/bank-nc-filter-leakage.md, four attempts). It moves only cascode gates, and every drift and output row holds with it. signoff/ztcbias.toml therefore ends SIGNOFF OPEN, with every other row met and the three planted faults caught, and signoff/ztccore.toml ends SIGNOFF PASS.

Ten further crossings of the specification's ranges are in doc/crossings.md (`make crossings` on commit 1f12b56, the pd, cycle and trim benches included). Every row that binds every corner holds there except filter_offset (up to 1.60 mV at sf_cold_lv_high). The trim reaches within 0.06% to 0.26% of 10 uA at every crossing, at codes 15 to 116, and the trimmed drift is 78 to 101 ppm/C where the untrimmed drift is 81 to 218 ppm/C. The wake-up takes 2.1 us to 10.2 us, the idle current in power-down is at most 1.46 uA (fs_hot_hv_high), the supply rejection reads 2.2 to 3.6 %/V, the noise 453 to 665 ppm in the 10 uA range and 1342 to 2034 ppm in the 1 uA range, start-up takes 10.0 us to 11.6 us, and 10.0 us to 11.3 us after a power cycle, and the bypass opens 28 us to 47 us after the start of the ramp. main_tt, pd_idd_tt and the drift stretch row bind tt only, so the table prints them as missed at crossings away from tt.

## Model and planted faults

model/ztc_ref.va is a Verilog-A model of each output's current against temperature, compiled with OpenVAF. It solves I R(T) = V_GS(I, T) with V_GS in the form of equation 6 of Filanovsky and Najafizadeh (Section II) and scales the result by the gain from the core to each output in each range. The model bench (model/bench.py, bench model in signoff/ztcbias.toml) fits every parameter to block simulations of the extracted core and the schematic bank at the same corner, builds the model into the run's folder under build/, and compares it with the whole circuit's drift sweep. doc/datasheet.md gives the fitted parameters and uses the model for the records over a fine temperature grid.

Four faults are planted by signoff in copies of the project, and each is caught:

| Fault | Slip | Caught by |
|---|---|---|
| mirror_unit_on_z (signoff/ztccore.toml) | one mirror unit's drain drawn on the Z track | LVS |
| bias_diode_nine_units | the reference diode of ztc_bias placed with nine units instead of ten | main_tt (1.097 at tt, every output in both ranges) |
| sink_cascode_on_nb | the gate of ztc_sink's always-on cascode typed NB instead of NC | sink_error (up to 33.1% in the 1 uA range) |
| trim_sdo_rising | the SDO flop of ztc_trim clocked on the rising edge of SCK | logic_failures (11814 mismatches) |

The nine-unit diode also moves the model: its fitted gain rises from 0.9957 to 1.1053 and its current at 27 C from 9.915 uA to 11.006 uA (the model bench at tt on commit 923e4ee and on a patched copy of it). In that copy the operating point of the whole circuit's temperature sweep inside the model bench failed gmin stepping and settled by source stepping in the zero-current state, so the bench reported a difference of 5.3e6 % there and would fail its row as well.

## Trim register

ztc_trim holds the seven bits that drive the trim switches of ztc_res. SDI is shifted in MSB first on the rising edge of SCK, and SLD high at a rising edge loads the shifted code into TRIM while the shift register holds. RSTN loads code 71 (1000111), the code of the nominal resistor, and clears the shift register. SDO is the shift register's last bit, launched on the falling edge of SCK, so that the next register of a chain still samples the old bit when its SCK arrives up to half a period late. Every bench of the locked rows ties RSTN, SCK, SDI and SLD to VSS and so runs untrimmed at the reset code.

| Register | Width | Reset | Clocked on |
|---|---|---|---|
| shift register | 7 | 0 | rising SCK, SLD low |
| TRIM | 7 | 71 | rising SCK, SLD high |
| SDO flop | 1 | 0 | falling SCK |

The logic bench (scripts/logic_bench.py) runs two Icarus testbenches against a reference model of the register: corner and random writes with read-back through SDO, random SDI, SLD and resets, two registers in a chain with SCK 1 ns late at the second, and a reset test with RSTN low from time 0 and unknown inputs that counts every X or Z on an output. The flow bench (scripts/flow.py) runs the kit's stock OpenROAD flow with flow/config.mk and flow/ztc_trim.sdc (SCK at 50 MHz, slow and fast corners) into build/, then judges the routed design with a 5% derate at each Liberty corner loaded alone. The figures below come from `signoff sim signoff/ztcbias.toml logic` and `... flow` at tt.

| Figure | Value |
|---|---|
| Mismatches and unknown outputs (logic bench) | 0 and 0 |
| Worst setup slack at 50 MHz (ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95) | 4.61 ns |
| Worst hold slack | 0.25 ns |
| Routing DRC and antenna violations | 0 |
| Cells before the flow's port and clock buffers | 29 |
| Leakage of the routed cells from report_power, ss and ff at -40 C | 0.06 nW and 0.66 nW |
| The same at 100 C, the Liberty's hottest | 517 nW (ss) and 987 nW (ff) |

In ngspice the register is its synthesised netlist (scripts/gen_trim_spice.py, `make trim`, also run by `make netlists`): an XSPICE model of each cell from spice/ztc_trim_cells.spice between input and output bridges, and a transistor-level copy of the kit's sky130_fd_sc_hd__buf_2 on every output. The power-down bench runs the same netlist on copies of the kit's transistor-level cells (build/logic/ztc_trim_kit.spice), so that the register's leakage counts in the idle current. XSPICE evaluates the flops' set and reset at the operating point, so .op and .dc sweeps read the reset code with RSTN low. benches/trim_shift.sp shows it at tt: code 71 at the operating point and over -40 C to 125 C, code 42 shifted in at 50 MHz, and edges of 319 ps (rise) and 139 ps (fall, 10% to 90%) at switch gates of 40 fF each.

The register in ztcbias changed no figure of the outputs, drift and noise benches at tt by more than 3e-7 of its value (`signoff sim` at tt on commit 0b18538, which added it, against the same benches without it). It made the DC sweeps faster: with the event-driven instances in the circuit, fewer sweep points fell back to gmin stepping (6 against 262 in the outputs bench, 7 against 70 in the drift bench), and the benches took 12 s and 12 s against 250 s and 65 s without it. The noise bench took 16 s against 13 s, and the startup bench, a transient in which ngspice lowers trtol to 1 for the XSPICE instances, 16.5 s against 14.2 s with the same figures.

## Layout

The reference core is drawn and the output bank stays schematic. layout/ztc_ref.tcl, one Magic script run by `make layout`, draws ztc_core, ztc_res and ztc_opamp with the kit's device generators into build/layout/:

- ztc_core: the twenty mirror units (the four master units two at each end) in one row in a common-centroid order with a dummy at each end, the ZTC device in its own guard ring, the start-up and the five output-leg drop resistors in an array of the same pitch and orientation as ztc_res.
- ztc_res: the nine res_high_po segments of the body, the two res_generic_po segments and the fourteen trim pieces with two dummies side by side at a 2.0 um pitch, joined as a serpentine, and the seven trim switches in a row under the trim pieces inside the same ring, each bar shared by two neighbouring switches.
- ztc_opamp: the input pair and its loads as halves in ABBA columns between dummies, the four degeneration segments side by side between dummies, the bias devices and MN in one row, and the Miller MIM and its nulling resistor.

signoff/ztccore.toml signs the three cells off with DRC (Magic's full rules and the kit's KLayout deck), LVS and a capacitance-only extraction, and holds the core's phase margin on the drawn cells alone (benches/core_loop.sp, with the bank's reference diode as kit devices). signoff/ztcbias.toml simulates the same extracted cells in every bench. The nets between the three cells carry wire estimates in spice/ztc_ref.spice, taken from the floorplan cell that the script places. The kit's Magic extraction also counts the metal4 over the MIM as a 153 fF capacitor in parallel with the 3.5 pF Miller capacitor, which the extracted figures include.

## Using it

Four commands do all the set-up and work:

- `make` netlists the schematics with xschem, draws the core and runs every testbench at the typical corner, printing its figures.
- `make test` is what CI runs: it netlists and draws everything, runs `signoff run` whole on every configuration in signoff/, prints signoff/pending and runs the tests of the measurements (`pytest`).
- `make datasheet` runs the benches behind the datasheet's plots and the model bench at the five corners, and writes doc/plots/. It installs matplotlib first and takes about 15 minutes on 8 cores.
- `make crossings` runs the benches at the crossings of the specification's ranges that the sign-off corners leave out, through crossings/ztcbias.toml, and writes doc/crossings.md. With the power-down and trim benches it takes about an hour on 8 cores and is not part of CI.

`signoff sim mismatch/ztcbias.toml trim --corner tt` runs the trim bench over 20 fixed mismatch samples for the datasheet's drift spreads, also outside CI.

The project needs these tools on the machine: ngspice, xschem, Magic, OpenVAF, Icarus Verilog, Yosys with read_slang, OpenROAD with its stock flow under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest (`.ci/run` installs the last two, and `make datasheet` installs matplotlib), and `signoff`, the sign-off command, which brings its own runs of Netgen and KLayout. `signoff` runs our testbenches at every corner with fixed mismatch seeds and holds each figure to the locked limits in signoff/ztcbias.limits.toml and signoff/ztccore.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| rtl/ | the trim register in SystemVerilog |
| flow/ | the trim register's flow configuration, SDC and timing script |
| spice/ | the levels above the leaves |
| layout/ | the Magic script of the reference core |
| benches/ | ngspice testbenches, one per figure group, and the trim register's Icarus testbenches in benches/logic/ |
| meas/ | measurements that the testbenches call (box drift, line regulation, Tian's method, settling, matching, sink error, step and disturbance, supply rejection, noise, power-down) |
| trim/ | the trim bench: code search, sweeps and the serial load |
| model/ | the Verilog-A model and the model bench that fits it |
| scripts/ | generators of the regular schematics and of the trim register's ngspice view, the logic and flow benches, the crossings run and the datasheet's plots |
| tests/ | tests of the measurements, the model's fit, the crossings table and the datasheet's readers, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations, locked limits and open items |
| crossings/ | the configuration of the crossings run, outside CI |
| mismatch/ | the configuration of the datasheet's mismatch spreads, outside CI |
| doc/ | datasheet and its plots, design review table, crossings table and notes on design failures |
