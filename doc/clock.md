# CML clock path

The bench's 8 GHz clock enters one clkbuf_cml (slicer=1), which drives the clock pairs of the six slicers at the slicer clock level and the first div2_cml (units=2). The two latch outputs of that divider are 4 GHz clocks in quadrature. Each goes through its own clkbuf_cml (slicer=0) to two demux_cml clock inputs, and the qi phase also clocks the second div2_cml (units=1). The qi output of the second divider goes through one more clkbuf_cml (slicer=0) to the eight 2 GHz demux_cml and the cml2cmos that starts the CMOS clock. Its qq output is not used.

| Net | Driven by | Load | Level at typical |
|---|---|---|---|
| 8 GHz bench clock | bench, 50 ohm a side | clkbuf_cml slicer=1 | 1.45 V, 400 mV differential peak |
| slicer clock | clkbuf_cml slicer=1 | 6 slicers (12 bases a line), div2_cml units=2, 100 fF a line | 1.30 V |
| 4 GHz qi, qq | div2_cml units=2 | one clkbuf_cml each | 1.50 V |
| 4 GHz I and Q clocks | clkbuf_cml slicer=0 | 2 demux_cml each, div2_cml units=1 on I, 50 fF a line | 1.44 V |
| 2 GHz qi | div2_cml units=1 | clkbuf_cml | 1.50 V |
| 2 GHz clock | clkbuf_cml slicer=0 | 8 demux_cml, cml2cmos, 150 fF a line | 1.44 V |

Levels are the midpoint between the high and low level of each wire. Every clock here is at least 300 mV differential peak at typical, slow and fast. The cold corner falls short, as explained under open points.

## Bench clock

The lane bench drives inp and inn of the 8 GHz buffer DC coupled, through 50 ohm on each side. Each side swings from 1.25 V to 1.65 V, so the common mode is 1.45 V and the swing is 400 mV differential peak (800 mVppd). Edges are 20 ps linear ramps and the duty cycle is 50%. The source is off chip and does not track the die, so the same levels are used at every corner. The buffer input is two bare bases, so the pins see the source voltage with a few ps of RC.

## clkbuf_cml

`.subckt clkbuf_cml inp inn outp outn vbt vcc vss slicer=0`

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | CML clock level, about 1.45 V, at least 300 mV differential peak |
| outp, outn (slicer=1) | out | about 1.30 V, 380 mV differential peak |
| outp, outn (slicer=0) | out | about 1.44 V, 340 mV differential peak |
| vbt | in | tail bias from bias |
| vcc, vss | supply | 2.5 V, 0 V |

The cell is one switching pair with resistor loads, a head resistor shared by both loads, and an emitter follower on each output. The head resistor sets the output common mode. In the slicer variant it takes 140 mV, which puts the output one Vbe below the CTLE common mode.

| Part | slicer=1 | slicer=0 | Why |
|---|---|---|---|
| switching pair | Nx=1 | Nx=1 | least load on the driver, near peak fT at 2 mA |
| stage tail | 2 mA (Nx=8, 51 ohm) | 0.5 mA (Nx=2, 204 ohm) | |
| loads | 200 ohm | 700 ohm | 400 mV and 350 mV collector swing |
| head | 70 ohm | 60 ohm | output common mode |
| followers | Nx=2, 2 mA each | Nx=1, 0.75 mA each | falling edge into the line |
| total | 6.0 mA | 2.0 mA | |

A follower pulls its line down only with its tail current, so most of the current goes to the followers. The standard variant was first built as a 1 mA stage with 0.5 mA followers. Its 2 GHz output then fell to 270 mV at the slow corner, because the falling edge could not cross the 150 fF line and 33 bases in half a period. Moving current to the followers fixed that. The follower outputs still rise faster than they fall, so the crossing of p and n sits 30 to 90 mV above the midpoint level.

## div2_cml

`.subckt div2_cml clkp clkn rst qip qin qqp qqn vbt vcc vdd vss units=2`

| Port | Direction | Level |
|---|---|---|
| clkp, clkn | in | CML clock level or the slicer clock level |
| rst | in | CMOS on vdd, 1 = reset |
| qip, qin | out | about 1.50 V, 350 mV differential peak |
| qqp, qqn | out | as qi |
| vbt | in | tail bias from bias |
| vcc, vdd, vss | supply | 2.5 V, 1.2 V, 0 V |

Two CML latches form a loop. Latch A is transparent while clkp is above clkn and takes the inverted output of latch B. Latch B is transparent while the clock is low and copies latch A. Followers bring both latches out.

| Output | Latch | Toggles on | Delay from the clock crossing, typical |
|---|---|---|---|
| qi | A | rising edge of the input clock | 25.3 ps (units=2), 37.5 ps (units=1) |
| qq | B | falling edge of the input clock | 25.3 ps (units=2) |

qq therefore lags qi by one input half period, a quarter of the output period. The 4 GHz demux_cml of the I streams therefore takes the clock buffered from qq, which toggles on the 8 GHz fall, and the one of the Q streams the clock from qi.

