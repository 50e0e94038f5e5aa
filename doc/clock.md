# CML clock path

The bench's 8 GHz clock enters one clkbuf_cml (slicer=1), which drives the clock pairs of the six slicers at the slicer clock level and the first div2_cml (units=2). The two latch outputs of that divider are 4 GHz clocks in quadrature, qi (net c4i after its buffer) and qq (c4q). Each goes through its own clkbuf_cml (slicer=0) to two demux_cml clock inputs and one 2 GHz divider. Each stream set has a 2 GHz div2_cml (units=1) of its own, and each drives its set's four 2 GHz demux_cml through one more clkbuf_cml (slicer=0). The I set's divider also drives the cml2cmos that starts the CMOS clock. The qq outputs of the 2 GHz dividers are not used. The 2 GHz dividers take the slice's reset, and the first divider takes it through reset_delay, so that it leaves reset last.

| Net | Driven by | Load | Level at typical |
|---|---|---|---|
| 8 GHz bench clock | bench, 50 ohm a side | clkbuf_cml slicer=1 | 1.45 V, 400 mV differential peak |
| slicer clock | clkbuf_cml slicer=1 | 6 slicers (12 bases a line), div2_cml units=2, 100 fF a line | 1.42 V |
| 4 GHz qi, qq | div2_cml units=2 | one clkbuf_cml each | 1.60 V |
| c4i, c4q | clkbuf_cml slicer=0 | 2 demux_cml and one div2_cml units=1 each, 50 fF a line | 1.44 V |
| 2 GHz qi of each set | div2_cml units=1 | clkbuf_cml | 1.59 V |
| c2i | clkbuf_cml slicer=0 | 4 demux_cml (I set), cml2cmos, 90 fF a line | 1.44 V |
| c2q | clkbuf_cml slicer=0 | 4 demux_cml (Q set), 80 fF a line | 1.44 V |

Levels are the midpoint between the high and low level of each wire. Every clock here is at least 300 mV differential peak at every corner, except the divider outputs, which carry about 180 mV (see Latch swing and forward bias).

## Bench clock

The lane bench drives inp and inn of the 8 GHz buffer DC coupled, through 50 ohm on each side. Each side swings from 1.25 V to 1.65 V, so the common mode is 1.45 V and the swing is 400 mV differential peak (800 mVppd). Edges are 20 ps linear ramps and the duty cycle is 50%. The source is off chip and does not track the die, so the same levels are used at every corner. The buffer input is two bare bases, so the pins see the source voltage with a few ps of RC.

## clkbuf_cml

`.subckt clkbuf_cml inp inn outp outn vbt vcc vss slicer=0`

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | CML clock level, about 1.45 V, at least 300 mV differential peak |
| outp, outn (slicer=1) | out | about 1.42 V, 375 mV differential peak |
| outp, outn (slicer=0) | out | about 1.44 V, 340 mV differential peak |
| vbt | in | tail bias from bias |
| vcc, vss | supply | 2.5 V, 0 V |

The cell is one switching pair with resistor loads, a head resistor shared by both loads, and an emitter follower on each output. The head resistor sets the output common mode. In the slicer variant it takes 50 mV, which puts the output about 0.12 V above one Vbe below the CTLE common mode.

| Part | slicer=1 | slicer=0 | Why |
|---|---|---|---|
| switching pair | Nx=1 | Nx=1 | least load on the driver |
| stage tail | 1 mA (Nx=4, 102 ohm) | 0.5 mA (Nx=2, 204 ohm) | |
| loads | 400 ohm | 700 ohm | 400 mV and 350 mV collector swing |
| head | 50 ohm | 60 ohm | output common mode |
| followers | Nx=2, 2.5 mA each | Nx=1, 0.75 mA each | falling edge into the line |
| total | 6.0 mA | 2.0 mA | |

A follower pulls its line down only with its tail current, so most of the current goes to the followers. Both variants started with more current in the stage and came out short of swing on their heaviest line. The follower outputs still rise faster than they fall, so the crossing of p and n sits 15 to 80 mV above the midpoint level.

## div2_cml

`.subckt div2_cml clkp clkn rst qip qin qqp qqn vbt vcc vdd vss units=2`

