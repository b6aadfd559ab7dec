# Whole-IP cold start stopped on the antenna diodes

The first cold-start runs of the whole IP at tt stopped between 9 ms and 180 ms with "timestep too small", reported at a p+/n-well antenna diode (`dpantenna`) of the reference or of the LDO's supply check, at VS of 0.25 to 0.8 V where those blocks are still off. We replaced those junctions by diode-connected vertical PNPs (`pnpMPA`, emitter on the node, base and collector on ground, emitter areas of 100 um2 in the reference with a ratio of 8, and 25 um2 in the supply check), which is the usual bandgap device, and a reduced deck then ran to Rdy.

That deck, like every bisect of that afternoon, had a fault of its own: the benches named the top-level ground GND, and under the kit's `.spiceinit` GND is an ordinary node, so the whole IP floated. With the benches on node 0 the stop came back, now reported at the PNP, so the junction model was not the cause (see `whole-ip-timestep-at-decisions.md`). The PNPs are kept because they are the better CTAT device. After the change the reference gave VREF = 0.606 V, v_start_v = 1.16 V and Rdy thresholds of 1.615 and 1.401 V at tt.

Fix for the bench fault: every deck uses node 0 at its top level, and GND only as a subcircuit port.
