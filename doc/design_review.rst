Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic. Each
finding below names the case that broke the plan, how serious it was, what the
design does about it, and the testbench or test that now covers it. A later
reading of the plan added S1 and S2. R1 to R4 come from running the first cut's
benches at crossings of the specification's ranges, and B1 and B2 from repairing
them. V1 and V2 come from a review of the repaired core by a reviewer who had no
part in it, with its own ngspice decks on the schematic, and W1 to W3 from a
second such review of the latch release on the extracted core. R7 and R8 come
from a review of the drawn core at its own crossings and are closed by the
redesign of the op-amp's output. The findings Y1 onwards come from a review of
that redesign by a reviewer who had no part in it, with its own decks on the
extracted core. R5, R6, R9 and X1 to X5 come from a review of the drawn core and
of the plan for the column side, power-down and the trim, with AC and .noise
runs on the extracted core. Z1 to Z5 and P1 to P5 come from a review of the same
plan after the redesign, with AC and .noise runs and ideal-filter probes at the
corners and hot crossings. Below are the findings that the design answers,
the filters, power-down and the trim among them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - From -40 C to 125 C a res_high_po segment rises about 8.7% and a
       res_generic_po segment about 15% in the PDK's models. Both
       coefficients are positive, so no pair cancels, and a device held at
       its exact ZTC current gives an output that falls about 9% over the
       range.
     - serious
     - The ZTC device (nfet_01v8, W/L = 4.15/12) runs at about twice its
       ZTC current, where V_GS rises at the resistor pair's composite
       coefficient. Every resistor segment is its own instance at its drawn
       length, and two res_generic_po segments trim the first-order term.
     - drift bench at every corner (drift_10u, drift_1u)
   * - L1
     - Without a nulling resistor the Miller zero lands at 1.3 to 3 times
       the crossover for any Miller capacitor, leaving 10 to 40 degrees.
     - serious
     - res_high_po in series with the MIM Miller capacitor of ztc_opamp.
     - loop bench at every corner (phase_margin); step bench at every
       corner (row step_overshoot, see R9)
   * - L2
     - The op-amp's bias is a mirror leg on PG, a positive-feedback path
       with a return ratio of 0.4 to 0.9 that can cost the loop its margin.
     - serious
     - The op-amp takes its bias from a floor that does not follow PG (MBF
       in ztc_core, 2.9 uA at tt, 1.6 uA to 4.3 uA over the corners), so
       the path is gone. A first cut low-passed a bias leg on PG instead
       (see B1).
     - loop bench with the injection driving every PG load, the bias leg
       included; step bench; startup bench with the filter in place
   * - L3
     - A loop broken at PG with a large L and C drives the mirror gates from
       the test source, hides the op-amp's second pole and reads 6 to 9
       degrees high.
     - serious
     - Tian's two-run method at PG, with the injection on the load side of
       every PG load (mirror legs, bias leg, start-up, wire).
     - tests/test_loop.py on synthetic loops of 45 and 60 degrees; loop
       bench against the step bench at tt
   * - L4
     - Regular-VT op-amp loads leave the input pair without V_DS at ss and
       -40 C, and PG with a regular-VT mirror sits near 0.26 V.
     - serious
     - pfet_01v8_lvt first-stage loads and second stage, and a
       pfet_01v8_lvt mirror, which lifts PG to 0.82 V at ss_cold (op of
       the whole circuit).
     - margins bench at every corner (project row opamp_margin); crossings
       run (doc/crossings.md)
   * - L5
     - The crossover rises up to two times at cold with low resistors and
       capacitors while the poles move less than 20%.
     - serious
     - Poles budgeted at the fastest case. With about 1.1 pF on PG and a
       2.9 pF Miller capacitor the loop crosses at 0.9 MHz to 1.3 MHz at the
       three corners and at 3.0 MHz at the fastest crossing (ff, -40 C,
       1.98 V, low R and C).
     - loop bench at every corner (phase_margin); crossings run
       (doc/crossings.md)
   * - L6
     - V_DSAT grows about 1.8 times from -40 C to 125 C, so a sink sized
       at cold runs into triode at 0.5 V when hot.
     - serious
     - Units near gm/ID of 15 with V_DS(mirror) + V_DSAT(cascode) budgeted
       at 125 C, and NC from a replica at the units' density.
     - outputs bench at ff_hot (sink_error); crossings run (doc/crossings.md)
   * - L7
     - Switching idle unit gates onto NB dips NB by about 90 mV and upsets
       the other outputs for 20 to 30 ns.
     - minor
     - The nine switchable units keep their gates on NB and steer their
       current to OUT or to a dump at VDD through cascodes.
     - range_step bench at every corner (rows range_peak and range_settle,
       see R9)
   * - L8
     - The 5 C sweep from -40 C has no 27 C point, which the box method
       divides by.
     - minor
     - The drift bench appends 27 C, and the measurement refuses a record
       without it.
     - tests/test_drift.py (record without 27 C must fail)
   * - S1
     - A start-up that fails leaves the outputs at leakage after the ramp,
       and a settling time taken against the transient's own final value
       passes the 20 us row. A loop stuck at 60% passes too.
     - serious
     - The startup bench takes its final values from the DC solution at the
       same corner and supply, and the measurement fails when that solution
       is under half of nominal or when the transient ends more than 5%
       away from it.
     - startup bench; tests/test_settle.py (leakage and 60% records must
       fail)
   * - S2
     - Nothing measured the start-up branch's current once the loop runs.
       The total supply row has about 70 uA of room and is judged at tt
       only.
     - serious
     - The supply bench measures the start-up pull-up and PG pull-down
       currents in the settled transient at every corner, held to 50 nA by
       the project's row startup_idle.
     - supply bench (startup_idle)
   * - R1
     - ss MOS with low R and C at 1.62 V: V_Z reaches 1.40 V at 125 C and
       leaves the mirror 0.22 V, the Z and R legs enter triode, drift reads
       575 ppm/C and line regulation 7.9 %/V (3.7 %/V at -40 C).
     - serious
     - ZTC device at L=12 (W/L = 4.15/12), which sits about 0.1 V lower
       at the same coefficient, so V_Z is 1.20 V there. Mirror units
       W/L = 8/2 in moderate inversion keep 0.21 V above V_SDSAT. The
       resistor pair and the output-leg drop were resized with it.
     - every row at the crossing, kept as the corners ss_hot_lv_low and
       ss_cold_lv_low of signoff/ztcbias.toml
   * - R2
     - fs MOS, 125 C, low R: line regulation 3.6 %/V, the same mechanism.
     - serious
     - As R1. Line regulation there is now about 2 %/V, but the project row
       opamp_margin misses at this crossing (see V2).
     - crossings run (doc/crossings.md); signoff/pending
   * - R3
     - Start-up at ss_cold left the outputs at zero until 17 us and settled
       at 18.1 us, with no margin for the extracted core's capacitance.
     - serious
     - The op-amp's bias now comes from the floor alone, without the bias
       filter's time constant, so the loop comes up while the supply is
       still ramping (outputs appear at 9 us at ss_cold) and settles at
       about 10 us at every corner.
     - startup bench at every corner on the extracted core; crossings run
   * - R4
     - The untrimmed current spans -21% to +31% of nominal over process and
       resistor corners at 27 C and 1.8 V.
     - note
     - None now. The spread row reports it, and the crossings run gives the
       current at each crossing.
     - outputs bench (spread); crossings run (doc/crossings.md)
   * - B1
     - Wider mirror units gave every DC bench at ss with low R a second
       solution with PG at 0.2 V and Z and R at the supply, while the
       start-up transient settled correctly. The bias leg on PG fed M8
       hundreds of microamps there, so M6 held PG down.
     - serious
     - No bias leg on PG (see L2), and M5 at 1.25 times the width that
       balances M3, so a starved input pair lets PG rise.
     - startup bench (its DC solution must agree with the transient) at
       every corner and crossing
   * - B2
     - PG held at ground for 5 us once the loop runs: at ss_cold, at ss,
       -40 C, 1.62 V with low R and at sf, -40 C, 1.62 V with high R the
       loop stayed at 20 uA to 25 uA with Z and R at the supply, because
       M5 (L=1) was still weaker than M6 there. Start-up from a ramp or
       from a held-zero state never entered it.
     - serious
     - A latch release in ztc_opamp: MDET senses Z within about 0.1 V of
       VDD, and MSD and MPU then pull stage1 down and PG up.
     - release bench at every corner (project row latch_release)
   * - V1
     - Start-up idle current at ff, 125 C, 1.98 V with high R: 49.6 nA
       against the project's 50 nA, and 10 of 20 mismatch samples above it.
       The lower V_Z gives the pull-up more gate drive.
     - minor
     - MSU1 and MSU2 at L=16, which gives 24 nA there. The trip point and
       the held-zero start keep their margin.
     - supply bench at the crossing ff_hot_hv_high (crossings run)
   * - V2
     - Op-amp margin at hot corners with fast or slow PMOS, worst with high
       R at 1.98 V: M5 had 54 mV at fs, 125 C, 1.98 V, high R, because its
       V_SD is the core mirror's gate drive while the floor bias rises 1.9
       times over the supply; M3 and M4 also miss at fs, 125 C.
     - minor
     - Closed by R7: M5 no longer drives PG, so its V_SD is VDD less
       the gate drive of MN, and the loads carry 0.8 of IBIAS. The worst
       device keeps 149 mV (the tail at ff, -40 C, 1.98 V, high R).
     - margins bench at every corner (signoff run) and crossing (crossings
       run, doc/crossings.md)
   * - W1
     - The latch release does not act hot. In the held state Z sits 24 mV
       to 36 mV below VDD, and at 85 C to 125 C MDET (pfet_01v8_lvt) still
       outsources MPD, so LATCH stays above 0.86 VDD. After PG is released
       the outputs carry twice their current until 48 us at ff, 125 C,
       1.62 V, low R and 56 us at fs there, and 35 us to 36 us at fs, 125 C,
       1.98 V, against the project row's 30 us.
     - serious
     - Closed by R7: the latch release is removed. With the pair starved,
       M5, sized weaker than a copy of the loads, loses to M6, so drive
       falls, MN turns off and PG rises at every corner and crossing.
     - release bench at every corner (signoff run) and crossing (crossings
       run, doc/crossings.md)
   * - W2
     - The same fixed trip point leaves MDET 1.2 times MPD's current in
       operation at sf, -40 C, 1.62 V, low R (LATCH 37 mV below VDD, 138 mV
       in the worst of 100 mismatch samples). The core drops out below
       1.555 V there (1.58 V in that sample), against 1.49 V without the
       release.
     - minor
     - Closed with W1: MDET is gone.
     - none needed; the device no longer exists
   * - W3
     - Where the release instead of the op-amp regulates the core, below
       the supply range, it rings: 3.4 MHz between 6.7 uA and 13.8 uA at
       sf, -40 C, 1.47 V, low R, and a step to 17.4 uA at 1.554 V during a
       1 ms ramp when the op-amp takes over. Every ramp ends at the
       operating point.
     - minor
     - Closed with W1: no release device can take over the regulation.
     - none needed; the device no longer exists
   * - R7
     - At 1.62 V and 125 C every PMOS of the op-amp had one lvt mirror gate
       drive as V_SD: the op-amp margin was 70 mV at fs, 125 C, 1.98 V, high
       R, the latch release took 35 us to more than 40 us at four hot
       crossings, and the local slope of the outputs against the supply
       reached 7.0 %/V at fs, 125 C, 1.62 V, low R while the secant row read
       2.0 %/V.
     - serious
     - The op-amp's second stage drives MN, which sinks the current of four
       diode units on PG, so no op-amp device shares the room under PG. The
       loads carry 0.8 of IBIAS, the pair is degenerated, M5 is weaker than
       a copy of the loads and the latch release is removed. The output-leg
       drop is five segments of 16.8 um. Worst op-amp margin 149 mV, worst
       local slope 2.50 %/V, recovery 15 us to 19 us.
     - margins, line (row line_slope) and release benches at every corner
       (signoff run) and crossing (crossings run, doc/crossings.md)
   * - R8
     - The release bench passed if its hold switch failed to pull PG down,
       because the outputs then never left their value.
     - minor
     - The bench fails unless every output reaches 1.5 times its DC value
       between 12 us and 15 us of the hold (meas.settle --hold, --rise).
     - release bench; tests/test_settle.py
   * - Y1
     - The reviewed snapshot printed line_slope_pct_per_v but had no row
       for it, so nothing judged the figure the redesign was tuned to
       (2.50 %/V at ss, -40 C, 1.62 V, low R).
     - serious
     - Project row line_slope, at most 3 %/V at every corner, on the line
       bench's new figure.
     - line bench (signoff run); crossings run
   * - Y2
     - In the reviewed snapshot the release post did not use the new hold
       check: a copy of the release deck with its hold gate tied to ground,
       so that PG is never pulled down, passed latch_release at 10.1 us at
       tt.
     - serious
     - The release post passes --hold 12e-6 15e-6 --rise 1.5. The same copy
       now fails: i0 peaks at 9.88 uA in the hold window against 1.5 times
       its DC value of 9.88 uA (signoff sim at tt).
     - release bench (signoff run); tests/test_settle.py
   * - Y3
     - signoff/pending still held the two crossing items of the removed
       latch release and of the old op-amp margins, which hold at every
       crossing on this design.
     - minor
     - Both items removed once the crossings run confirmed it.
     - crossings run (doc/crossings.md)
   * - Y4
     - The README, the datasheet, the latch-release note and
       doc/crossings.md still described the old design's misses.
     - note
     - Regenerated doc/crossings.md and rewrote the affected texts.
     - none; documents
   * - R5
     - Supply ripple above the loop's crossover reached every output, with
       peaks of 111 to 231 %/V near 2 MHz before the op-amp's redesign (AC
       on VDD, outputs at 0.9 V). 10 mV of ripple from the digital core
       moved every column's bias by 1% to 2%.
     - serious
     - RC low-passes of res_high_po and MIM to VSS on NB (1.13 MOhm, 12 pF)
       and NC (1.7 MOhm, 8 pF) in ztc_bias, each with a bypass for the
       start-up. PG is not decoupled (Z4). The peak is now 2.8 to 4.3 %/V.
     - psrr bench at every corner in both ranges (row psrr, 10 %/V over
       10 Hz to 10 MHz); crossings run
   * - R6
     - Output noise over 1 kHz to 10 MHz was 1370 to 1640 ppm at 10 uA and
       2540 to 2750 ppm at 1 uA, common to every column that an output
       feeds. Most of it came from the op-amp and arrived on NB.
     - serious
     - The NB filter, with its 12 pF sized for its kT/C, and source
       resistors in the units (see X3). The 10 uA range now reads
       437 to 535 ppm and the 1 uA range 1289 to 1610 ppm.
     - noise bench at every corner (rows noise_10u, 1000 ppm, and
       noise_1u, 2500 ppm, estimates from .noise); crossings run
   * - R9
     - The step and range_step benches had no row, so CI never ran them and
       the range disturbance of L7 went unchecked.
     - minor
     - Rows step_overshoot (13%, the overshoot of a pole pair with 55
       degrees), range_peak (1%) and range_settle (back within 0.5% in
       1 us). The range_step event moved to 100 us, after the bypass has
       opened, and the measurement fails if it has not.
     - step and range_step benches at every corner (signoff run);
       tests/test_disturb.py
   * - X1
     - A filter of several microseconds charged from a discharged NB, or
       bypassed only until SU falls, misses the 20 us start-up row at
       ss_cold.
     - serious
     - A transmission gate of LVT devices across each filter's resistor,
       closed from the start of the supply ramp and opened by a delay. The
       delay restarts whenever SU goes high at full supply. Start-up reads
       10.2 us to 11.9 us, and the bypass opens at 25 us to 39 us.
     - startup bench at every corner (row startup, and the printed NB and
       NC errors at 20 us and bypass opening time); crossings run
   * - X2
     - A 50 kHz corner leaves about 17 %/V at ss_hot_lv_low and 23 %/V with
       low R and C, because the rejection starts to rise near 17 kHz where
       the loop gain is low.
     - serious
     - The corner is set from the rejection curve, near 10 kHz at tt by
       estimate from R and C. ss_hot_lv_low reads 4.29 %/V, ss_hot_lv_high
       3.59 %/V and fs_hot_lv_low 3.65 %/V.
     - psrr at ss_hot_lv_low in both ranges (signoff run); psrr at
       ss_hot_lv_high and fs_hot_lv_low (crossings run)
   * - X3
     - A sink's own channel noise is not removed by any filter, so one
       noise limit for both ranges cannot hold. The units alone give about
       730 ppm at 10 uA and 2300 ppm at 1 uA.
     - serious
     - Rows per range above those floors (1000 and 2500 ppm). With the
       filters in, the units alone still gave 2736 to 2897 ppm at three hot
       crossings with high R, where the untrimmed current is 7.7 to 8.4 uA,
       so every unit was widened to W/L = 3/3 with a 43 kOhm res_high_po
       in its source, which about halves its channel noise power. The noise
       bench prints the selected units' share (transistors and source
       resistors) of each output's noise power.
     - noise bench at every corner in both ranges; crossings run
   * - X4
     - A capacitance C from OUT to VDD adds 2 pi f C per volt, 63 %/V per fF
       at 100 MHz in the 1 uA range, and the schematic bank, whose wire
       estimates all go to VSS, cannot show it.
     - serious
     - The psrr row runs to 10 MHz. The shielded OUT straps and the
       extracted OUT-to-VDD capacitances come with the drawn bank, which
       is not drawn yet.
     - not covered yet: needs psrr on the fully extracted IP
   * - Z1
     - The op-amp's redesign doubled the rejection's peak, to 263 to 410 %/V
       near 4 MHz, because the op-amp's output node follows VDD above the
       crossover. A 30 kHz filter would leave 8 to 10.5 %/V.
     - serious
     - NB and NC filters near 10 kHz at tt. Peak 2.8 to 4.3 %/V at the
       corners and 2.2 to 3.6 %/V at the crossings.
     - psrr row at every corner in both ranges; psrr at every crossing
       (doc/crossings.md)
   * - Z2
     - The supply current rose from 43.9 to 58.6 uA at tt, and new parts
       could add static branches unnoticed.
     - minor
     - The datasheet's table of supply current by branch at tt, from a
       transient. The filters, bypass and delay draw 10 pA once the bypass
       is open, and the total stays 58.6 uA.
     - supply row; branches bench (make datasheet)
   * - Z3
     - doc/crossings.md predated the last change of the wire estimates.
     - minor
     - Regenerated with `make crossings` on the filtered design.
     - crossings run
   * - Z4
     - PG decoupling to VDD lowers the master's pole (10 to 18 MHz) below the
       5.4 MHz crossover at ff_cold_hv_high, where the margin is 62.7
       degrees.
     - serious
     - PG is not decoupled, so the loop is unchanged (68.4 to 88.0 degrees
       at the corners).
     - loop row at every corner; loop at every crossing
   * - Z5
     - With NB alone filtered, NC's ripple through the cascodes left 6.2 to
       11 %/V at 1 MHz, over the row at ss_cold.
     - serious
     - NC is filtered too, with 8 pF and 1.5 times the resistance of NB.
       ICAS charges it at 1 uA during the start-up, and a range change
       draws nine cascode gates' charge from it.
     - psrr bench, which prints the ripple of NB and NC at the peak
   * - P5
     - A bypass released by a detector of the output-leg current trips too
       early at some corner or never at another, because the final current
       spreads by 20% to 30% over the corners.
     - minor
     - The bypass is released by a delay only, a res_high_po and MIM RC of
       the filter's kinds restarted by SU, so it tracks the filter.
     - startup bench (bypass opening time); psrr and noise benches print
       the bypass gate at the operating point
   * - X5
     - SDO taken from the last flop changes on the rising SCK edge on which
       the next IP in a chain samples it, so 0.3 ns of SCK skew shifts every
       code further down the chain by one place.
     - serious
     - SDO is launched by a falling-edge flop (dfrtn) of ztc_trim, which
       gives half a period of hold margin.
     - logic bench (two registers in a chain, SCK 1 ns late at the second,
       against a reference model); planted fault trim_sdo_rising
   * - P1
     - In power-down nothing held drive, so the Miller capacitor left it at
       1.1 to 1.3 V and MN drew about 100 uA.
     - serious
     - PD pulls drive, IBIAS and the tail of ztc_opamp to VSS and stage1 and
       PG to VDD, and turns off the floor and the start-up. SU pulls stage1
       down on wake so that the wake-up does not wait for the starved pair.
     - pd bench at every corner (pd_idd, pd_out, pd_wake, pd_modes; it
       prints V(drive) and the supply current 1 us and 50 us after PD rises)
   * - P2
     - Every trim switch that is on sits in series with the resistor. A
       380 Ohm switch counted once fits, but four to six of them add 80 to
       120 ppm/C of drift and bend the bit weights.
     - serious
     - nfet_01v8 switches of W/L = 60/0.15 (about 18 Ohm each at ss, 125 C,
       1.62 V), and each segment sized as 2^k steps plus one switch's
       on-resistance at tt.
     - trim bench at every corner (trim_ron at ss_hot_lv_low, trim_step,
       trim_nonmonotonic, line at the end codes and the trimmed code,
       trim_drift); loop bench and core_phase_margin with the switches drawn
   * - P3
     - A power-down pull-down on the filtered NB leaks across the filter's
       resistor when hot and moves the outputs.
     - serious
     - The pull-downs of NB and NC sit on NBD and NCD, the source side of
       the filters, and the closed bypasses carry VSS to the filtered lines.
       NB meets the 50 uV row. NC does not: the range decoders of the sinks
       hang on the filtered NC, and their junction leakage at 125 C drops
       0.5 to 1 mV across its resistor (open item filter_offset).
     - drift bench at every corner (filter_offset, with nb_offset_uv and
       nc_offset_uv printed)
   * - P4
     - A span of 0.85 to 1.21 R0 reset to mid-scale does not run untrimmed,
       leaves no margin at 8.0 uA, and six bits give steps up to 1.2%.
     - minor
     - Seven bits from 1.25 R0 (code 0) to 0.80 R0 (code 127). RSTN loads
       code 71, which gives the nominal resistor, so every locked row runs
       untrimmed.
     - logic bench (reset value); trim bench at every corner and at every
       crossing of doc/crossings.md (trim_error, trim_step)
   * - C1
     - DLY keeps up to 0.75 V through a short power cycle, so the bypass
       stays open through the next start-up (103 us at ss_cold).
     - serious
     - A ramp sense holds DLY at VSS through each supply ramp.
     - cycle bench at every corner
