# Bypass left open after a power cycle

The bypass of the NB and NC filters is released by DLY, which charges from VDD through res_high_po segments into MIM units and is then latched at VDD by MDP. Nothing discharged DLY while VDD was off. When the supply fell, DLY followed it through MDP's drain junction down to about a junction drop and then only leaked, so it kept 0.4 V to 0.75 V for the next ramp. Early in that ramp MIP2 and MIN2 read such a level as a run-out delay, because MIN2 conducts while VDD is still too low for MIP2. BYP stayed low, MDP latched DLY to VDD again, and the bypass was open through the whole start-up. The core was up within about 8 us, but NB and NC then charged through their 1.1 MOhm and 1.7 MOhm.

Every transient bench started from a discharged circuit, and the power-down cases discharge DLY through MDD, so no bench had powered the IP twice. The cycle bench does: a first 10 us ramp, the IP live until 60 us, a 1 us fall, VDD at 0 V for 20 us or 1 ms, then a second 10 us ramp, with the register on the kit's transistor-level cells and two outputs in each range. On the design before the fix (commit 41b2976 with the bench added, `signoff sim` with DLY saved) it read, from the start of the second ramp:

| Corner | 20 us off | 1 ms off | DLY when the second ramp starts, 20 us and 1 ms off |
|---|---|---|---|
| tt | 81.3 us | 10.2 us | 0.61 V, 0.42 V |
| ss_cold | 92.6 us | 103.0 us | 0.75 V, 0.57 V |
| ff_hot | 10.2 us | 10.2 us | 0.38 V, 0.17 V |

Hot corners leak DLY below the inverter's threshold within 20 us, which is why they held.

We first tried to hold DLY at VSS until the core's current is up, with a node CLR pulled up by a pfet_01v8_lvt, pulled down by an nfet_01v8 on NCD, and an nfet on CLR across DLY. With the pull-up's gate on BYPB (so that it draws nothing once the bypass is open), tt still read 81.2 us: the misread took BYP low, and MIP3 raised BYPB before the pull-up had lifted CLR. With the pull-up's gate on NCD, tt read 10.2 us but ss_cold 92.6 us as before, because the NC filter's capacitor had kept NC, and through the open bypass NCD, at 0.35 V, which took the pull-up's gate drive away until the core was up. With the gate back on BYPB and an nfet on CLR holding BYPB low, tt read 80.9 us and ss_cold_lv_low 60.8 us. Below 0.9 V of supply the pull-up lifted CLR by only 0.05 V. Every node that was high before the fall keeps a junction drop, and at low supply an LVT and a short regular pfet differ too little to win a race reliably.

The fix senses the ramp itself. Two 4 pF MIM units couple VDD to UP, which ten filter segments (1.9 MOhm) bleed to VSS, so that UP rises to 1.1 V to 1.6 V during a 10 us ramp and falls back with about 15 us at tt. Through two inverters UP drives MUC, which holds DLY at VSS until UP falls through the first inverter's threshold, and beats MDP if a misread has already latched DLY. The delay therefore starts after the ramp from VSS whatever DLY kept, and its capacitor went from four MIM units to two to keep the opening time. MUK is a junction on UP that stops it near -0.9 V when the supply falls, so that the bleed clears the capacitors during the time off. Once UP has fallen back the sense carries only leakage. A slower ramp lifts UP less, but the first inverter's threshold falls with VDD, so the clear still acts early in the ramp: with a second ramp of 100 us it cleared DLY below 0.9 V of supply at tt and ss_cold.

The first cut drove MUC from UP directly. At ff, 125 C with high R and C (crossing ff_hot_hv_high) UP's tail kept MUC in weak inversion for tens of microseconds, the bypass was still closed at 60 us, and the startup bench found no opening in its record. The two inverters end the clear at a threshold, and the bypass now opens 27 us to 47 us after the ramp at the five corners and at ff_hot_hv_high and fs_hot_hv_high (the cycle bench with UP, CLR and DLY saved).

`signoff run signoff/ztcbias.toml` on commit 1f12b56 (a clean clone, as CI runs it) reads 9.9 us to 10.9 us on the cycle bench after 20 us off and 9.9 us to 10.8 us after 1 ms off, at the five corners. The bypass opens 27 us to 42 us after the start of the supply ramp. Start-up, recovery from PG held low, wake-up and the range step read as before. The idle current in power-down rose from 0.68 nA to 1.2 nA at ss_cold and from 1241 nA to 1256 nA at ff_hot. An operating point with PD high (`signoff sim` of a deck with the register on transistor-level cells) gives 0.68 nA at ss_cold, so the rest there is CU0 and CU1 still discharging through the bleed 80 us after PD rises, and at ff_hot MIP5, a minimum-length pfet as MIP3 is, leaks 15.4 nA.
