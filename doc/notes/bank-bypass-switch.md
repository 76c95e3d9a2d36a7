# Bypass of the NB filter barely conducted at ss_cold

The first bypass across the NB filter resistor was an nfet_01v8 of W/L = 0.42/0.15, and NC had an nfet_01v8_lvt of the same size beside a pfet_01v8_lvt of W/L = 0.42/0.35. In a start-up transient at ss_cold (the startup bench's fixture with V(NB), V(NC) and the delay saved, extracted core, schematic bank) NB trailed the reference diode's gate line by 1.2 mV at 20 us while the bypass was still closed. The outputs were 1.9% low at 20 us and needed 27 us to come within 1% of their final value.

The cause is the body effect. NB sits near 0.73 V at ss_cold, so the NMOS has 0.73 V of V_SB and only 0.9 V of gate drive at 1.62 V, which leaves it near its threshold. NC sits near 0.94 V, where an NMOS of either kind is off.

We made both bypasses transmission gates of LVT devices with W = 1 um. An operating point of the single devices at ss, -40 C and 1.62 V, with the gate lines at their levels at that corner and 0.1 mV across each device, gave these resistances:

| Device (gate at VDD or VSS) | On NB (0.73 V) | On NC (0.94 V) |
|---|---|---|
| nfet_01v8_lvt, W/L = 1/0.15 | 7.7 kOhm | 1.9 MOhm |
| pfet_01v8_lvt, W/L = 1/0.35 | 176 kOhm | 21 kOhm |
| nfet_01v8, W/L = 0.42/0.15 | | off |

Each line therefore has one device that conducts at this corner, and the time constant with the filter capacitors is below 0.1 us. With the transmission gates the startup bench at ss_cold gives V(NB) and V(NC) within 1 uV of their sources at 20 us.
