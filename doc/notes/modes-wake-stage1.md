# Power-down: slow wake from stage1 at VDD

Power-down holds stage1 of ztc_opamp at VDD and drive at ground, so that the Miller capacitor cannot leave MN on. When PD falls, the capacitor still holds the full supply between the two nodes. The start-up pulls PG down until Z passes the threshold of MSN (about 0.6 V at ss_cold) and then lets go, so the op-amp's input pair sees Z near 0.6 V with R near ground. At that common mode the degenerated LVT pair is starved and the tail device M7 is in triode, and stage1 fell from VDD at under 0.1 V/us. M5 stays off until stage1 is below its live value, so drive and MN stayed off, and meanwhile SU rose and fell every few microseconds as Z sagged and the start-up pulled again.

The pd bench on the extracted core read a wake-up of 16.9 us at ss_cold and 7.2 us at tt, and 18.4 us at sf, -40 C, 1.62 V, high R (`signoff sim crossings/ztcbias.toml pd --corner sf_cold_lv_high`), against the 20 us row. A supply ramp does not show it, because stage1 starts low there and MN helps the start-up from the beginning.

We added MSK to ztc_opamp, an nfet_01v8 of W/L = 2/1 from stage1 to ground with its gate on SU, which therefore becomes an input of ztc_opamp. While the start-up is active it pulls stage1 down, so M5 and MN turn on as after a ramp. SU is at ground once the core runs, and MSK then leaks tens of picoamperes into stage1 at ff, 125 C, a few microvolts of input offset. In probes on the schematic a minimum-size MSK (0.42/1) gave 12.8 us at ss_cold, because SU swings to 0.4 V to 0.7 V while Z hovers at the threshold, and a source follower from SU onto drive did not help at all. With MSK at 2/1 the wake-up reads 3.3 us at tt, 9.0 us at ss_cold, 1.8 us at ff_hot and 10.2 us at sf, -40 C, 1.62 V, high R.
