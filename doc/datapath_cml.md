# CML XOR and 1:2 demultiplexer

## XOR

The XOR (cells/xor_cml.sp) is a Gilbert cell with rppd loads. Input b drives the upper quad directly at CML data level. Input a drives the lower pair through the cell's own emitter followers, which shift it one Vbe down. The output y = a XOR b is again at CML data level and drives one demux_cml data input plus the wire.

| Device | Size | Why |
|---|---|---|
| loads | rppd w=3u l=2.6u, 250 ohm | 185 mV single-ended at 0.75 mA, which holds the quad within 0.2 V of forward bias |
| quad and lower pair | npn13G2 Nx=1 | 0.75 mA is still below the peak-fT current density of one device |
| core tail | Nx=3, rppd 137 ohm | three 0.25 mA bias units |
| a followers | Nx=1, tails Nx=1 with 510 ohm | 0.2 mA each is ample for one base and keeps the cell at 1.15 mA |

| Subcircuit | Ports, in order |
|---|---|
| xor_cml | ap an bp bn yp yn vbt vcc vss |

The cell draws 1.15 mA by design against its 1.2 mA budget. Wire loads of 2 to 6 fF are placed on the internal nets and the outputs.

### LSB and matched MSB buffer

Both bits of a phase go through the same cell, connected as follows.

| Instance | ap, an | bp, bn | yp, yn |
|---|---|---|---|
| LSB | t_low | t_high | LSB = t_low XOR t_high |
| MSB buffer | t_mid | bp to vbt, bn to vcc | MSB = t_mid |

With bp on vbt and bn on vcc, b is a constant 0 and y = a. The devices on bp sit 0.52 to 1.09 V below the quad emitters over the corners run, so they stay off and draw no current from vbt. We tie b rather than a because a cut-off follower on a would saturate its tail transistor, which would then take its whole emitter current from vbt.

The MSB passes through the a path, exactly as the LSB transitions caused by t_low. The a to y delay of the buffer matches that of the XOR within 0.2 ps at every corner run. The b to y path has no follower and is 3 to 8 ps faster, so LSB transitions caused by t_high lead by that much. When t_low and t_high toggle together, y dips but does not cross zero (with the first 400 ohm loads it kept at least 138 mV of its 300 mV at typical and 89 mV at cold).

## Demultiplexer

The demultiplexer (cells/demux_cml.sp) is built from five identical CML latches (demux_cml_latch). Each latch has its track and hold pairs on the upper tier, fed at CML data level, and its clock pair on the lower tier, fed straight from the CML clock nets. No followers are needed inside the cell, because every latch output is at data level and the clock arrives one Vbe lower.

- The rising edge path has master0 (transparent while the clock is low), slave0 (high) and retime0 (low), and drives q0.
- The falling edge path has master1 (transparent while the clock is high) and retime1 (low), and drives q1.

Both outputs leave through a latch that is transparent while the clock is low, so they change together just after the falling edge with equal delay.

| Subcircuit | Ports, in order | Parameter |
|---|---|---|
| demux_cml | dp dn clkp clkn q0p q0n q1p q1n vbt vcc vss | units=2 (4 GHz) or units=1 (2 GHz) |
| demux_cml_latch | dp dn clkp clkn qp qn vbt vcc vss | units, from demux_cml |

### Bit and edge convention

A rising edge is clkp crossing above clkn. A CML signal is 1 when p is above n.

| Output | Carries the bit present at | Changes | Latency from its sampling edge |
|---|---|---|---|
| q0 | the rising edge | just after the next falling edge | half a clock period plus t_cq |
| q1 | that following falling edge | just after the same falling edge | t_cq |

After each falling edge, q0 holds the earlier bit of the pair and q1 the later one. Both stay valid for one clock period. The word map must take the q0 bit as the earlier one in time. Swapping clkp and clkn at an instance swaps the roles of the two edges.

### Sizes

A subcircuit parameter units sets the size. Every tail is Nx=units with 400/units ohm to vss, and every load is 680/units ohm. The load and emitter resistors keep their lengths and scale in width, so their ratio, and with it the swing, holds at both sizes and at every corner. All switching devices are Nx=1.

| Stage | units | Latch tail | Load | Cell current by design | Budget |
|---|---|---|---|---|---|
| 4 GHz (8 Gb/s in) | 2 | 0.5 mA | 340 ohm | 2.5 mA | 2.5 mA |
| 2 GHz (4 Gb/s in) | 1 | 0.25 mA | 680 ohm | 1.25 mA | 1.5 mA |

