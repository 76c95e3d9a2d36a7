* range pins driven through 1 kOhm by gates on the same supply
* range_level is 1 for the 10 uA range and 0 for the 1 uA range
.param range_level=1
Erg0 RD0 0 VDD 0 {range_level}
Erg1 RD1 0 VDD 0 {range_level}
Erg2 RD2 0 VDD 0 {range_level}
Erg3 RD3 0 VDD 0 {range_level}
Rrg0 RD0 RANGE0 1k
Rrg1 RD1 RANGE1 1k
Rrg2 RD2 RANGE2 1k
Rrg3 RD3 RANGE3 1k
