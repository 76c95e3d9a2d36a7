Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic. Each
finding below names the case that broke the plan, how serious it was, what the
design does about it, and the testbench or test that now covers it. A later
reading of the plan added S1 and S2.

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
     - The ZTC device (nfet_01v8, W/L = 1.05/3.9) runs at about 2.5 times
       its ZTC current, where V_GS rises at the resistor pair's composite
       coefficient. Every resistor segment is its own instance at its drawn
       length, and two res_generic_po segments trim the first-order term.
     - drift bench at every corner (drift_10u, drift_1u)
   * - L1
     - Without a nulling resistor the Miller zero lands at 1.3 to 3 times
       the crossover for any Miller capacitor, leaving 10 to 40 degrees.
     - serious
     - res_high_po in series with the MIM Miller capacitor of ztc_opamp.
     - loop bench at every corner (phase_margin); step bench (overshoot
       against margin)
   * - L2
     - The op-amp's bias is a mirror leg on PG, a positive-feedback path
       with a return ratio of 0.4 to 0.9 that can cost the loop its margin.
     - serious
     - The op-amp's bias gate line is low-passed by res_high_po and MIM,
       well below the crossover, and a fixed floor (MBF in ztc_core, 2.8 uA
       at tt, 1.6 uA to 4.3 uA over the corners) feeds the bias node
       whatever PG does.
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
       pfet_01v8_lvt mirror, which lifts PG to 0.77 V at ss_cold (op of
       the whole circuit).
     - margins bench at every corner (project row opamp_margin); crossings
       run (not built yet)
   * - L5
     - The crossover rises up to two times at cold with low resistors and
       capacitors while the poles move less than 20%.
     - serious
     - Poles budgeted at the fastest case. With about 1.3 pF on PG (loop
       bench at tt) and a 2.9 pF Miller capacitor the loop crosses at 1.8 MHz to 2 MHz
       at the three corners. The fastest case has not been run since.
     - loop bench at ss_cold; crossings run (not built yet)
   * - L6
     - V_DSAT grows about 1.8 times from -40 C to 125 C, so a sink sized
       at cold runs into triode at 0.5 V when hot.
     - serious
     - Units near gm/ID of 15 with V_DS(mirror) + V_DSAT(cascode) budgeted
       at 125 C, and NC from a replica at the units' density.
     - outputs bench at ff_hot (sink_error); crossings run (not built yet)
   * - L7
     - Switching idle unit gates onto NB dips NB by about 90 mV and upsets
       the other outputs for 20 to 30 ns.
     - minor
     - The nine switchable units keep their gates on NB and steer their
       current to OUT or to a dump at VDD through cascodes.
     - range_step bench (peak deviation and 1% settling of outputs 1 to 3)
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