At 2 GHz we stay below the budget, because the 680 ohm loads already settle well within the 500 ps output bit. The load sets a swing of about 170 mV, the largest that keeps every pair within 0.2 V of collector-base forward bias (see Forward bias below).

## Levels

| Port | Common mode | Swing |
|---|---|---|
| XOR and demux data in, all outputs | vcc less 0.09 V | about 180 mV single-ended, 180 mV differential peak |
| demux clock in | about 1.45 V at typical | 300 mV differential peak or more |
| XOR bp in buffer use | vbt | constant |

## Simulation

The figures below are schematic figures from ngspice transients with the corner's kit models, cells/bias.sp providing vbt, and one ngspice thread. They were run with the first loads (400 ohm in the XOR, 1200/units ohm in the demultiplexer, about 300 mV of swing). The loads were cut afterwards, and the section Forward bias gives the figures of both sizes. Data sources are PWL waveforms between vcc and vcc less 0.3 V with 18 ps edges behind 50 ohm a side. The clock is a 300 mV single-ended pulse with 25 ps edges (30 ps at 2 GHz) behind 50 ohm, driving a pair of Nx=2 bench followers with 0.5 mA tails and 20 fF of wire. That gives 1.45 V common mode and 303 mV differential peak at the demux pins at typical, and the common mode follows Vbe over the corners as the clock buffer's would.

- XOR run. We send 64 bits at 8 Gb/s, with a as PRBS-7 and b as the same sequence 40 bits later. One XOR and one MSB buffer (a from an identical source) are each loaded by a clocked 4 GHz demux_cml and 30 fF of wire a side. Each bit is decided 20 ps after the middle of the bit. 62 bits of each output are checked.
- Demux run at 4 GHz. We send 48 bits of PRBS-7 at 8 Gb/s into units=2. Each output is loaded by a clocked 2 GHz demux_cml and 30 fF of wire a side. The rising clock edge sits at the centre of the even bits.
- Demux run at 2 GHz. We send 32 bits of PRBS-7 at 4 Gb/s into units=1. Each output is loaded by a unit follower with its 0.25 mA tail, 15 fF for the cml2cmos input and 20 fF of wire.
- In both demux runs the outputs are read one data bit period plus 20 ps after each falling edge. A bit counts as correct only with the right sign and more than 100 mV differential. The first three clock periods are skipped, which leaves 42 bits checked at 4 GHz and 26 at 2 GHz.
- Sampling window. At 8 Gb/s the clock phase is swept in 12.5 ps steps, and each end of the passing range is then bisected to 1.6 ps. The phase is the rising clock crossing at the pins less the centre of the even bit at the pins.

Base-collector figures are the largest base voltage above the collector over the run. The switching devices and the vbt tail sources are given apart.

### XOR at 8 Gb/s

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| bit errors, XOR and buffer | 0 of 124 | 0 of 124 | 0 of 124 | 0 of 124 |
| smallest decided level (mV, differential) | 263 | 241 | 183 | 297 |
| a to y delay, XOR (ps) | 18.7 | 24.5 | 22.2 | 14.4 |
| a to y delay, MSB buffer (ps) | 18.7 | 24.4 | 22.1 | 14.4 |
| b to y delay (ps) | 13.6 | 16.8 | 15.1 | 11.1 |
| output swing, single-ended (mV) | 299 | 303 | 227 | 318 |
| output common mode (V) | 2.35 | 2.23 | 2.27 | 2.47 |
| output rise, 20 to 80% (ps) | 31 | 38 | 36 | 25 |
| cell current (mA) | 1.14 | 1.05 | 0.79 | 1.34 |
| largest Vbc, switching devices (V) | 0.30 | 0.30 | 0.23 | 0.32 |
| largest Vbc, tail (V) | 0.21 | 0.13 | 0.42 | 0.21 |
| smallest tail Vce (V) | 0.61 | 0.62 | 0.44 | 0.65 |

