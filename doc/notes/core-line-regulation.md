# Line regulation of 21 %/V at ff, 125 C

With mirror units of pfet_01v8_lvt W/L = 2/2 the first whole-circuit run met every row but line regulation, which read 4.4 %/V at tt, 2.0 %/V at ss_cold and 21 %/V at ff_hot (signoff run, schematic). The outputs rose by almost 8% as the supply fell from 1.98 V to 1.62 V at ff_hot.

The loop holds the current of the Z and R legs, whose drains sit at V_Z (1.15 V to 1.3 V). The output leg drains into the reference diode of ztc_bias at about 0.65 V, so it has 0.5 V more V_SD. At 1.62 V and 125 C the core legs keep only about 0.35 V and approach triode. Their output conductance rises, PG moves down to hold their current, and the output leg, still well in saturation, takes the difference.

We fixed it in two steps:

- Six res_high_po segments (RS1 to RS6 in ztc_core, about 57 kOhm) sit between the output leg and IOUT. They drop about 0.57 V, so the output leg's drain sits near V_Z. Because V_Z equals I R(T) of the same resistor material, the two drains follow each other over temperature and the resistor corner.
- The mirror units are now W/L = 6/3, which lowers V_SDSAT and the output conductance together.

Line regulation is then 1.23 %/V at tt, 1.39 %/V at ss_cold and 0.51 %/V at ff_hot. The larger units raised the load on PG to about 1.3 pF (loop bench at tt, from the current into the split), which raised the crossover to 2.5 MHz and took the phase margin down to 59.5 degrees at ff_hot. The op-amp's Miller capacitor was raised from 2.1 pF to 2.9 pF (MIM 38 um x 38 um), which gives 71.5 to 80 degrees at a crossover of 1.8 MHz to 2 MHz.

The drop is now four segments of 18.3 um and the units are W/L = 8/2, after the repair of the core legs' headroom (see that note).

The drop is now five segments of 16.8 um (see the note on the local line slope).