| Port | Direction | Level |
|---|---|---|
| clkp, clkn | in | CML clock level or the slicer clock level |
| rst | in | CMOS on vdd, 1 = reset |
| qip, qin | out | about 1.60 V, 185 mV differential peak |
| qqp, qqn | out | as qi |
| vbt | in | tail bias from bias |
| vcc, vdd, vss | supply | 2.5 V, 1.2 V, 0 V |

Two CML latches form a loop. Latch A is transparent while clkp is above clkn and takes the inverted output of latch B. Latch B is transparent while the clock is low and copies latch A. Followers bring both latches out.

| Output | Latch | Toggles on | Delay from the clock crossing, typical |
|---|---|---|---|
| qi | A | rising edge of the input clock | 17.4 ps (units=2), 25.1 ps (units=1) |
| qq | B | falling edge of the input clock | 17.4 ps (units=2) |

qq therefore lags qi by one input half period, a quarter of the output period. The 4 GHz demux_cml of the I streams takes the clock buffered from qq, which toggles on the 8 GHz fall, and the one of the Q streams the clock from qi.

| Part | units=2 (8 GHz in) | units=1 (4 GHz in) | Why |
|---|---|---|---|
| latch tail | 0.5 mA (Nx=2, 200 ohm) | 0.25 mA (Nx=1, 400 ohm) | one bias unit a unit |
| latch loads | 376 ohm | 752 ohm | 185 mV swing keeps every latch pair within 0.2 V of forward bias, and the clock buffers restore it to more than 300 mV |
| switching devices | Nx=1 | Nx=1 | fastest at these currents |
| followers | 4 x 0.25 mA | 4 x 0.25 mA | each drives one clock buffer input |
| total | 2.0 mA | 1.5 mA | |

The latch loads go straight to vcc, without the usual head resistor. The outputs then sit about 150 mV above the nominal 1.45 V clock level. We keep that because the clock buffers behind the dividers need it for their tails at the cold corner (see below).

### Two dividers at 2 GHz

The I streams' 4 GHz demultiplexers run on c4q and change their outputs just after its falling edge, and the Q streams' run on c4i. A 2 GHz demultiplexer samples best midway between those changes. The I set's 2 GHz divider therefore toggles on the rising edge of c4i and the Q set's on the falling edge of c4q (its clock inputs crossed in the lane deck). The divider and its buffer take about 65 ps at typical, so each 2 GHz edge falls about 15 ps past the middle of its set's 4 GHz bits (110 ps of margin in a lane run at typical). A divider on its own set's 4 GHz clock would put its edge 60 ps later, with about 64 ps of margin. A single divider for both sets, as in the first cut, gave the Q set 44 ps at slow (lane run of 496435c).

Both 2 GHz dividers leave reset before the first divider (Release order below), which ties their phases to each other in form 0 of the word map (doc/word_map.md). The lane prints demux2_margin_i_ps and demux2_margin_q_ps, the least distance from a 2 GHz clock edge to a change of that set's 4 GHz data.

### Reset

Each latch has a second npn, the force device, whose collector is on the p collector of the latch and whose emitter shares the tail's emitter resistor. With rst=1 the tail base is grounded and the force base is at vbt, so the latch current flows into the p load. Both latches then hold q=0 (qip about 210 mV below qin at typical) at their normal levels, with or without a clock, and the buffers behind them hold their outputs low. The operating point is never the balanced one.

When rst falls, the tail base goes to vbt at once. The force base follows rstb, which rises slowly through a weak inverter pull-up (0.5/0.5 um), so the force lets go 0.2 to 0.4 ns later. Because the two devices share the emitter node, the current moves from the force to the tail without a gap. The first edge after release is always qi rising, at the first rising clock edge after the force lets go. If the force lets go while the clock is high, qi rises at that moment. qq rises on the next falling edge. The release is not synchronous to the clock, so the first divider's phase against the 8 GHz clock depends on when its reset falls.

| rst falls at | First edge | Next | Shortest qi interval |
|---|---|---|---|
| 0.525 ns | qi rise, 0.822 ns | qq rise, 0.863 ns | 99 ps |
| 0.556 ns | qi rise, 0.925 ns | qq rise, 0.987 ns | 123 ps |
| 0.587 ns | qi rise, 0.925 ns | qq rise, 0.987 ns | 123 ps |
| 0.619 ns | qi rise, 0.931 ns | qq rise, 0.987 ns | 116 ps |

