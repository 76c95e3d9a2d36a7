# Line regulation of the output bank with a diode-fed mirror

The output bank copies IOUT with a ratio that does not depend on the supply. From 1.62 V to 1.98 V, with every output held at 0.9 V, the ratio of an output to IOUT moves by at most 0.002 %/V at tt, ss_cold, ff_hot and ss at 125 C in both ranges.

Our block testbench feeds ztc_bias from a stand-in for the core: pfet_01v8_lvt legs of W = 2 um and L = 2 um mirrored from a diode that carries an ideal 10 uA. Its outputs move by 3.3 to 4.7 %/V, which misses the specification's 3 %/V. The cause is the output conductance of the PMOS leg. The diode's V_SD stays fixed, while the IOUT leg sees VDD - 0.7 V and takes every change of the supply.

The real core behaves differently, because its resistor leg also follows the supply. We tried a rough stand-in in which the reference leg drains into a fixed 1.1 V node and an ideal loop sets PG for 10 uA there. That gave 2.7 %/V at tt, 1.8 %/V at ss_cold and 4.8 %/V at ff_hot. The remaining error comes from the different V_SD of the two legs (about 0.5 V to 0.9 V in the resistor leg and 0.9 V to 1.3 V in the IOUT leg), so the legs do not move by the same fraction.

The fix belongs in the core's mirror, with longer legs or a cascode on the IOUT and ICAS legs. The bank cannot raise IOUT much closer to 1.1 V, because IOUT must stay below VDD - 0.4 V. The line row must be judged with the real core.

The core now brings its output leg's drain near V_Z, which is described in the note on line regulation at ff, 125 C.
