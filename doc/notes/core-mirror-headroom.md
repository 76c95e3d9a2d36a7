# Core legs in triode at ss with low resistors and 1.62 V

Crossings of the specification's ranges broke the first cut where slow transistors meet low resistors. At ss, low R and C and 1.62 V the core current rose to 13.8 uA and V_Z to 1.40 V at 125 C, which left the mirror legs 0.22 V. The units (pfet_01v8_lvt W/L = 6/3, V_SDSAT 0.28 V there) put the Z and R legs into triode while the output leg was not. Drift read 575 ppm/C in both ranges and line regulation 7.9 %/V (signoff sim on crossings/ztcbias.toml, schematic).

The headroom is set by V_Z, and V_Z at a given coefficient depends on the ZTC device's channel length, not on its W/L. A sweep of nfet_01v8 diodes at equal W/L showed that at the bias where V_GS rises by about 530 ppm/K, L=3.9 sits at 1.16 V (tt, 27 C) and L=12 at 1.07 V, and at ss, 125 C with 30% more current the gap grows to 0.13 V. We fixed it in two steps:

- The ZTC device is now nfet_01v8 W/L = 4.15/12. V_Z at ss, low R, 125 C, 1.62 V is 1.20 V.
- The mirror units are pfet_01v8_lvt W/L = 8/2 (two fingers), in moderate inversion at gm/ID 9 to 13. V_SDSAT is 0.21 V at that corner, so the legs keep 0.21 V above saturation, six times U_T. Units of 16/2 kept 0.26 V there but lifted PG to within 0.32 V of the supply at ff_hot, which left M5 of the op-amp only 111 mV above saturation against the project's 140 mV.

The resistor pair lost a segment (11 of 18.3 um) to keep 10 uA with the lower V_Z, and the output-leg drop is four segments. At that crossing, now a corner of signoff/ztcbias.toml, drift is 236 ppm/C and line regulation 1.66 %/V (make test, extracted core). The same crossing at 1.98 V reads 199 ppm/C against 311 ppm/C before (signoff sim on a configuration with that corner added, extracted core). Every figure of the crossings is in doc/crossings.md.
