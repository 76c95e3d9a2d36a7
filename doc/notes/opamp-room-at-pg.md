# Op-amp devices short of room at hot, low supply

The op-amp's second stage drove PG itself. PG sits one mirror gate drive below VDD, so M5 had that gate drive as its V_SD, and the loads M3 and M4 had their own gate drives (diode) and M5's gate drive. With pfet_01v8_lvt at 125 C all three are small: the margins bench read 70 mV at fs, 125 C, 1.98 V, high R and 81 mV at fs, 125 C, 1.62 V, low R (project row 140 mV). The latch release, a PMOS detector against a fixed current, did not trip hot either, so the recovery after PG was held low took up to 36 us or did not finish in 40 us at four hot crossings.

A regular-VT mirror, one way out, had already given 126 mV and 47 degrees at tt. We took the other way, a level shift between the op-amp and PG, made as a current:

- The second stage drives an internal node, drive. An nfet_01v8 MN (W/L = 1/1) on drive sinks the current of four diode-connected mirror units on PG (the master). PG is then set by the master and no op-amp device stands between VDD and PG. drive sits at V_GS of MN (0.78 V to 0.96 V), where M5 and M6 both have room.
- MN inverts once more, so INP is now Z and INN is R.
- The loads alone keep the old limit, because a diode's V_SD - V_DSAT grows only with its own current. A characterisation of pfet_01v8_lvt diodes at fs, 125 C gave 135 mV at 0.25 uA and 207 mV at 1 uA for W/L = 2/8, and less for narrow devices at the same current density. The loads now carry 0.8 of IBIAS through the pair (halves W/L = 3/8).
- That current would have raised gm1 four times, so each side of the pair reaches the tail through 2 x 70 um of res_high_po.

On the extracted core the margins bench reads 149 mV to 321 mV as the worst device at the five corners and the ten crossings, the worst at ff, -40 C, 1.98 V, high R (the tail device), against 70 mV before (signoff run on commit 5eb36c4 and `make crossings`). The latch release is gone: with Z and R at the supply the starved pair leaves M5 weaker than M6 (see the note on DC sweeps), drive falls, MN turns off and PG rises. The outputs are back within 5% 15.1 us to 18.3 us after the start of the record at every corner and crossing, where the hot crossings took 35 us or did not recover before.
