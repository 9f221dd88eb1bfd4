# Offset rows and the mismatch realization

Figures here are from simulations of the schematic, in the runs named beside them.

The kit draws each device's mismatch in the order in which the devices appear, so any change to a netlist gives every seed a different realization. The offset bench at typical on the committed circuit before the follower and DACA changes gave 3 sigma of 0.213 uA at gain 1 and 0.155 uA at gain 8 over seeds 1 to 20 (offset, tt, run folders off_s1 to off_s20 of a copy of that circuit). The same netlist with one unconnected device placed ahead of the core, which changes nothing but the order of the draws, gave 0.262 and 0.233 uA over the same seeds (run folders shift_s1 to shift_s20). The circuit with the new followers and DACA amplifiers gives 0.284 and 0.210 uA over seeds 1 to 30 (build/runs/f1_off_s1 to f1_off_s30).

The change does not touch the copies, the sinks or the DACA array. The sensitivity of the low-pass output to the new amplifiers was checked by 1 mV in series with each pair and 0.1 uA into each gate line (half p of CF1, CF2, CF3 and DACA1, diagnostic deck, not kept, build/runs/offsens): the largest effect is 1.0 nA per mV from CF1's pair, far below the copies' terms. The offset rows therefore sit close to their 0.3 uA at gain 1 whatever the realization, and the copies and sinks of the output path are the lever if more margin is wanted.
