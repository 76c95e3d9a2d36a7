# Op-amp: input pair headroom at ss, -40 C, low R and C

With the pair at W=8 L=4 the input devices kept only 73 mV of V_DS - V_DSAT at ss, -40 C, 1.62 V with low resistors and capacitors. There the mirror pushes the most current into the op-amp bias, and the pair's drains sit only one lvt load V_SG below the supply.

The pair is now W=4 L=8. The same gate area keeps the offset, and the higher V_GS lowers the tail node, which gives 102 mV at that case. The pair stays in weak inversion (gm/ID near 22 at tt).
