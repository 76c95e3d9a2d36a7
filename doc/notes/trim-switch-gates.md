# Gates of the trim switches

The seven trim switches of ztc_res are nfet_01v8 W/L = 60/0.15 in six fingers, drawn by the kit's generator. Three layout runs failed before the cell passed, all at the gates.

- The first gate via sat under the first odd strip, just below the device. Its metal1 pad touched the generator's own metal1 on that strip, which reaches the end of the diffusion, so each gate was shorted to its upper bar. Switches that share an upper bar then shorted their gates, and LVS reported the ports T0 and T1, T2 and T3, T4 and T5 as shorted (`signoff extract signoff/ztccore.toml ztc_res`). The via was moved 0.5 um lower.
- LVS then found 28 devices where the schematic has seven, with floating gates. Below L = 0.26 um the generator has no room for a poly contact on every finger, so it contacts the fingers at the top and the bottom in turn and joins neither row. The `topc 0` option is overridden in that case.
- A li bar along each row of gate contacts, with a li loop beside the device, joined the fingers but crossed the ends of the diffusion strips' li. Magic and KLayout reported 392 and 98 li.3 spacing errors (`signoff run signoff/ztccore.toml --only drc`).

The fingers are now joined by poly bars at both ends, 0.1 um clear of the diffusion, and one poly contact left of the device carries each gate to its metal3 via. DRC and LVS of ztc_res pass.