| Part | units=2 (8 GHz in) | units=1 (4 GHz in) | Why |
|---|---|---|---|
| latch tail | 0.5 mA (Nx=2, 200 ohm) | 0.25 mA (Nx=1, 400 ohm) | one bias unit a unit |
| latch loads | 750 ohm | 1500 ohm | 350 mV swing, so the outputs keep 300 mV with margin |
| switching devices | Nx=1 | Nx=1 | fastest at these currents |
| followers | 4 x 0.25 mA | 4 x 0.25 mA | each drives one clock buffer input |
| total | 2.0 mA | 1.5 mA | |

The latch loads go straight to vcc, without the usual head resistor. The outputs then sit about 50 mV above the nominal 1.45 V clock level. We keep that because the clock buffers behind the dividers need it for their tails at the cold corner (see below).

### Reset

Each latch has a second npn, the force device, whose collector is on the p collector of the latch and whose emitter shares the tail's emitter resistor. With rst=1 the tail base is grounded and the force base is at vbt, so the latch current flows into the p load. Both latches then hold q=0 (qip about 380 mV below qin at typical) at their normal levels, with or without a clock, and the buffers behind them hold their outputs low. The operating point is never the balanced one.

When rst falls, the tail base goes to vbt at once. The force base follows rstb, which rises slowly through a weak inverter pull-up (0.5/0.5 um), so the force lets go about 0.25 ns later. Because the two devices share the emitter node, the current moves from the force to the tail without a gap. The first edge after release is always qi rising, at the first rising clock edge after the force lets go. If the force lets go while the clock is high, qi rises at that moment. qq rises on the next falling edge. The release is not synchronous to the clock, so the division phase depends on when rst falls. The logic's choice among four word maps covers this.

| rst falls at | First edge | Next | Shortest qi interval |
|---|---|---|---|
| 0.525 ns | qi rise, 0.820 ns | qq rise, 0.861 ns | 100 ps |
| 0.556 ns | qi rise, 0.924 ns | qq rise, 0.986 ns | 123 ps |
| 0.587 ns | qi rise, 0.924 ns | qq rise, 0.986 ns | 123 ps |
| 0.619 ns | qi rise, 0.929 ns | qq rise, 0.986 ns | 117 ps |

These are the typical corner, 8 GHz bench (run release), with rst driven through 200 ohm with a 50 ps ramp. A normal qi interval is 125 ps, so no runt pulse reaches the second divider.

## Testbench

The clock-path testbench (run chain) has every cell above as transistors, with one bias cell feeding their vbt. The loads are npn13G2 pairs with their tails:

- Each slicer is a master and a slave clock pair (Nx=1, 1.25 mA tails). Each clock device sits under a device whose base is at the CTLE level (vcc - 0.35 V), so its collector voltage is real. Three slicers take the clock with swapped polarity.
- Each demux_cml is four clock pairs, with 0.5 mA tails at 4 GHz and 0.25 mA tails at 2 GHz. The cml2cmos input is one pair with a 0.25 mA tail.
- Wire loads are 100 fF a line for the slicer clock, 20 fF on each divider output, 50 fF on the 4 GHz lines and 150 fF on the 2 GHz lines.

The loads take vbt from bias cells of their own, so the bias cell of the clock cells carries only their tails. rst is held for 0.5 ns and released with a 50 ps ramp through 200 ohm. Levels, swings, delays and currents are taken from 2.5 ns to 4 ns.

## Results

Schematic figures from run chain at each corner. The last column is the cold corner again with the vbt of the clock cells held at 0.979 V by a bench source, which gives the nominal 0.25 mA per bias unit (run chain_nominal). It stands for a bias cell that holds its current at -20 C.