These are the typical corner in the 8 GHz testbench (run release), with rst driven through 200 ohm with a 50 ps ramp. A normal qi interval is 125 ps.

### Release order

The 2 GHz dividers take rst, and the first divider takes rst_d4 from reset_delay, which follows rst up at once and falls some hundreds of ps after it. While the first divider is held, its qi and qq stay low, so c4i and c4q are static low. The Q set's divider, whose clock inputs are crossed, then sees a high clock with latch A transparent, and it takes its first state (qi rising) as soon as its force lets go. The I set's divider sees a low clock and waits for the first rising edge of c4i, which can only come after the first divider lets go. c2q therefore leads c2i by 62.5 ps at any release phase, which is form 0 of the word map.

Two margins decide the form. The I divider must be free before the first c4i rise, or it toggles one 4 GHz period late. The Q divider must have toggled before the first c4q rise, where its latch B opens, or it takes its first state on the first c4q fall. Both margins are the delay of reset_delay plus the first divider's time to its first edges. With one reset for all three dividers, as in the first cut, the I divider's margin was only the first divider's time to c4i (doc/failures/div2-release-race.md).

## reset_delay

`.subckt reset_delay rst rst_delayed vdd vss`

| Port | Direction | Level |
|---|---|---|
| rst | in | CMOS on vdd, 1 = reset |
| rst_delayed | out | CMOS on vdd, rises with rst and falls a delay after it |
| vdd, vss | supply | 1.2 V, 0 V |

An inverter charges a MIM capacitor through an rppd resistor, and two more inverters square up the ramp. A NAND of the inverted rst and the squared ramp gives the output, so rst asserts it through two gates and only the release waits for the ramp. The RC moves by about 20% over the corners, less than a starved inverter would, and the gates behind it set most of the spread.

| Part | nmos / pmos, or value | Why |
|---|---|---|
| charging inverter | 1 / 4 um | its pull-up adds about 1 kohm to the resistor |
| resistor | rppd 0.5 x 5 um, 2.7 kohm | |
| capacitor | cap_cmim 7 x 7 um, 75 fF | |
| ramp inverter | 0.5 / 0.75 um | switches near half the rail |
| output NAND | 5 / 3 um, nmos stacked | six reset gates of a div2_cml and 5 fF of route |

A reset shorter than about 1 ns leaves the capacitor partly charged and gives a shorter delay. The cell draws only leakage when static, so the lane deck feeds it from vdd_die, outside the block ammeters.

## Testbench

The clock-path testbench (run chain_real) has every cell above as transistors, with one bias cell feeding their vbt. The loads are the real cells where they exist:

- Six slicer cells at code 0, with their data inputs held 50 mV apart at the CTLE level (vcc - 0.35 V). Three take the clock with swapped polarity.
- Four demux_cml (units=2) on the 4 GHz clocks and eight demux_cml (units=1) on the 2 GHz clock, with static data.
- One npn13G2 pair with a 0.25 mA tail in place of cml2cmos. With the real cml2cmos the transient stopped at its first time point in this testbench.
- Wire loads of 100 fF a line for the slicer clock, 20 fF on each divider output, 50 fF on the 4 GHz lines and 150 fF on the 2 GHz lines.

The loads take vbt from bias cells of their own, so the bias cell of the clock cells carries only their tails. rst is held for 0.5 ns and released with a 50 ps ramp through 200 ohm. Levels, swings, delays and currents are taken from 2.5 ns to 4 ns. The bias cell was being reworked while these runs were made, so the table gives the bias unit current that each run had. Currents and swings scale with it.

## Results

