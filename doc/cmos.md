# CMOS end of the lane

The lane leaves current-mode logic at 2 GHz. Sixteen cml2cmos cells turn the 2 Gb/s demultiplexer outputs into 1.2 V CMOS, and a seventeenth (cml2cmos_clock) does the same for the 2 GHz clock. Each data stream goes into its own deser8, which shifts it in at 2 Gb/s and loads eight bits in parallel at 250 MHz. One div_cmos makes the 250 MHz word clock and the 125 MHz logic clock from the converter's 2 GHz clock. Two clkbuf_cmos trees carry the 2 GHz clock (clk2g) and the word clock (clk250) to the sixteen deser8. The decap cell holds the MIM decoupling for both rails.

All devices are kit devices. The CMOS logic uses sg13_lv devices at l = 0.13 um, and the converter input uses npn13G2 on the vcc rail. Estimated wire loads (cparasitic) sit on the main internal nets.

## CML to CMOS converter

The inputs first go down to the CMOS rail. An emitter follower on each input drives a divider of two rppd resistors (4.6 and 6.4 kohm) to vss, which sets the shifted node (sp, sn) at 0.58 of the emitter voltage. At typical sp sits near 0.9 V. A 216 fF cap_cmim across the upper resistor lifts the gain for edges from 0.58 to about 0.95. A long run of equal bits therefore ends with a smaller swing, never with a different sign. The divider draws no current from vbt, so a change in the bias cell does not move the shift.

The shifted common mode still follows vcc and Vbe, from 0.80 V at the cold corner to 0.95 V at the fast corner. The receiver therefore compares sp with sn and does not use the common mode as a threshold. It is two NMOS pairs without a tail, each with a PMOS mirror load. Node x rises when sp is above sn, and node y is its complement. Each node has one fast edge (pulled by an input device) and one slow edge (pushed through the mirror). A weak cross-coupled inverter pair between x and y makes the slow edge follow the fast one, which keeps the duty cycle near 50%. Two inverters then drive the output, and a dummy inverter gives y the same load as x.

| Device | Size | Why |
|---|---|---|
| followers | npn13G2 Nx=1 | 0.14 mA each, far below the current of one device |
| divider | rppd w=0.5u, l=8.6u over l=12u | 4.6 over 6.4 kohm puts sp near 0.9 V, a ratio of like resistors |
| bypass | cap_cmim 12 x 12 um, 216 fF | twenty times the load on sp |
| input NMOS | w=1u | the receiver draws 0.47 mA at typical and still 0.17 mA at cold, with the input held at full swing |
| mirror PMOS | w=3u | the mirror needs little swing and the input devices stay near saturation |
| latch | NMOS 0.2u, PMOS 0.4u | wider devices add hysteresis and delay |
| first inverter and dummy | 0.6u / 0.9u | fanout of about 3 to the output stage |
| output inverter | 1.5u / 3.1u | sized for 30 fF, PMOS trimmed for 50% duty cycle |

The clock converter's output drives div_cmos, the input of the clk2g tree and about 10 fF of wire, close to the 30 fF it was sized for.

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | CML, vcc - 0.15 V common mode (clock=0) or the clock level one Vbe lower (clock=1) |
| out | out | CMOS on vdd, 1 when inp is above inn |
| vbt | in | not used by the present circuit, kept in the shared port order |
| vcc, vdd, vss | supply | 2.5 V, 1.2 V, 0 V |

The parameter clock selects the input level. With clock=0 (the default) the cell takes CML data levels, as the demultiplexer outputs give. The 2 GHz clock line, however, leaves clkbuf_cml through followers at about 1.45 V. With clock=1 the followers are left out and a divider of 4.0 over 6.0 kohm hangs directly on the clock line. The clock buffer's followers then carry about 0.15 mA more on each side.

The input capacitance at 2 GHz is 1.8 to 2.3 fF per input over the four corners with clock=0. This is the load that the converter adds to each of the fifteen demultiplexer outputs that stay CML in the lane run. With clock=1 it is 9.2 to 9.5 fF per input, because the bypass capacitor sits on the line.

