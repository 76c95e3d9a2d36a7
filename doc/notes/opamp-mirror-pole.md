# Op-amp: mirror pole near the crossover

The first sizing of ztc_opamp used pfet_01v8_lvt loads of W=8 L=8 for low offset. At 0.1 uA their gm is about 1.5 uS against roughly 0.7 pF on the mirror node, so the mirror pole sat near 0.3 MHz, with its zero at twice that, right under the loop crossover. The loop measured 64 degrees at 0.58 MHz at tt.

We cut the loads to W=2 L=8 and raised the tail current to 0.3 uA, which moves the mirror pole up and brings gm1 to 3.4 uS. The nulling resistor went from 12 kOhm to 29 kOhm, so its left-half-plane zero adds phase near 4 MHz. The loop now reads 71 degrees at 1.0 MHz at tt. The smaller loads cost offset. By estimate the loads now contribute 1.8 mV and the pair 1.4 mV of input offset sigma, and a 100-sample mismatch run at tt gives 2.0 mV in total.

These figures are from the op-amp's block bench with a 2.5 uA bias. In the whole circuit the bias floor of ztc_core (see the note on the start-up stall) about doubles the bias: at tt the tail carries 0.63 uA and gm1 is 6.0 uS (op of the whole circuit after the startup transient), and the loop reads 75.7 degrees at about 2 MHz (signoff run, schematic).
