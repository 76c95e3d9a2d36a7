# Hold repair on the trim register driven by clock uncertainty

The first SDC of ztc_trim set one clock uncertainty of 0.25 ns for setup and hold. The stock flow, with CORNERS = slow fast and a hold margin of 0.2 ns, then inserted 19 dlygate4sd3 hold buffers into a register of 29 cells. A run of flow/judge.tcl on the routed design at ff_n40C_1v95 showed why: a shift or load path from a flop through its mux takes 0.28 ns at the fast corner (0.20 ns clock to Q and 0.08 ns of mux), against 0.25 ns of uncertainty and 0.2 ns of margin. The tree's skew was already in the propagated clock, so the uncertainty counted it twice.

The SDC now sets 0.25 ns of uncertainty for setup and 0.05 ns for hold, and the flow's hold margin is 0.1 ns. The flow inserts no hold buffer, and the worst hold slack with a 5% derate is 0.25 ns at ff_n40C_1v95 (scripts/flow.py). The buffers that remain are the flow's port buffers.
