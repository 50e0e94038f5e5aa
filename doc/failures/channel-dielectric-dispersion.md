# Channel ladder with negative line capacitance

The first channel netlist could not be generated. The code stopped because the line capacitance of the edge connector ladder came out negative.

The root search for the common loss factor evaluates the ends of its bracket first, and the upper end was five times the nominal loss. The dielectric R-C branches behave as capacitors below their corners, and the short connector ladder (8 ps, 0.35 dB of dielectric loss) then needed about 1.5 times its own section capacitance in branches that are still capacitive at 8 GHz. At the nominal loss the ladder was buildable, so the error came from the search and not from the channel.

We narrowed the bracket to 0.3 to 2 times the nominal loss and report a target outside it as out of reach. We also moved more of the delay into the ladders (15, 75 and 20 ps of the 200 ps) and shifted the loss towards the skin effect. This lowers the loss tangent that the ladders see to about 0.07, and the branch capacitance at 8 GHz to about a tenth of the line capacitance.
