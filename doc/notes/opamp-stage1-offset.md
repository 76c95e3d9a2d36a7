# Op-amp: second-stage density and stage1 headroom

A wide M5 (W=40 L=1) ran in deep weak inversion, so its gate needed much less drive than the load diode M3. The stage1 node therefore sat up to 175 mV above the mirror node. At ff, 125 C the load M4 kept only 16 mV of V_DS - V_DSAT, and the systematic offset reached 3.1 mV.

We sized M5 (W=8 L=1 at 5.5 uA) to about the current density of M3 (W=2 L=8 at 0.16 uA), so the two gate voltages track over corners. The stage1 node now stays within 20 mV of the mirror node, M4 keeps at least 165 mV at every corner and the systematic offset is below 0.2 mV.

In the whole circuit the bias floor of ztc_core doubles both currents, to 10.9 uA in M5 and 0.32 uA in M3 at tt (op of the whole circuit after the startup transient), so their densities stay matched. The margins bench gives at least 192.8 mV for every op-amp device at the three corners (signoff run, schematic).