## Deserialiser

deser8 is a shift register of eight static flip-flops clocked by clk2g and an output register of eight more clocked by clk250. The flip-flop (deser8_flop) is a transmission-gate master-slave flip-flop with clocked keepers at minimum width. Its master is open while its clock is low, so it takes data on the rising edge.

Bit order and edges:

- d is sampled on every rising edge of clk2g into s0, and the bits move on toward s7.
- q7..q0 load on the rising edge of clk250 and change just after it.
- q7 is the newest bit, sampled on the last clk2g rising edge before that clk250 edge. q0 is the oldest of the eight.

If bit k of a 2 Gb/s stream is the one sampled on clk2g rising edge k, a word loaded after edge n holds q0..q7 = bits n-7..n.

The parallel load must fall between two shifts. Both clocks reach deser8 through a clkbuf_cmos tree, and div_cmos takes its clock before the clk2g tree, so the two tree delays cancel in the load point. clk250 follows a clk2g rising edge by the divider's delay, and the word clock then passes a two-stage buffer in deser8 while the shift clock passes four stages. The load point therefore lands near the middle of the shift cycle at every corner. The first stage of the shift clock buffer is small (0.5u / 0.75u), so clk2g sees about 2 fF per deser8.

Twelve small inverters (0.3u / 0.45u) delay d. Six match the shift clock buffer and six match the clk2g tree, less the demultiplexer's clock to output (38 to 61 ps), so d is sampled near the middle of its eye at every corner. Note that deser8 relies on the tree. Without the clk2g tree in front of it, it would sample close to the data edge at the slow corner.

| Port | Direction | Level |
|---|---|---|
| d | in | CMOS data at 2 Gb/s |
| clk2g | in | CMOS 2 GHz clock |
| clk250 | in | word clock from div_cmos |
| q7..q0 | out | CMOS word |
| vdd, vss | supply | 1.2 V, 0 V |

## Word-clock divider

div_cmos holds two Johnson rings of its own flip-flop (div_cmos_flop) on the same clock and reset. A four-stage ring divides by 8 and an eight-stage ring by 16. A small inverter closes each ring, and a separate inverter of the same size in both rings drives each output, so the external load does not slow the ring. No gate sits in any 2 GHz path, so every path is one flip-flop to the next. The flip-flop clears through a NAND in the master and a NOR in the slave, so rst acts at once and does not need the clock.

While rst is high both rings hold zeros, and clk250 and clk125 are high. After rst falls, clk250 rises for the first time on the eighth clk rising edge and clk125 on the sixteenth. From then on every second rising edge of clk250 coincides with a rising edge of clk125. The first word after reset holds bits from before the release, and the logic sees the word boundary only as a shift in time.

div_cmos takes its clock at the clock converter's output, before the clk2g tree. Clocked from the tree's output, the word clock would pass both trees and the shift clock only one, and the load would race the shift at the slow corner (doc/failures/div_cmos-after-tree.md). clk250 leaves div_cmos through its own clkbuf_cmos, and the logic takes it from div_cmos's output as well, before the tree. clk125 goes to the logic alone.

| Port | Direction | Level |
|---|---|---|
| clk | in | CMOS 2 GHz clock, from cml2cmos_clock |
| rst | in | CMOS, 1 = reset, asynchronous |
| clk250, clk125 | out | CMOS, rising edges aligned |
| vdd, vss | supply | 1.2 V, 0 V |

## Clock trees

clkbuf_cmos is a chain of four inverters with a taper of about 2, and the same cell serves both clocks. Every stage has its PMOS twice as wide as its NMOS, so the difference between rise and fall delay of one stage is taken back by the next, and the duty cycle passes through nearly unchanged. Out follows in. Two stages could not reach the rails at the slow corner, because the small input stage then drives the output stage at a fanout near 6 (doc/failures/clkbuf_cmos-two-stages.md).

Each tree drives 150 fF of route and the clock inputs of sixteen deser8. On clk2g these are the 0.5u / 0.75u inverters of the shift clock buffers, about 190 fF in all with the route. On clk250 they are the 1.5u / 2.25u inverters of the word clock buffers, about 260 fF in all. The input of the tree is about 5 fF, so either a converter output stage or div_cmos's output inverter can drive it.

