# Bias reference

The bias cell drives vbt, the base net of every CML tail in the lane. Each tail is an npn13G2 on vbt with an rppd emitter resistor of 0.1 V / I, so it copies the cell's unit, an Nx=1 device carrying 0.25 mA through 400 ohm. What the lane needs from the cell is the voltage on the unit's emitter resistor, V_RE, because every tail's emitter resistor sees the same voltage and the slicer's threshold step is proportional to it. We hold V_RE at 0.100 V within 2 % over the four corners, and vcc from 2.375 to 2.625 V moves it by ±1.5 % at most.

The old cell fed the unit from vcc through a resistor, so V_RE followed vcc and two Vbe. It fell to 75 mV at the cold corner, which took the slicer step down to 3.3 mV.

## Circuit

The unit is fed from a PMOS mirror with a current that is the sum of a CTAT and a PTAT part. Both parts are set by rppd resistors of the same kind as the unit's, so

V_RE = R_unit × (V_ctat / R_ctat + ΔVbe / R_ptat)

and the resistor corner drops out. The ratio of the two parts was tuned with the four corners until V_RE came out flat, which left about 145 µA of CTAT and 100 µA of PTAT current at typical.

- **Reference stack.** xrstack feeds two diode-connected Nx=2 devices from vcc with about 40 µA.
- **CTAT branch.** xqctat follows the stack and leaves one Vbe (0.69 V at typical) across xrctat, about 4.8 kohm.
- **PTAT branch.** xmptat_feed gives the Nx=1 diode half the mirror current. The Nx=8 device runs at a slightly lower current, so about 64 mV appears across xrptat (about 630 ohm).
- **Mirror.** Both collectors pull on the diode-connected xmmirror, and xmout copies its current 1:1 into the unit's collector. Both have 0.5 µm channels and 0.1 V of source degeneration.
- **Unit and beta helper.** The Nx=4 follower sets vbt so that the unit takes exactly the mirror current. It also carries the base current of the lane's tails. xrbleed keeps 0.1 mA in it with no tails attached, and 4.7 pF of cap_cmim in series with about 20 ohm holds vbt at high frequency.

There is no start-up circuit. The stack is fed from vcc through a resistor, the CTAT current follows from it, and the only loop in the reference (through xmptat_feed and the PTAT pair) has a gain well below one. The cell therefore has no state at zero current. The price is the stack's supply dependence, which is about half of the cell's supply sensitivity.

The degeneration is there for convergence more than for matching. Without it the mirrors can push milliamps into the unit while ngspice steps gmin, and the operating point of the slicer benches failed at the slow corner (see the failure notes).

| Port | Direction | Level |
|---|---|---|
| vcc | supply | {vdd} |
| vss | supply | 0 V |
| vbt | out | tail base bias, 0.84 to 0.96 V |

## Results

All figures are schematic, from decks run with `python3 -m model.spice` and the cell alone. The bench loads vbt with a test tail (Nx=4 with a 100 ohm rppd of w=8u l=2.9u, collector on vcc through a 0 V source) and with a diode-connected Nx=1 npn13G2 whose emitter goes to vss through rppd w=2u l=2.2u. The diode draws about 0.3 mA of base-like current from vbt. The old cell is shown in the same bench.

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| V_RE of the unit, mV | 100.3 | 98.4 | 101.7 | 98.5 |
| V_RE, old cell, mV | 99.8 | 100.0 | 106.9 | 75.1 |
| unit current, µA | 244 | 217 | 274 | 221 |
| vbt, V | 0.916 | 0.844 | 0.955 | 0.961 |
| vbt, old cell, V | 0.916 | 0.846 | 0.961 | 0.930 |
| test tail current, mA | 1.020 | 0.910 | 1.149 | 0.904 |
| test tail emitter voltage, mV | 103.1 | 101.1 | 105.0 | 100.3 |
| load on vbt, mA | 0.29 | 0.26 | 0.32 | 0.26 |
| cell current from vcc with the load, mA | 1.03 | 0.91 | 1.15 | 0.94 |
| cell current without the load, mA | 0.74 | 0.65 | 0.83 | 0.68 |
| V_RE at vcc 2.375, 2.5, 2.625 V, mV | 98.9, 100.3, 101.4 | 98.4, 99.9, 101.3 | 99.1, 100.5, 101.7 | 98.5, 99.9, 101.0 |

