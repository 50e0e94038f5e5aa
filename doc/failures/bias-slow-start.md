# Bias: 50 ns to settle after the supply ramp

A precise version of the bias cell took 40 to 55 ns after a 0.5 ns ramp of vcc before V_RE came within 2 % of its final value, and vbt stayed near 0 V for the first 20 ns. The lane ramps its rails in 0.5 ns and compares data from 3.5 ns, so every tail would have been off while the lane ran.

Reference branches of 20 to 40 µA had to pull the gates of 1 µm long PMOS mirrors (about 1 pF at the CTAT mirror) down from vcc, and a series RC on the unit's collector added a slow pole-zero pair to the vbt loop. A gate capacitor to ground that helped at one ramp rate gave a twofold overshoot at a slightly larger size, so we did not use it.

The cell now sums both currents in one 1:1 mirror at the full 0.25 mA, with 0.5 µm channels, and the unit loop has no compensation network, since the small mirror leaves the unit's collector fast enough. The PTAT device went from two Nx=10 devices to one Nx=8, and its diode runs at half the mirror current, so the base node that starts the PTAT branch charges quickly. V_RE now settles within 2 % 2.0 to 2.9 ns after the start of the ramp, with less than 0.4 % overshoot.
