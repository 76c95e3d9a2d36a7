# Start-up idle current at ff, 125 C, 1.98 V with high resistors

With the ZTC device at L=12, V_Z is about 0.1 V lower than before, so the start-up pull-up (MSU1 and MSU2, pfet_01v8 W/L = 0.42/8 in series, gates on Z) sees about 1.0 V of gate drive once the loop runs at ff, 125 C, 1.98 V. With high resistors, where V_Z is lowest, it drew 49.6 nA against the project's 50 nA, and 10 of 20 mismatch samples drew more (ngspice decks on the schematic, outside the project's benches). At ff_hot with low resistors the supply bench read 15.9 nA.

MSU1 and MSU2 are now L=16. The supply bench reads 23.8 nA at that crossing and 7.5 nA at ff_hot (signoff sim, schematic). The sense threshold is set by MSN, not by the pull-up, and the startup bench still settles within 11 us at every corner and crossing.
