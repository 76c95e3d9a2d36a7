# Weak-inversion mirror units and the output-leg ratio

A first repair of the headroom at ss with low resistors kept the ZTC device and made the mirror units W/L = 48/1 (four fingers), deep enough in weak inversion for a V_SDSAT of 0.085 V at 125 C. Line regulation at that crossing fell to 1.8 %/V, but drift at tt rose from 64 to 232 ppm/C and at the crossing to 619 ppm/C (signoff sim, schematic).

The output leg's drain (IOUTD) does not follow V_Z over temperature: at tt it sits 0.12 V above V_Z at -40 C and level with it at 125 C, because the reference diode of ztc_bias falls with temperature while V_Z rises. With L=1 in weak inversion the early voltage is about 3 V, so the output leg's share of the core current moved by 4% over the range. The bank's own gain stayed within 0.1%.

We kept the units in moderate inversion at L=2 instead (W/L = 16/2) and took the headroom from a lower V_Z (see the note on core-leg headroom). The drift at tt is 86 ppm/C with that mirror.
