# Op-amp load halves at W=1 and the margin of M4

The drawn op-amp split each load (pfet_01v8_lvt W/L = 2/8) into two halves of W=1 for an interdigitated pattern. The margins bench then read 142.6 mV for M4 at ff_hot on the extracted netlist, against 160 mV on the schematic. Its copies of the devices still had the schematic's W=2, so the figure was not that of the drawn devices. With copies of the drawn halves the margin was 119 mV, below the project's 140 mV (margins bench on the schematic with the halves). We take it for a narrow-width effect of the kit's pfet_01v8_lvt models, but did not isolate it.

We fixed it in three steps:

- The schematic now holds every device as it is drawn: the input pair and the loads as halves (M1A, M1B and so on), M5 as one device of five fingers and M6 of two. The margins bench copies the halves.
- The load halves are W=2 (L=8), so each load is W/L = 4/8.
- M5 is W=12.5 in five fingers of 2.5 um. Its width splits the room that PG leaves at ff, 125 C between M4, whose V_SD is M5's gate drive, and M5, whose V_SD is the core mirror's gate drive.

The nulling resistor went from 29 kOhm to 43 kOhm (res_high_po L=90) to hold the phase margin at ss, -40 C, 1.62 V with low R and C, which the wider loads had taken to 58 degrees. M4 now reads 167 mV at ff_hot (schematic op-amp).

The loads are now halves of W=3 at 0.8 of IBIAS and M5 is W/L = 2/1 driving the internal node drive, not PG (see the notes on the op-amp's room at PG and on DC sweeps).