| Figure | typical | slow | cold | fast | cold, nominal tails |
|---|---|---|---|---|---|
| supply current, all six cells (mA) | 15.4 | 14.2 | 10.6 | 17.9 | 15.6 |
| clkbuf_cml slicer=1 (mA) | 5.99 | 5.54 | 4.14 | 6.95 | 6.07 |
| div2_cml units=2 (mA) | 1.95 | 1.77 | 1.34 | 2.29 | 1.97 |
| clkbuf_cml slicer=0, each (mA) | 1.99 | 1.84 | 1.37 | 2.30 | 2.02 |
| div2_cml units=1 (mA) | 1.46 | 1.34 | 1.01 | 1.72 | 1.48 |
| slicer clock, differential peak (mV) | 382 | 365 | 275 | 413 | 418 |
| slicer clock, midpoint / crossing (V) | 1.30 / 1.38 | 1.23 / 1.30 | 1.23 / 1.29 | 1.38 / 1.47 | 1.09 / 1.17 |
| 4 GHz qi and qq, differential peak (mV) | 346 | 340 | 259 | 372 | 382 |
| 4 GHz qi and qq, midpoint (V) | 1.50 | 1.44 | 1.38 | 1.58 | 1.31 |
| 4 GHz I and Q clocks, differential peak (mV) | 345 | 354 | 259 | 361 | 387 |
| 4 GHz I and Q clocks, midpoint (V) | 1.44 | 1.36 | 1.33 | 1.52 | 1.24 |
| 2 GHz clock, differential peak (mV) | 338 | 329 | 246 | 357 | 371 |
| clkbuf input edge to slicer clock crossing, rise / fall (ps) | 11.6 / 11.0 | 15.2 / 14.9 | 14.1 / 13.8 | 9.1 / 8.2 | 13.1 / 12.5 |
| slicer clock rise to qi, fall to qq (ps) | 25.3 / 25.3 | 33.0 / 32.9 | 31.0 / 30.9 | 19.6 / 19.4 | 29.0 / 29.0 |
| qi to qq spacing (ps, 62.5 ideal) | 61.9 | 62.1 | 62.1 | 61.5 | 62.0 |
| bench clock edge to 4 GHz I / Q clock (ps) | 55.0 / 53.5 | 72.3 / 70.7 | 67.6 / 66.1 | 42.2 / 40.5 | 62.5 / 61.0 |
| 4 GHz I clock rise to 2 GHz qi (ps) | 37.5 | 49.3 | 45.6 | 29.1 | 42.0 |
| bench clock edge to 2 GHz clock (ps) | 129.6 | 171.9 | 160.8 | 98.3 | 146.7 |
| worst base-collector forward bias, running (V) | 0.356 | 0.347 | 0.265 | 0.381 | 0.391 |
| the same, including reset and release (V) | 0.425 | 0.423 | 0.335 | 0.454 | 0.458 |
| least tail collector-emitter voltage (V) | 0.478 | 0.465 | 0.366 | 0.444 | 0.215 |
| stand-in slicer clock pair, forward bias / tail voltage (V) | 0.246 / 0.434 | 0.242 / 0.409 | 0.274 / 0.330 | 0.244 / 0.482 | |

The worst forward bias is always on a latch transistor of a divider, whose base sits a full latch swing above its collector when it conducts. Every transistor of the clock buffers stays reverse biased (-0.015 V at worst). The peak that includes the reset lasts a few tens of ps, while the tail and force devices hand over. The least tail voltage is that of div2_cml units=2, which takes its clock at the slicer level, except at the fast corner, where it is the stage tail of the 8 GHz buffer. The stand-in slicers take vbt from their own bias cell, so at the cold corner their tails run at the same reduced current that today's bias cell gives.

Each cell stays within its budget (6.0, 2.0, 2.0 and 1.5 mA) at typical, and the clock path draws 15.4 mA (38.4 mW) in all.

Reset was checked at every corner in the 8 GHz bench (run release) with rst falling at four points across one clock period. In all 14 cases the held state was qi=0 and qq=0, and the first edge was qi rising, then qq rising on the next falling clock edge. The first qi edge came 0.22 to 0.47 ns after rst fell, and the shortest first qi interval was 94 ps (cold).

### Highest input frequency

The dividers were driven alone from a 50 ohm source with a sine of 300 mV differential peak, the least that a clock net may carry, at the slow corner (run fmax). The common mode was the one the driving buffer gives at that corner. Each output drives a clkbuf_cml (slicer=0) through 20 fF. A divider passes when its output edges over the last 32 input cycles are evenly spaced at one input period.

| Divider | Input common mode | Divides up to | Fails at | Output at the working rate |
|---|---|---|---|---|
| units=2 | 1.23 V | 22 GHz | 23 GHz | 346 mV at 8 GHz, 301 mV at 12 GHz |
| units=1 | 1.36 V | 12 GHz | 13 GHz | 348 mV at 4 GHz |

The 8 GHz divider thus has 2.75 times margin in frequency at the slow corner. Above 12 GHz its outputs fall below 300 mV before it stops dividing.

## Open points

- bias gives 0.166 mA per unit at the cold corner, not 0.25 mA (vbt is 0.932 V where 0.979 V is needed). Every current in the clock path is then 69% of typical, and every clock swing falls below 300 mV (275 mV slicer clock, 246 mV at 2 GHz). With nominal tails the swings are 371 to 418 mV.
- With nominal tails at the cold corner the slicer clock midpoint is 1.09 V. The first divider's tail then has 0.215 V, below the 0.3 V rule, although it still divides with normal swing and delay. The slicer clock pairs will see the same. The slicer clock sits one Vbe below the CTLE output by design, so this is a limit of the stack at 2.375 V and -20 C. The falling current of today's bias cell hides it.
- The tails of the buffers behind the dividers have 0.32 to 0.35 V at the cold corner with nominal tails. In an earlier version, whose divider outputs sat 80 mV lower, they had 0.24 to 0.26 V. This is why the outputs sit 50 mV above the usual clock level.
- Divider latch transistors reach 0.27 to 0.39 V of base-collector forward bias in operation, more than the 0.2 V held elsewhere in the lane. A smaller latch swing would take the outputs below 300 mV.
- The crossing of each buffered clock lies 30 to 90 mV above its midpoint, because the falling edge is slower.
- The loads are npn13G2 stand-ins, not the slicer and demux_cml cells. The clock path should be run again with the real cells when they exist.
- The qq output of the second divider is unused, but its followers still draw 0.5 mA.
