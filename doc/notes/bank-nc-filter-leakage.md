# Leakage of the range decoders through the NC filter

The filter_offset row holds V(NC) - V(NCD) at 125 C to 50 uV. It reads 0.50 mV to 1.01 mV at the corners (0.75 mV at tt, 1.01 mV at ff_hot on the drift bench) and stays open.

## Cause

Each sink feeds its two switched cascode gate lines (GON and GOFF) from NC through a 50 kOhm res_high_po (RSW) and LVT transmission gates, with a fall limiter and a switch under each line. The off transmission gate to the unselected line, the off switch under the limiter of the selected line and every diffusion on those nodes leak about 0.13 nA a sink at ff_hot, mostly drain junctions reverse biased by 0.4 V to 0.9 V. The 1.7 MOhm of the NC filter turns 29 pA for all four sinks into 50 uV, which is about one off diffusion at 125 C. Junction leakage follows the reverse bias of a diffusion and not its V_DS, so no choice of switch removes it while the decoder hangs on NC.

## Attempts

Every figure is from `signoff sim signoff/ztcbias.toml BENCH --corner C` on the extracted core and the schematic bank.

1. MGONN and MGOFFN as nfet_01v8 in place of the LVT devices: 0.65 mV at ff_hot.
2. The same without the power-down switches MPGON and MPGOFF on the gate lines: 0.55 mV at ff_hot.
3. Output cascodes MO1 to MO9 on NC in both ranges, the range steering the units by the dump cascodes' gate line alone (GOFF pulled to VDD in the 1 uA range, which lifts the unit drains about 0.75 V). NC then touches gates only, and filter_offset read 21.7 uV at tt and 18.9 uV at ff_hot. The drains' swing coupled onto NB through the units' overlap, and range_settle read 3.03 us at tt and 2.95 us at ff_hot against 1 us.
4. Attempt 3 with NB on six MIM units behind three filter segments, which halves the kick at the same corner: range_settle 0.003 us, filter_offset 18.9 uV, psrr, noise and pd met at tt and ff_hot. The outputs bench then missed sink_error at ff_hot, 17.7% in the 1 uA range (0.83% at 27 C). With OUT at 0.5 V the off output cascodes see NC on their gates and OUT on their sources, so they conduct backwards from the lifted unit drains into the output. The design went back to the switched gate lines.

A fix needs the cascode gate lines to reach NC's voltage through no leaking diffusion, for example a low-offset follower of NCD per sink behind the switches. Such a follower's own offset and noise would then sit on the cascode gates, which is not yet designed.
