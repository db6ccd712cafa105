# Design failures

Each entry is a failure met while building the first closed loop, with its cause and the fix. Figures
come from schematic simulations at the corner named.

## Loop closure on stand-ins

**Stand-in PFD stopped the transient.** The loop was first closed with behavioural stand-ins for the
PFD, charge pump, filter and bias (XSPICE flip-flops behind analog-digital bridges, B-source pump) around
the transistor ring and select counter. Both tries stopped near 6.9 ns at tt with "timestep too small",
once on the bias branch of a control source and once on the stand-in reference buffer. The bridges switch
in one step while the ring's edges are a few picoseconds long. We dropped the stand-in closure once the
transistor PFD and pump existed and closed the loop on transistors directly.

**Operating point of the whole core failed.** With every block as transistors, the core's operating point
did not converge (gmin and source stepping both failed). The select counter alone reproduced it: the TSPC
nodes have no DC path while the clock is static. Every deck now carries `rshunt=1e9`, which gives each
node a 1 Gohm path to ground and moves vctrl by well under 1 nA.