| Stage | NMOS | PMOS | Why |
|---|---|---|---|
| 1 | 1u | 2u | about 5 fF on the converter or divider output |
| 2 | 2u | 4u, ng=2 | taper of 2 |
| 3 | 4.5u, ng=2 | 9u, ng=4 | taper of 2.2 |
| 4 | 10u, ng=4 | 20u, ng=8 | 150 fF of route and sixteen clock inputs, up to 260 fF |

Wire loads of 2 to 4 fF sit on the internal nets and 3 fF on the output.

| Port | Direction | Level |
|---|---|---|
| in | in | CMOS clock on vdd |
| out | out | the same clock, in phase |
| vdd, vss | supply | 1.2 V, 0 V |

## Decoupling

decap places 24 cap_cmim plates of 75 x 75 um, the largest the kit allows, between vcc and vss, and six more between vdd and vss.

| Rail | Plates | Capacitance, typical (bcs to wcs) | Area |
|---|---|---|---|
| vcc | 24 | 203 pF (183 to 223 pF) | 0.135 mm2 |
| vdd | 6 | 51 pF (46 to 56 pF) | 0.034 mm2 |

On vcc, 200 pF holds the rail within 25 mV for a charge step of 5 pC, which is 10 mA for 0.5 ns. The CML blocks draw a nearly constant current, so the bounce in the lane run is set mostly by the package network ringing with this capacitance. The lane run measures it.

## Simulation

The figures are schematic figures from ngspice transients with the corner's kit models, cells/bias.sp providing vbt, and one thread.

### CMOS end bench

benches/cmos_end.sp is a plain deck, run at each corner with

```
python3 -m model.spice benches/cmos_end.sp --corner slow --cells bias,cml2cmos,cml2cmos_clock,cml2cmos_receiver,clkbuf_cmos,deser8,div_cmos --dir build/work/cmos_end/slow
```

- The clock is a 2 GHz pulse pair at the level of clkbuf_cml (slicer=0), 1.44 V common mode and 340 mV differential peak, with 20 ps edges behind 50 ohm a side. It drives cml2cmos_clock.
- The data is PRBS-7 at 2 Gb/s at the level of a demultiplexer output, vcc - 0.15 V common mode and 300 mV differential peak, with 20 ps edges behind 50 ohm a side. It changes 50 ps after each falling clock crossing, as a demux_cml output on the same clock does (38 to 61 ps over the corners). It drives cml2cmos and, through 10 fF, the d input of one whole deser8.
- The clock converter's output clocks div_cmos and the clk2g tree through 10 fF. clk250 goes through 5 fF to the second tree. clk125 carries 15 fF and an inverter like a deser8 word clock input, standing for the logic. The logic's clk250 input is left off div_cmos's output (clk250_root), as in the lane deck (see Output delays at the logic).
- Each q output of the whole deser8 drives a route to the logic and a logic input of 0.42u / 0.42u, the D input of the kit's sg13g2_dfrbp_1 (1.5 fF in its typical liberty). The route is our estimate, minimum-width Metal2 at 0.44 ohm/um and 0.2 fF/um with half the wire at each end. It is 0.1 mm long on the even bits, as from a deser8 beside the logic, and 0.5 mm on the odd bits, as from one at the end of the row.
- Each tree drives a route of four sections of 22 ohm (Rparasitic) and 37.5 fF (cparasitic), about 1 mm of 1 um Metal3 at the 88 mohm/sq of the kit's extraction rules. The three near taps each carry the clock input stages of four deser8, and the far end those of three more and the whole deser8. A clock input stage is the first inverter of deser8's shift clock path and of its word clock path, each loaded by the next inverter, with the sizes of cells/deser8.sp scaled by w and ng.
- div_cmos leaves reset at 3 ns, through 100 ohm, once the clock runs.
- The rails are ideal, because the bench checks drive and timing, and each block draws through its own ammeter.

The deck prints the following, each as `name = number`.

