# Two DC states of NB at ff and -40 C

At ff_hot the trim bench printed an untrimmed drift of 296 ppm/C at code 71, where the drift bench gives 144.9 ppm/C on the same netlists (`signoff sim signoff/ztcbias.toml trim --corner ff_hot` and `signoff sim signoff/ztcbias.toml drift --corner ff_hot`). Every point agreed except -40 C, where the trim bench read 11.21 uA and the drift bench 11.51 uA.

The first trim bench ran each sweep from the solution that the one before it left, so we first took the low point for an inherited state. A reset before every analysis did not change it. Decks of the trim bench's own top, each starting from nothing, then showed that the core's nodes (PG, Z, R, IOUT) are the same in both solutions to the last digit and that NB alone differs, by 2.7 mV. A sweep from -20 C down to -40 C read 11.51 uA at -40 C and 11.26 uA at -30 C, so the solver lands in either state at the cold points, depending on where it starts and on the order of the netlist.

NB carries no DC current through its filter resistor except what the devices on it draw, and 2.7 mV across 1.13 MOhm is 2.4 nA. One of the devices that touch NB in ztc_bias (bypass, fall limiter, release delay) therefore has two DC states at ff and -40 C, and the drift row depends on which one the solver finds. A transient from power-up decides which one the chip takes, so the startup bench at ff, -40 C is the check for it. The trimmed code (35) does not show it at ff_hot (89 ppm/C).
