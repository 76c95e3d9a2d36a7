# Kit cell names in the trim register's ngspice view

The first ngspice view of ztc_trim named its event-driven cell models after the kit's cells (sky130_fd_sc_hd__mux2_1 with a suffix) and copied sky130_fd_sc_hd__buf_2 under its own name. `signoff sim signoff/ztcbias.toml trim_shift --corner tt` stopped before ngspice with "the schematic of sky130_fd_sc_hd__mux2_1_event has no .subckt", for those four models and the buffer. signoff drops the deck's copies of subcircuits that carry the kit's cell prefix and looks for them among the project's schematics.

The models are now named event_ and the cell name without the library prefix (event_mux2_1), and the generator copies the kit's buffer as ztc_trim_buf_2, transistors unchanged. The same command then ran the deck.