- Both clocks at the farthest deser8, cycle by cycle from 12 to 62 ns: the lowest high level, the highest low level, the duty cycle and the period. The count of cycles is 100 for clk2g and 12 for clk250 when no edge is missing. The tree delay runs from vdd/2 at the tree input to vdd/2 at the far end.
- The converter delays, from the zero crossing at the input pins to vdd/2 at the output.
- Inside deser8: the least time from the last change of d at the first flip-flop (after the data delay) to a shift clock edge and from that edge to the next change, the time from a shift clock edge to the change of s0, the load point (the word clock's rise at the output register less the last rise of the shift clock) and its margins after s0 has settled and before s0 next changes.
- Sixteen words from the first load after reset, each read at the next falling edge of clk250 at the far end and held against the bits sent. Word n must carry bits 8n + L to 8n + L + 7 in q0..q7, with one latency L, searched over 15 values that all keep the 128 bits inside the sequence. The deck also prints the mismatches at the next best latency and with q0..q7 reversed, which show that a one-bit slip or a swapped order would be seen.
- The output delays at the logic, from each rising edge of clk250 at clk250_root to every vdd/2 crossing of q0..q7 at their logic pins within the next half period, for every rising edge from 12 to 62 ns. The deck prints the least and greatest over every bit and edge, and the same for each route. It also prints the clk250 skew from the nearest tap of the route to the far end, and the least delay less that skew, which stands for a deser8 at the nearest tap.
- The mean current of each block over twelve word clock periods.

A missing edge makes a measurement fail, and the run then stops with an error. The measurements were checked once on ideal sources with known delays, levels, words and currents, with the unequal values in both orders and with a clock held at mid-rail, which stopped the run. The output delays at the logic were checked the same way, on pulse sources with known delays on both routes and bits that change on different edges. Those checks are not yet in tests/.

### Results

Schematic figures from benches/cmos_end.sp at commit 2b690f8. The bench took about 9 CPU minutes a corner and 29 at the cold corner.

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| clk2g at the farthest deser8, low and high level (V) | -0.02, 1.23 | -0.01, 1.14 | -0.02, 1.29 | -0.02, 1.17 |
| clk2g duty cycle at the farthest deser8, at the tree input (%) | 50.7, 51.2 | 48.5, 49.6 | 51.0, 51.2 | 49.5, 50.4 |
| clk2g period, shortest and longest (ps) | 500.0, 500.1 | 499.9, 500.1 | 500.0, 500.0 | 499.9, 500.1 |
| clk2g tree delay, rise and fall (ps) | 193, 190 | 274, 269 | 138, 137 | 264, 259 |
| clk250 at the farthest deser8, low and high level (V) | -0.02, 1.23 | -0.02, 1.16 | -0.02, 1.29 | -0.02, 1.17 |
| clk250 duty cycle at the farthest deser8, at the tree input (%) | 49.9, 50.0 | 49.6, 49.9 | 50.0, 50.1 | 49.7, 50.0 |
| clk250 period, shortest and longest (ps) | 3998.6, 4001.4 | 3997.6, 4002.4 | 3998.8, 4001.2 | 3997.7, 4002.3 |
| clk250 tree delay, rise and fall (ps) | 202, 197 | 291, 280 | 145, 142 | 278, 268 |
| cycles counted, clk2g and clk250 | 100, 12 | 100, 12 | 100, 12 | 100, 12 |
| clock converter delay (ps) | 168 to 174 | 229 to 231 | 126 to 131 | 220 to 222 |
| data converter delay, 59 edges (ps) | 148 to 168 | 215 to 247 | 107 to 120 | 215 to 252 |
| d at the first flip-flop, last change to shift edge and shift edge to next change, least (ps) | 243, 231 | 239, 221 | 238, 247 | 215, 245 |
| shift clock edge to s0 (ps) | 62 to 85 | 92 to 124 | 42 to 61 | 96 to 122 |
| load point after the shift clock edge (ps) | 235 to 237 | 346 to 349 | 164 to 166 | 337 to 340 |
| load margin after s0 has settled, before s0 next changes (ps) | 149, 325 | 222, 243 | 104, 375 | 215, 255 |
| words compared, mismatches | 16, 0 | 16, 0 | 16, 0 | 16, 0 |
| latency (bits), mismatches at the next best latency, with q0..q7 reversed | 6, 64, 45 | 6, 64, 45 | 6, 64, 45 | 6, 64, 45 |
| q7 sent to the word read at the falling edge of clk250 (ns) | 2.85 | 3.12 | 2.67 | 3.09 |
| clk2g tree current (uA) | 797 | 762 | 816 | 774 |
| clk250 tree current (uA) | 121 | 116 | 125 | 117 |
| clock converter current from vdd (uA) | 518 | 416 | 650 | 381 |
| data converter current from vdd (uA) | 475 | 328 | 745 | 200 |
| deser8 current (uA) | 279 | 262 | 296 | 262 |
| div_cmos current (uA) | 196 | 183 | 209 | 184 |

Both clocks swing rail to rail at the farthest deser8 at every corner. No edge is missing, every period is within 2.5 ps of its nominal value, and each tree moves the duty cycle by 1.1% at most. The load margins are less the setup or hold time of the output flip-flop.

At typical the clk2g tree uses 0.96 mW and the clk250 tree 0.14 mW, against 1.3 mW each in the plan. deser8 uses 0.33 mW, div_cmos 0.24 mW, the data converter 0.57 mW and the clock converter 0.62 mW from vdd.

### Word timing

At every corner the words carry the bits sent in the order of the branch table in doc/word_map.md, with q0 the oldest and every bit one 2 GHz period after the one before. A word read at a falling edge of clk250 at the far end holds in q7 the bit that left the demultiplexer 2.67 ns (fast) to 3.12 ns (slow) before the read, and in q0 the bit seven 2 GHz periods older. q7 thus lags the read by about six 2 GHz periods.

### Output delays at the logic

The logic's gearbox captures rx_word on the falling edge of clk250, half a period after the rising edge on which deser8 loads. The flow's input constraints need the delay from that rising edge at the logic's clock input to the change of every deser8 output at the logic. The logic takes clk250 at div_cmos's output, so the bench measures from vdd/2 at clk250_root to vdd/2 at each q's logic pin, through the clk250 tree and its route, deser8's word clock buffer, the output flip-flop and the estimated route to the logic.

Schematic figures from benches/cmos_end.sp at commit a10278c, run at each corner as

```
python3 -m model.spice benches/cmos_end.sp --corner CORNER --cells bias,cml2cmos,cml2cmos_clock,cml2cmos_receiver,clkbuf_cmos,deser8,div_cmos --dir build/work/cmos_end/CORNER
```

with one ngspice a corner. Every figure of the table above came out again to the printed digit, except deser8's current, which now includes the routes to the logic.

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| output changes seen at the logic | 47 | 47 | 47 | 47 |
| delay over the 0.1 mm route, least and greatest (ps) | 513, 542 | 766, 802 | 356, 375 | 733, 771 |
| delay over the 0.5 mm route, least and greatest (ps) | 960, 1093 | 1488, 1659 | 645, 719 | 1407, 1591 |
| clk250 skew from the nearest tap to the far end (ps) | 8.0 | 10.7 | 6.5 | 6.7 |
| least delay less that skew, for a deser8 at the nearest tap (ps) | 505 | 755 | 349 | 727 |
| deser8 current with the routes (uA) | 315 | 299 | 330 | 300 |

For the logic's input constraints we take 349 ps (fast, nearest tap, 0.1 mm) as the minimum delay and 1659 ps (slow, far end, 0.5 mm) as the maximum. Both hang on the route estimate. Over 0.5 mm the output is 0.7 ns later at slow than over 0.1 mm, because deser8's output inverter (0.3u / 0.45u) was sized for a few fF of wire. The latest output at slow then reaches the logic about 340 ps before the falling edge at its clock input, which the logic's own clock insertion delay lengthens and the setup time of its capture flip-flops shortens.

The deck, like the lane deck, puts no logic clock input on clk250_root. A run of commit 37bd226 put 15 fF and an inverter like the clk125 stand-in there. At slow div_cmos's clk250 output then rose later, the clk250 tree delay grew from 291 to 339 ps, the load point moved from 346 to 471 ps after the shift clock edge and the load margin before s0 next changes fell from 243 to 107 ps. At fast the margins went from 104 and 375 ps to 158 and 321 ps. The output delays at the logic were 814 to 1704 ps at slow and 377 to 740 ps at fast.

### First cut, without the trees

The first cut was run in a scratch deck with the six-inverter data delay in deser8 and no trees. 80 bits of PRBS-7 from the same kind of source went through a cml2cmos to deser8, and a 2 GHz clock rising at the middle of each bit went through a second cml2cmos (clock=0) to deser8 and div_cmos, with 15 fF on clk2g and on clk250. The table keeps the figures that the bench above does not measure again. The cold corner was also run with 230 mV from both sources, the swing that the CML stages give at that corner.

| Figure | typical | slow | fast | cold | cold, 230 mV |
|---|---|---|---|---|---|
| words compared, mismatches | 8, 0 | 8, 0 | 8, 0 | 8, 0 | 8, 0 |
| clk2g rise to clk250 rise (ps) | 314 to 316 | 463 to 467 | 220 to 221 | 447 to 449 | 455 to 459 |
| clk250 rise to q change (ps) | 198 to 210 | 295 to 312 | 137 to 147 | 293 to 306 | 294 to 307 |
| clk125 rise less clk250 rise (ps) | 0.2 | 0.4 | 0.2 | -0.3 | -0.3 |
| clk250 and clk125 duty cycle (%) | 50.0, 50.0 | 49.7, 49.8 | 50.1, 50.0 | 49.9, 49.9 | 49.7, 49.8 |
| converter current from vcc, each (uA) | 288 | 250 | 339 | 235 | 241 |

### Converter alone

These are scratch runs as well. One cml2cmos (clock=0) gets a 2 GHz clock at 300 mV or 230 mV single-ended from the same kind of source and drives 30 fF or 150 fF. For the clock=1 rows, a 2 GHz source at data level drives a pair of bench followers (Nx=1, 0.75 mA tails on vbt) on 150 fF lines, as the clock buffer does, and one cml2cmos (clock=1) with 30 fF behind it.

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| sp common mode (V) | 0.90 | 0.87 | 0.95 | 0.80 |
| duty cycle, 300 mV into 30 fF (%) | 50.8 | 49.0 | 50.6 | 51.3 |
| delay, rise and fall, 300 mV into 30 fF (ps) | 187, 191 | 260, 255 | 137, 140 | 260, 267 |
| duty cycle, 230 mV into 30 fF (%) | not run | 44.1 | not run | 49.4 |
| duty cycle, 300 mV into 150 fF (%) | 44.5 | 34.0 | 50.1 | 47.2 |
| duty cycle, clock=1, 300 mV into 30 fF (%) | 51.3 | 50.2 | 50.8 | 52.0 |
| duty cycle, clock=1, 250 mV into 30 fF (%) | not run | not run | not run | 50.8 |
| clock line common mode, clock=1 (V) | 1.49 | 1.43 | 1.58 | 1.32 |
| input capacitance at 2 GHz, clock=0 (fF) | 2.0 | 2.3 | 1.8 | 2.1 |

With 230 mV at the slow corner the duty cycle is 44.1%, outside the 45 to 55% limit. The CML stages give about 300 mV at that corner, so the case is not expected in the lane, but it shows how little margin the receiver has there.

## Limits and open points

- The clock and data sources sit at the same level at every corner. On the chip the 2 GHz clock line moves from 1.27 V (cold) to 1.54 V (fast) with 308 to 336 mV differential peak (doc/clock.md), and the demultiplexer's clock to output moves from 38 to 61 ps where the bench uses 50 ps. Neither has been swept.
- The route is an estimate. The trees have not been placed against the row of deser8.
- Not run: mismatch, supply noise and bounce, and sweeps of the data phase against the clock. The bench checks 128 bits a corner.