### Demultiplexer at 4 GHz, 8 Gb/s in

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| bit errors at the centre phase | 0 of 42 | 0 of 42 | 0 of 42 | 0 of 42 |
| passing phase (ps) | -55.5 to +66.3 | -53.6 to +68.2 | not run | not run |
| window width (ps, of 125) | 121.8 | 121.8 | not run | not run |
| setup, hold (ps) | 7.0, -3.8 | 8.9, -5.7 | not run | not run |
| clock to q0 and q1 (ps) | 25.3 | 32.4 | 29.9 | 19.7 |
| spread of clock to output over all q0 and q1 edges (ps) | 0.8 | 1.1 | 1.0 | 0.7 |
| output swing, single-ended (mV) | 312 | 313 | 237 | 332 |
| output common mode (V) | 2.35 | 2.23 | 2.27 | 2.47 |
| clock common mode at the pins (V) | 1.45 | 1.40 | 1.29 | 1.53 |
| cell current (mA) | 2.42 | 2.22 | 1.67 | 2.85 |
| largest Vbc, switching devices (V) | 0.33 | 0.33 | 0.26 | 0.35 |
| largest Vbc, tails (V) | 0.28 | 0.19 | 0.48 | 0.28 |
| smallest tail Vce (V) | 0.54 | 0.56 | 0.38 | 0.57 |

Setup is the passing edge's distance after the data crossing that starts the bit, and hold its distance before the crossing that ends it (62.5 ps either side of the centre). The negative hold means the latch decides a few ps before the clock crossing, while the track pair still drives its output.

### Demultiplexer at 2 GHz, 4 Gb/s in

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| bit errors at the centre phase | 0 of 26 | 0 of 26 | 0 of 26 | 0 of 26 |
| clock to q0 and q1 (ps) | 47.9 | 60.7 | 56.1 | 38.0 |
| output swing, single-ended (mV) | 303 | 305 | 229 | 322 |
| output common mode (V) | 2.35 | 2.23 | 2.27 | 2.47 |
| clock common mode at the pins (V) | 1.45 | 1.39 | 1.29 | 1.53 |
| cell current (mA) | 1.21 | 1.11 | 0.84 | 1.43 |
| largest Vbc, switching devices (V) | 0.33 | 0.34 | 0.26 | 0.35 |
| largest Vbc, tails (V) | 0.26 | 0.16 | 0.46 | 0.27 |
| smallest tail Vce (V) | 0.56 | 0.58 | 0.39 | 0.59 |

### Forward bias

Every pair in these cells takes its inputs at the level of its own outputs, and every load goes to vcc. A conducting device then has its base at vcc and its collector one swing lower, so its collector-base forward bias is the swing of its own stage. With the first loads that was 0.29 to 0.33 V. The loads were cut to 250 ohm in the XOR and 680/units ohm in the demultiplexer, with the tails kept (doc/failures/latch-forward-bias.md).

The figures below are schematic figures, before and after the cut, from a scratch deck that is not kept in the repository (before takes the three cells as committed ahead of the cut, after the present ones, and every other cell as committed). The deck carries the lane's connection of one set. Two slicer-like sources (0.7 mA switched into 430 ohm loads to vcc, 15 ps edges, 20 fF) drive an XOR and a matched MSB buffer at 8 Gb/s with PRBS-7. Each output feeds a demux_cml units=2 at 4 GHz. Both outputs of the LSB one feed a demux_cml units=1 at 2 GHz, and one of those drives two cml2cmos, each with 10 fF and a deser8 input inverter. Each clock comes from a clkbuf_cml (slicer=0) with 50 fF (4 GHz) or 150 fF (2 GHz) of route. Bits are decided and compared with the sent stream at every stage, over 48 bits at each XOR output, 46 at the two 4 GHz outputs together and 22 at the two 2 GHz outputs. Delays run from the crossing at the input pins to the output crossing. Each cell is given as before / after.

XOR and MSB buffer, the worse of the two:

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| worst collector-base forward bias, switching devices (V) | 0.299 / 0.186 | 0.296 / 0.196 | 0.292 / 0.191 | 0.301 / 0.188 |
| worst collector-base forward bias, tail sources (V) | 0.211 / 0.211 | 0.137 / 0.137 | 0.486 / 0.486 | 0.184 / 0.184 |
| least tail Vce (V) | 0.607 / 0.606 | 0.609 / 0.610 | 0.379 / 0.379 | 0.671 / 0.671 |
| output swing, differential peak (mV) | 291 / 180 | 286 / 176 | 285 / 176 | 294 / 182 |
| a to y delay, XOR (ps) | 11.5 / 9.6 | 16.0 / 13.5 | 13.0 / 10.7 | 8.7 / 7.1 |
| a to y delay, MSB buffer (ps) | 11.5 / 9.5 | 15.9 / 13.4 | 12.9 / 10.7 | 8.6 / 7.0 |
| bit errors, XOR and buffer | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| cell current (mA) | 1.13 / 1.13 | 1.02 / 1.02 | 1.02 / 1.02 | 1.26 / 1.26 |

