# Op-amp: high-current latch with a weak second stage

With M5 at W=14 L=2 the loop locked at tt and at ss_cold after PG was pulled to ground during start-up. The core legs drove Z and R close to VDD, the input pair lost its headroom, and the stage1 node sat near 0.8 V. M6 mirrors IBIAS, which grows as PG falls, so it sank more current than M5 could source, and PG stayed near 0.4 V with about 80 uA in the op-amp.

M5 is now W=8 L=1. It can outpull M6 whenever the first stage asks for PG to rise. The recovery is checked by pulling 30 uA and 300 uA out of PG for 5 us after settling, at every corner and crossing, and the loop returns to its operating point each time.
