# Power-down: nodes left between two off devices

With the first set of switches (PG, stage1, drive, IBIAS, SU, NBD, NCD and DLY held) a probe of every node after 100 us of power-down found nodes that no switch reached, all between two transistors that PD had turned off: the drains of every unit in the four sinks and in the reference diode (DREF), the cascode replica nodes YCAS and YCAS1, the unselected gate line of each sink (GOFF in the 10 uA range, GON in the 1 uA range) and the node under its fall limiter (GONL or GOFFL), and the op-amp's tail with s1 and s2. At ss_cold they kept what the entry into power-down had left, for example -0.19 V on the unit drains and 0.25 V on GONL, so they were held by junction leakage alone.

We added switches to VSS on DREF, YCAS and YCAS1 in ztc_bias, on the ten unit drains of every sink and on the op-amp's tail, all W/L = 0.42/0.5 or 0.42/1. The gate lines first got pull-downs too, but those drew their leakage from NC through the NC filter: V(NC) - V(NCD) at 125 C at ff_hot read 1.27 mV, against 0.91 mV before power-down and 1.01 mV with the switches below (drift bench). MPGON and MPGOFF now stand across the fall limiters instead, so that the unselected line reaches VSS through its own switch and the limiter node of the selected line reaches NC, which the bypass and MPC hold at ground.

The tail pull-down then drew 19 nA at ss_cold, because Z decayed only slowly through the ZTC device and held the input pair partly on, so current ran from stage1 (at VDD) through M1 into the tail switch. MZD now pulls Z to ground with PD as well, which turns the pair and the sense off at once, and the supply current in power-down fell to 0.18 nA at ss_cold. After both changes the probe found no node of the IP away from a rail except the op-amp's diode-connected mirror node and Z's own diode, at ss_cold and ff_hot and in both ranges.