Schematic figures from run chain_real at each corner, with the first latch loads (1500/units ohm, about 350 mV of swing). Latch swing and forward bias below gives the present loads.

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| bias unit current in the run, div2_cml units=2 current over 8 (mA) | 0.244 | 0.216 | 0.221 | 0.269 |
| supply current, all six cells (mA) | 15.4 | 13.8 | 14.0 | 16.9 |
| clkbuf_cml slicer=1 (mA) | 5.98 | 5.36 | 5.42 | 6.57 |
| div2_cml units=2 (mA) | 1.95 | 1.73 | 1.77 | 2.16 |
| clkbuf_cml slicer=0, each (mA) | 2.00 | 1.80 | 1.81 | 2.17 |
| div2_cml units=1 (mA) | 1.47 | 1.31 | 1.34 | 1.62 |
| slicer clock, differential peak (mV) | 376 | 324 | 339 | 388 |
| slicer clock, midpoint / crossing (V) | 1.30 / 1.35 | 1.25 / 1.27 | 1.15 / 1.18 | 1.40 / 1.46 |
| 4 GHz qi and qq, differential peak (mV) | 356 | 335 | 353 | 358 |
| 4 GHz qi and qq, midpoint (V) | 1.50 | 1.44 | 1.32 | 1.59 |
| 4 GHz I and Q clocks, differential peak (mV) | 348 | 345 | 347 | 343 |
| 4 GHz I and Q clocks, midpoint (V) | 1.44 | 1.37 | 1.27 | 1.54 |
| 2 GHz qi, differential peak (mV) | 347 | 332 | 342 | 349 |
| 2 GHz clock, differential peak (mV) | 336 | 308 | 322 | 335 |
| clkbuf input edge to slicer clock crossing, rise / fall (ps) | 16.8 / 16.7 | 23.3 / 23.4 | 20.7 / 20.8 | 12.5 / 12.2 |
| slicer clock rise to qi, fall to qq (ps) | 25.3 / 25.4 | 33.4 / 33.4 | 29.3 / 29.4 | 19.7 / 19.7 |
| qi to qq spacing (ps, 62.5 ideal) | 62.5 | 62.7 | 62.6 | 62.2 |
| bench clock edge to 4 GHz I / Q clock (ps) | 61.0 / 60.1 | 81.9 / 80.9 | 72.3 / 71.4 | 46.5 / 45.5 |
| 4 GHz I clock rise to 2 GHz qi (ps) | 37.7 | 50.0 | 43.0 | 29.5 |
| bench clock edge to 2 GHz clock (ps) | 138.4 | 186.0 | 163.0 | 105.3 |
| worst base-collector forward bias, running (V) | 0.367 | 0.347 | 0.362 | 0.369 |
| the same, including reset and release (V) | 0.414 | 0.407 | 0.396 | 0.420 |
| least tail collector-emitter voltage (V) | 0.442 | 0.440 | 0.229 | 0.475 |
| slicer clock pairs, forward bias / tail voltage (V) | 0.026 / 0.441 | 0.017 / 0.439 | 0.018 / 0.226 | 0.033 / 0.517 |
| demux_cml clock pairs at 4 GHz, forward bias / tail voltage (V) | -0.004 / 0.570 | -0.015 / 0.566 | -0.006 / 0.356 | 0.001 / 0.640 |

The worst forward bias is always on a latch transistor of a divider, whose base sits a full latch swing above its collector when it conducts. Every transistor of the clock buffers stays reverse biased (-0.017 V at worst). The peak that includes the reset lasts a few tens of ps, while the tail and force devices hand over. The least tail voltage is that of div2_cml units=2, which takes its clock at the slicer level, except at the fast corner, where it is the stage tail of the 8 GHz buffer. At the cold corner the clock buffers behind the dividers keep 0.36 to 0.38 V on their tails.

Each cell stays within its budget (6.0, 2.0, 2.0 and 1.5 mA) at typical, and the clock path draws 15.4 mA (38.5 mW) in all.

Reset was checked at every corner in the 8 GHz testbench (run release) with rst falling at four points across one clock period. In all 16 cases the held state was qi=0 and qq=0, and the first edge was qi rising, then qq rising on the next falling clock edge. The first qi edge came 0.22 to 0.51 ns after rst fell. The shortest first qi interval was 70 ps (fast corner, rst falling late in a clock period), longer than the 42 ps half period at which the second divider still divides at the slow corner. At the cold corner these runs found no operating point with the bias cell of the time until a 1 GOhm shunt was put on every node (`.options rshunt=1e9`).

### Reset release

Schematic figures from benches/release.sp at commit 6c85de7, one run a corner (`signoff sim signoff/pam4rx.toml release --corner C -j 1`). The deck holds the lane's clock path from the bench clock to c2i and c2q with the route loads of benches/lane.sp, and leaves out the slicer and demultiplexer clock inputs. It starts from the operating point with rst high, found from nodesets on the rails and resets (doc/failures/release-operating-point.md), and releases rst at eight points 15.6 ps apart across one 8 GHz period. A divider counts as free once the force base of its latch A is 0.1 V below its tail base.