Demultiplexer at 4 GHz (units=2), fed by the XOR:

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| worst collector-base forward bias, switching devices (V) | 0.326 / 0.189 | 0.331 / 0.181 | 0.323 / 0.187 | 0.326 / 0.192 |
| worst collector-base forward bias, tail sources (V) | 0.230 / 0.231 | 0.161 / 0.162 | 0.488 / 0.489 | 0.206 / 0.207 |
| least tail Vce (V) | 0.587 / 0.586 | 0.585 / 0.585 | 0.376 / 0.375 | 0.648 / 0.648 |
| output swing, differential peak (mV) | 309 / 177 | 305 / 169 | 304 / 176 | 309 / 178 |
| falling clock to q0 and q1 (ps) | 15.0 / 11.0 | 20.0 / 15.0 | 17.3 / 12.5 | 11.5 / 8.3 |
| bit errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| cell current (mA) | 2.39 / 2.39 | 2.14 / 2.14 | 2.15 / 2.15 | 2.67 / 2.67 |

Demultiplexer at 2 GHz (units=1), fed by the 4 GHz one and driving cml2cmos:

| Figure | typical | slow | cold | fast |
|---|---|---|---|---|
| worst collector-base forward bias, switching devices (V) | 0.320 / 0.182 | 0.319 / 0.177 | 0.316 / 0.180 | 0.320 / 0.183 |
| worst collector-base forward bias, tail sources (V) | 0.190 / 0.191 | 0.116 / 0.116 | 0.452 / 0.452 | 0.168 / 0.169 |
| least tail Vce (V) | 0.628 / 0.627 | 0.632 / 0.632 | 0.413 / 0.413 | 0.687 / 0.686 |
| output swing, differential peak (mV) | 306 / 175 | 303 / 168 | 301 / 173 | 306 / 176 |
| falling clock to q0 and q1 (ps) | 23.2 / 17.1 | 31.0 / 23.3 | 26.5 / 19.3 | 17.8 / 12.8 |
| bit errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| cell current (mA) | 1.20 / 1.20 | 1.08 / 1.08 | 1.08 / 1.08 | 1.34 / 1.34 |
| cml2cmos output, lowest and highest (V) | -0.03, 1.24 / -0.03, 1.23 | -0.03, 1.18 / -0.02, 1.17 | -0.05, 1.20 / -0.04, 1.19 | -0.03, 1.30 / -0.02, 1.29 |
| cml2cmos high pulses against whole bits, q0 and q1 (ps) | +6, -3 / -12, -24 | -4, -16 / -27, -51 | +12, -5 / -17, -33 | +1, -3 / -11, -17 |
| cml2cmos decisions against its CML input, errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

The worst forward bias of the switching devices is now 0.177 to 0.196 V at every corner, and every block is faster than before at every corner, by 2.5 ps (XOR), 5.0 ps (4 GHz) and 7.7 ps (2 GHz) at slow. The currents are unchanged. The converters still swing rail to rail at slow and cold, but their high pulses come out shorter than before, by up to 51 ps of the 500 ps bit at slow. The pulse figure is the mean high time less its nearest whole number of bits, over only three high pulses per output (one to three bits long). The longest pulses lose the most, because the level shift of cml2cmos has a DC gain of 0.58 and leaves the smaller swing with less margin at the end of a run. The tail sources are not changed by the cut, because their forward bias is set by the clock level above them.

## Open points

- At the cold corner the bias cell gives 0.175 mA per unit instead of 0.25 mA, so every tail runs 30% low and the swings fall to 227 to 237 mV. The cells follow the tail rule and will recover their swing when the bias cell does.
- The smaller swings shorten the high pulses of the data converters (up to 51 ps at slow). The deser8 capture with the 2 GHz clock has not been rerun with them.
- The first-size tables above (sampling window, rise times, the XOR dip) have not been rerun with the new loads.
- The tail sources see up to 0.48 V of collector-base forward bias at the cold corner, with 0.38 V left across them.
- The sampling window was run with clean 18 ps source edges. The XOR output has 25 to 38 ps (20 to 80%) edges, and the window with the XOR in front has not been run.
- Not run: mismatch, supply noise, the window at the cold and fast corners, and the window of the 2 GHz stage.
- The runs above are not yet a deck in benches/, so signoff does not repeat them.
