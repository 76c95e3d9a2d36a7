# Sense device outside a usable model bin

The start-up's sense device was first drawn as nfet_01v8 W/L = 0.42/20. At ss and -40 C every analysis stopped with "Fatal: Pclm = -0.0043 is not positive" from BSIM4's parameter check, and the outputs, supply and startup benches reported nothing at ss_cold. The kit's bin for that width and length gives a negative channel-length modulation coefficient at the slow corner.

We now draw W/L = 0.42/15, which every corner accepts. Long, narrow devices should be checked at ss and ff before they are committed.
