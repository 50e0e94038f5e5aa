# Lane operating point

The first whole-lane deck never found its operating point. Dynamic and true gmin stepping and source stepping all failed, and the transient operating point that ngspice tries next stopped with a time step too small. The front end with the slicers and XORs converged in seconds, and so did the dividers and the 4 GHz demultiplexers. Adding the eight 2 GHz demultiplexers, or the CMOS converters behind them, broke it again, even with a 100 Gohm shunt on every node.

The cause is the AC coupling of the transmitter. At the operating point the coupling capacitors block the transmitter's level, so the slicer inputs are exactly balanced. The slicers, XORs and demultiplexers then sit at their balanced points, and the CML-to-CMOS converters and CMOS latches behind them sit at mid-rail, where the solver meets many high-gain loops at once.

We power the lane up from zero, as the chip is: the rails ramp from 0 to {vdd} and {vcmos}, the run uses uic, and the pads start at their common mode (from the front end's own operating point at the corner), which the coupling capacitors then hold. The transmitter starts after the ramp, since an edge during the ramp stopped the run with a time step too small at that breakpoint.

## Second attempt, with the symmetry broken

A lane that starts from its operating point would need no power-up and could use KLU, which ran the step deck 20 to 27% faster with the same waveforms. We tried again at typical, each deck with the rails settled and the resets held:

| Start | Solver | Result |
|---|---|---|
| .ic on one output of every latch and converter (109 nodes) | Sparse | NaN in the first iteration (VBIC temperature limiting), then 22 CPU minutes in dynamic gmin stepping without an answer; stopped |
| the same | KLU | dynamic and true gmin stepping failed, singular matrix at deser8's inner nodes, then source stepping and the transient operating point failed with NaN on every node |
| .nodeset on all 5,122 nodes from a powered-up run | Sparse | no answer after 9 CPU minutes; stopped |
| .ic on every node but the thermal ones, from the same run | Sparse | NaN in the first iteration, no answer after 12 CPU minutes; stopped |
| .ic on every node | KLU | refused at setup (an .ic on a node that has no diagonal entry in KLU) |
| the same 1 Gohm shunt with either start | KLU | singular matrix at an r3_cmc internal node of a slicer DAC bit, then gmin stepping failed |
| optran, supplies ramped in 1.5 ns, 100 ps and 1 ns steps | Sparse | NaN at the first step, then time step too small |

A start from every node's voltage under uic fails at its first time point as well (time step too small at vcc_die), because the devices' internal nodes and the package inductors' currents start at zero. KLU under uic stops at the first time point at the same r3_cmc node. So the lane keeps its power-up under uic with Sparse, and its start at the steady temperature comes from a start run (doc/failures/lane-thermal-transient.md).

## Rail ringing after power-up

With the bare decoupling bank (202 pF on vcc behind 0.15 nH of bond wires and pins) the die rail rang between 1.2 and 4.2 V after the 0.5 ns ramp, with a decay time near 12 ns, because nothing in the loop is resistive: the CML stages draw their current through current sources. The decap cell now puts an rsil resistor under each plate, about 0.9 ohm for the vcc bank and 3.2 ohm for the vdd bank, close to each ring's characteristic impedance, which damps it to a zeta of about 0.5.
