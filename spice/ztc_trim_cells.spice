* Event-driven XSPICE models of the sky130_fd_sc_hd cells in the trim register's netlist
* Each model is named event_ and the cell name without the library prefix, with the pins of its Liberty.

* DELAYS
* XSPICE rejects zero delays, and the register only needs the right order of events.
.model event_inv d_inverter(rise_delay=50p fall_delay=50p)
.model event_and2 d_and(rise_delay=50p fall_delay=50p)
.model event_or2 d_or(rise_delay=50p fall_delay=50p)
.model event_nand2 d_nand(rise_delay=50p fall_delay=50p)
.model event_nor2 d_nor(rise_delay=50p fall_delay=50p)
.model event_buf d_buffer(rise_delay=50p fall_delay=50p)
.model event_dff d_dff(clk_delay=300p set_delay=300p reset_delay=300p rise_delay=50p fall_delay=50p)
.model event_high d_pullup(load=1f)
.model event_low d_pulldown(load=1f)

* GATES
.subckt event_inv_1 A Y
a1 A Y event_inv
.ends

.subckt event_buf_1 A X
a1 A X event_buf
.ends

.subckt event_clkbuf_1 A X
a1 A X event_buf
.ends

.subckt event_and2_1 A B X
a1 [A B] X event_and2
.ends

.subckt event_or2_1 A B X
a1 [A B] X event_or2
.ends

.subckt event_nand2_1 A B Y
a1 [A B] Y event_nand2
.ends

.subckt event_nor2_1 A B Y
a1 [A B] Y event_nor2
.ends

.subckt event_mux2_1 A0 A1 S X
a1 S s_bar event_inv
a2 [A0 s_bar] pick0 event_and2
a3 [A1 S] pick1 event_and2
a4 [pick0 pick1] X event_or2
.ends

.subckt event_conb_1 HI LO
a1 HI event_high
a2 LO event_low
.ends

* FLIP-FLOPS
* XSPICE evaluates set and reset at the operating point, so .op and .dc see the reset code.
.subckt event_dfxtp_1 CLK D Q
a1 D CLK NULL NULL Q NULL event_dff
.ends

.subckt event_dfrtp_1 CLK D RESET_B Q
a1 RESET_B reset event_inv
a2 D CLK NULL reset Q NULL event_dff
.ends

.subckt event_dfstp_1 CLK D SET_B Q
a1 SET_B set event_inv
a2 D CLK set NULL Q NULL event_dff
.ends

.subckt event_dfrtn_1 CLK_N D RESET_B Q
a1 CLK_N clock event_inv
a2 RESET_B reset event_inv
a3 D clock NULL reset Q NULL event_dff
.ends
