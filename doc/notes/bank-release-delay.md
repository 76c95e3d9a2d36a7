# Bypass released inside the recovery of the release bench

The bypass of the NB and NC filters opens when DLY, charged from VDD through res_high_po segments into MIM units, passes the threshold of the inverter MIP2 and MIN2. SU was meant to hold DLY low until the core comes up, but during a 10 us supply ramp it rises only to 0.19 V to 0.52 V at tt, ss_cold, ff_hot and ss_hot_lv_low (start-up transients with the startup bench's fixture, extracted core, before and after SU was exported), because the core starts while the supply is still low. The delay therefore runs from the start of the ramp, and MDR restarts it only when SU goes high at full supply.

With the first delay (12 segments and three 4 pF units) the startup bench opened the bypass at 15.3 us at ss_cold_lv_low and 16.95 us at ss_hot_lv_low. The release bench holds PG at ground from 10 us to 15 us, and the core recovers from that hold between 16.8 us and 18.4 us. At those two corners the bypass opened while NB was still disturbed, and the filter then held the error for several of its time constants, so latch_release read 35.2 us and 35.9 us against its 30 us limit.

We made the delay about twice as long (18 segments and four units). The startup bench now opens the bypass between 25.1 us (ss_cold_lv_low) and 38.6 us (ss_cold), and the release bench recovers in 16.9 us to 18.4 us at the five corners. The startup record is 60 us long, so that the opening is inside it at corners with high R and C.

A supply bench at tt with this delay read 58.80 uA against 58.6 uA before the filters, because DLY was still charging through 3.4 MOhm and the inverter was still near its threshold during the 50 us to 60 us average. MDP, a weak pfet_01v8 with its gate on BYP, now pulls DLY to VDD as soon as the bypass opens, so that neither the delay resistor nor the inverter draws current afterwards.

Note that a disturbance of the core after the bypass has opened, with SU staying low, recovers at the pace of the filters.
