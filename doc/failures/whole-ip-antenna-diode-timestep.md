# Whole-IP cold start stopped on the antenna diodes

The first cold-start runs of the whole IP at tt stopped between 9 ms and 180 ms with "timestep too small", always reported at a p+/n-well antenna diode (`dpantenna`) of the reference or of the LDO's supply check, at VS of 0.25 to 0.8 V where those blocks are still off. The reference and LDO alone, and the bridge with them, ran to Rdy. Adding the zero-crossing detector or the pulse generator with the SSHI switch made the run stop, yet the stop came at exactly the same time with the reference's diodes replaced by others, so the diode model was the victim of a disturbance and not its cause. Tighter tolerances, gear order 2, `rshunt`, a larger `gmin`, KLU and ideal resistors in the reference each moved the stop but none removed it.

Cause: the kit's antenna-diode model (three parallel diodes with high-injection knee, series resistance and a soft breakdown) does not converge near zero bias when its node is disturbed by a few microvolts. We did not find which term.

Fix: the junctions of the reference and of the LDO's supply check are now diode-connected vertical PNPs (`pnpMPA`, emitter on the node, base and collector on ground), the usual bandgap device, with emitter areas of 100 um2 (reference, ratio 8) and 25 um2 (supply check). The same deck then ran to Rdy. After the change the reference gave VREF = 0.606 V, v_start_v = 1.16 V and Rdy thresholds of 1.615 and 1.401 V at tt.