| Figure, over the eight release phases | typical | slow | cold | fast |
|---|---|---|---|---|
| form of the word map at each phase (release_form_max) | 0 | 0 | 0 | 0 |
| c2q ahead of c2i (ps) | 64.8 | 65.2 | 65.2 | 64.6 |
| later 2 GHz divider free to first divider free, least (release_delay_min_ps) | 489 | 670 | 677 | 359 |
| I divider free to the first c4i rise, least (release_margin_i_min_ps) | 510 | 697 | 694 | 375 |
| Q divider's first toggle to the first c4q rise, least (release_margin_q_min_ps) | 532 | 727 | 724 | 396 |
| c4i and c4q while the first divider's reset is high, highest differential level (mV) | -289 | -301 | -285 | -278 |
| rst falling to the first c2i rise, longest (ps) | 898 | 1,225 | 1,162 | 673 |
| CPU time of the run (s) | 234 | 189 | 187 | 168 |

The fast corner gives the shortest delay, 359 ps against the 200 ps that the order needs. At commit 9b2d2cc, with the nodesets, the four corners gave the same form and, to the picosecond, the same delays. The order also holds at the three crossings of doc/corners.md, where the least delay is 409 ps (fast_hot_low). c4i and c4q stay static low while the first divider's reset is high, as the order assumes, and in a one-phase run at typical with every measure printed the Q divider toggled 1 ps after it was free.

Copies of the deck with a line or three changed were run at typical as checks of the deck, the first cut in doc/failures/div2-release-race.md. With the resets swapped (the first divider on rst, the 2 GHz dividers on rst_d4) the delay and both margins came out near -450 ps at every phase, while the form stayed 0 at that delay. With the inputs of c2q's buffer swapped, which inverts c2q as form 1 does, the deck printed form 1 at the two phases run (c2q 184 ps behind c2i).

### Highest input frequency

With the first latch loads, the dividers were driven alone from a 50 ohm source with a sine of 300 mV differential peak, the least that a clock net may carry, at the slow corner (run fmax). The common mode was the one the driving buffer gives at that corner. Each output drives a clkbuf_cml (slicer=0) through 20 fF. A divider passes when its output edges over the last 32 input cycles are evenly spaced at one input period.

| Divider | Input common mode | Divides up to | Fails at | Output swing |
|---|---|---|---|---|
| units=2 | 1.24 V | 22 GHz | 23 GHz | 336 mV at 8 GHz, 291 mV at 12 GHz |
| units=1 | 1.36 V | 12 GHz | 13 GHz | 338 mV at 4 GHz |

The 8 GHz divider thus has 2.75 times margin in frequency at the slow corner. Its outputs fall below 300 mV somewhat above 8 GHz, well before it stops dividing.

### Latch swing and forward bias

A divider latch takes its inputs at the level of its own outputs, and its loads go to vcc. A conducting device then has its base at vcc and its collector one swing lower, so its collector-base forward bias is the latch swing. With the first loads (1500/units ohm) that was 0.34 to 0.37 V. The loads were cut to 752/units ohm with the tails kept (doc/failures/latch-forward-bias.md).

The figures below are schematic figures, before and after the cut, from a scratch deck that is not kept in the repository (before takes the divider as committed ahead of the cut, after the present one, and every other cell as committed). The deck is the clock path of the lane. The bench clock drives clkbuf_cml slicer=1, which drives six slicers on held data and div2_cml units=2 through 100 fF a line. Each divider output has 20 fF and a clkbuf_cml (slicer=0). The 4 GHz lines carry 50 fF and the clock pairs and tails of two demux_cml each, and the I line also drives div2_cml units=1. Its qi output goes through one more clkbuf_cml onto 150 fF, the clock pairs of eight demux_cml and cml2cmos_clock. The stand-in demux loads are the clock pairs and tails alone, with their collectors on vcc. rst is released at 0.5 ns, and the running figures are taken from 2.0 to 3.5 ns. Each cell is given as before / after.

