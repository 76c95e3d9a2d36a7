# DC sweeps that landed on the wrong supply or temperature

With M5 at W/L = 4.5/2 every op-amp device kept 148 mV and the loop 60 degrees, but the line and drift benches printed single points far off their curves: one point at ss, -40 C, 1.62 V, low R was 0.45% low (46 %/V of local slope), and the drift bench read 6061 ppm/C at tt, -40 C, 1.62 V in the 10 uA range. ngspice's log showed why. At each point of a DC sweep it starts gmin stepping, and for these points dynamic and true gmin stepping failed and source stepping "completed" with the solution of the unswept source, so the point carried the supply or the temperature of the deck's own corner. The previous design needed gmin stepping at every point too, but it never failed.

The fallbacks followed M5's strength against its load: none with M5 at W=2 or W=3 (L=2) at three times IBIAS, some at W=3.75, most at W=4.5. An op from nodesets in the starved state (PG at 0.3 V, Z and R at the supply) converged to the live solution at every corner tried, so no second DC solution was found, and the fault is the homotopy's path from a state with every node near ground. Neither a larger iteration limit, finer gmin stepping, rshunt nor a supply without its PWL changed it.

We fixed it by keeping M5 weaker than a copy of the loads at its current and recovering M1's room in another way:

- M5 is W/L = 2/1 at three times IBIAS. The weaker M5 needs more gate drive, which pulls stage1 down and took M1 to 76 mV at ss, 125 C, 1.62 V, low R with L=2.
- L=1 lowers M5's gate drive at the same W/L, and wider loads (halves of W=3) lower the mirror node at ss and hot, where the loads had 386 mV to spare, so M5 can be weaker in proportion.

The line and drift benches then need no source stepping at any of the five corners and ten crossings on the extracted core (the run logs of the signoff run on commit 5eb36c4 and of `make crossings`, searched for ngspice's source-stepping note), and M1 keeps 164 mV at ss, 125 C, 1.62 V, low R.
