* model_va: the Verilog-A model of every output in both ranges
${models}

Vhold HOLD 0 0.9
${instances}

.control
pre_osdi ${osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 125 1
wrdata model_va.txt ${currents}
.endc
.end