div2_cml units=2, on the 8 GHz slicer clock:

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| worst collector-base forward bias, running (V) | 0.360 / 0.190 | 0.343 / 0.176 | 0.354 / 0.187 | 0.368 / 0.192 |
| the same, including reset release (V) | 0.414 / 0.254 | 0.412 / 0.258 | 0.395 / 0.229 | 0.420 / 0.254 |
| output swing, differential peak (mV) | 354 / 184 | 333 / 169 | 348 / 182 | 358 / 185 |
| output midpoint (V) | 1.51 / 1.60 | 1.46 / 1.54 | 1.35 / 1.43 | 1.60 / 1.68 |
| slicer clock rise to qi (ps) | 25.3 / 17.4 | 33.4 / 23.8 | 29.4 / 19.9 | 19.7 / 13.2 |
| least tail Vce (V) | 0.449 / 0.448 | 0.444 / 0.443 | 0.238 / 0.237 | 0.517 / 0.518 |
| worst tail forward bias (V) | 0.366 / 0.367 | 0.299 / 0.300 | 0.624 / 0.625 | 0.336 / 0.335 |
| cell current (mA) | 1.93 / 1.93 | 1.71 / 1.71 | 1.73 / 1.74 | 2.16 / 2.15 |

div2_cml units=1, on the 4 GHz I clock:

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| worst collector-base forward bias, running (V) | 0.345 / 0.180 | 0.332 / 0.169 | 0.337 / 0.178 | 0.350 / 0.183 |
| the same, including reset release (V) | 0.386 / 0.232 | 0.409 / 0.235 | 0.397 / 0.220 | 0.401 / 0.232 |
| output swing, differential peak (mV) | 344 / 178 | 330 / 166 | 336 / 175 | 348 / 183 |
| 4 GHz I clock rise to qi (ps) | 37.6 / 25.1 | 49.6 / 34.1 | 42.9 / 28.3 | 29.3 / 19.0 |
| least tail Vce (V) | 0.602 / 0.591 | 0.607 / 0.592 | 0.386 / 0.376 | 0.663 / 0.654 |
| cell current (mA) | 1.45 / 1.45 | 1.29 / 1.30 | 1.31 / 1.31 | 1.62 / 1.62 |

The clock buffers behind the dividers:

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| 4 GHz I clock, differential peak (mV) | 346 / 340 | 346 / 328 | 342 / 335 | 342 / 340 |
| 2 GHz clock, differential peak (mV) | 337 / 334 | 326 / 317 | 327 / 328 | 337 / 335 |
| least clkbuf_cml tail Vce (V) | 0.581 / 0.680 | 0.605 / 0.698 | 0.366 / 0.462 | 0.634 / 0.728 |

The running forward bias of the latch devices is now 0.169 to 0.192 V at every corner. For a few tens of ps after reset is released, while the force and the tail hand over, it still reaches 0.22 to 0.26 V. The buffers restore at least 317 mV from the smaller swing, and because the divider outputs now sit about 80 mV higher their tails gain about 0.1 V. Both dividers are 10 to 15 ps faster at slow, and their currents are unchanged. The tail forward bias of units=2 at the cold corner (0.62 V) is set by the slicer clock level and did not move.

## Open points

- At the cold corner the slicer clock midpoint was 1.15 V with a 140 ohm head in the 8 GHz buffer, which left the first divider's tail and the slicer tails 0.23 V of Vce. The head is now 50 ohm, and benches/clock.sp gives 0.32 V on both at cold with the old latch loads (317 mV on the slicer, 322 mV on the divider, against 232 and 237 mV before). The model bench prints these as clock_slicer_tail_vce_mv and clock_divider_tail_vce_mv at every corner.
- The divider outputs sit about 150 mV above the usual clock level so that the buffers behind them keep their tails out of saturation at the cold corner (0.46 V in the run above). An earlier version with the outputs 80 mV below the first sizes left them 0.24 to 0.26 V at nominal tail current.
- Divider latches reach 0.22 to 0.26 V of forward bias for a few tens of ps at the release of reset.
- The highest input frequency and the reset cases were run with the first latch loads and have not been rerun.
- The lane deck has not been run with reset_delay. With rst at 4.5 ns there, c2i now starts up to 0.67 ns (fast) to 1.23 ns (slow) after it (table above), which moves the first 2 GHz edge against the word divider's reset (rstw, 5.0 ns).
- The crossing of each buffered clock lies up to 80 mV above its midpoint, because the falling edge is slower.
- cml2cmos is still a stand-in pair in the testbench.
- The figures move with the bias cell. They should be run again once it is settled.
- The qq output of the second divider is unused, but its followers still draw 0.5 mA.
