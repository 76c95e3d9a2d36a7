# Power-down switches of ztc_opamp: first layout shorted VDD to VSS

The first layout of the op-amp's switches failed LVS with VDD and VSS shorted and with PD on stage1. The n-well of the three pfets (MPI, MPG, MPS) was painted before opamp_rings drew the p+ ring of the NMOS, and the extraction then showed each pfet in a well of its own, with the n+ ring of the new well on the substrate. The via stack from the gate of MPB up to the PD line on metal4 also landed on the metal3 riser of stage1 at the left end of the cell.

We draw the switches after the rings and bring the gate of MPB to that of MPT on metal2, clear of the risers of stage1, s2, the tail and s1. `signoff extract signoff/ztccore.toml ztc_opamp` then matched, and `signoff run signoff/ztccore.toml` passed DRC, LVS, extraction and core_phase_margin (83.5 degrees at ff_hot) with its layout fault caught.