The old cell moved from 85.9 to 113.8 mV over the same supply range at typical.

The test tail's current follows its rppd corner, as it should. Its emitter voltage is about 2 to 3 % above the unit's because its collector sits at vcc. At typical it is 98.1 mV with the collector at 0.5 V, 100.3 mV at 1.5 V and 103.1 mV at 2.5 V, from the Early effect and self-heating. The unit's own collector sits at 1.70 V.

## Start-up

We checked the operating point from the normal guess and from nodesets that put every internal node of the cell at zero current. Both give the same point at every corner. In a transient with vcc ramped from 0 to {vdd} in 0.5 ns, V_RE comes within 2 % of its final value 2.4 ns (typical), 2.9 ns (slow), 2.0 ns (fast) and 2.7 ns (cold) after the start of the ramp, with at most 0.4 % overshoot. At the cold corner almost nothing happens in the first 1.5 ns, then V_RE reaches 83 % at 2 ns. A 2 µs ramp at the cold and fast corners settles at the same values.

## Output impedance

The impedance at vbt was taken with the same load, with 1 A of AC current into vbt.

| Frequency | typical | slow | fast | cold | old cell, typical |
|---|---|---|---|---|---|
| 1 MHz, ohm | 0.7 | 2.3 | 0.0 | 1.5 | 10.5 |
| 100 MHz, ohm | 2.0 | 4.3 | 1.1 | 2.6 | 9.2 |
| 1 GHz, ohm | 17.8 | 30.2 | 10.4 | 18.3 | 9.9 |
| 10 GHz, ohm | 18.3 | 20.2 | 16.6 | 19.2 | 40.6 |
| largest, ohm | 22.8 | 30.6 | 18.4 | 21.9 | 49.4 |

The largest value of the new cell sits between 1.1 and 2.5 GHz, where the helper's output turns inductive against the vbt capacitor. A 0.1 mA step of load current with 20 ps edges moves vbt by 1.8 mV at typical and 2.1 mV at the slow corner.

## Effect on the slicer

With the new cell `python3 -m model.slicer_measure` (codes ±16, ±32 and ±63) gives the following. The old cell's figures are those in doc/slicer.md.

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| threshold step, mV | 4.24 | 4.33 | 4.16 | 4.12 |
| threshold step, old cell, mV | 4.30 | 4.46 | 4.39 | 3.31 |
| range from code 0, mV | 267 | 273 | 261 | 259 |
| least tail Vce, mV | 396 | 404 | 452 | 177 |

The step now meets 4.0 mV at every corner, but only by 3 to 4 % at the cold and fast corners. Because vbt is 31 mV higher at the cold corner than before, the slicer's least tail Vce there fell from 204 to 177 mV.

## Open points

- Mismatch was not simulated. By estimate from the kit's 10 % area spread per HBT instance, the unit's Vbe moves V_RE by 2.6 % (1σ), as in the old cell, and the PTAT pair adds 2.4 %. Together with the resistors and mirrors that is about 3.7 % against about 2.8 % for the old cell, and it eats into the slicer's 3 % margin in the dac_range samples. Four instances on each side of the PTAT pair would halve that part, but that variant failed 2 of 24 perturbed slicer operating points at the slow corner.
- xqctat runs with 0.43 V of forward bias on its collector-base junction at the cold corner (0.13 V at typical). Its beta stays at 680 there, so the junction carries no measurable current.
- The first Newton iteration of a deck with this cell can report a NaN VBIC temperature. ngspice then solves it by gmin stepping.
- The lane's PRBS run was not made with this cell. A 4 ns start-up run of the lane deck at typical showed the die rail itself ringing between 1.2 and 4.2 V after its 0.5 ns ramp, so it tells nothing about the bias cell.
