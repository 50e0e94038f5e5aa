# T-coil skin resistance fourteen times too low

The first generated cell had 14.5 ohm across each 20.83 pH section. With it the spiral's resistance came out at 13.8 ohm at 10 GHz instead of the intended 1.5 times DC (2.8 ohm), and L_AB sagged to 561 pH.

The parallel resistance had been set from the section's own inductance. With the through current in every section, a section also carries the flux of the other seven, so it behaves as 78 pH (its share of L_AB), and the loss scales with the square of that.

The resistance is now set from the section's share of L_AB, which gives 204 ohm a section. The own network solve now gives 1.90 and 2.83 ohm for the whole spiral at 1 and 10 GHz.
