# CMOS end of the lane

The lane leaves current-mode logic at 2 GHz. Sixteen cml2cmos cells turn the 2 Gb/s demultiplexer outputs into 1.2 V CMOS, and a seventeenth does the same for the 2 GHz clock. Each data stream goes into its own deser8, which shifts it in at 2 Gb/s and loads eight bits in parallel at 250 MHz. One div_cmos makes the 250 MHz word clock and the 125 MHz logic clock from the CMOS 2 GHz clock. The decap cell holds the MIM decoupling for both rails.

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
- q7..q0 load on the rising edge of clk250 and change 140 to 310 ps after it.
- q7 is the newest bit, sampled on the last clk2g rising edge before that clk250 edge. q0 is the oldest of the eight.

If bit k of a 2 Gb/s stream is the one sampled on clk2g rising edge k, a word loaded after edge n holds q0..q7 = bits n-7..n.

The parallel load must fall between two shifts. clk250 follows a clk2g rising edge by the divider's delay, 220 to 470 ps over the corners, and the word clock then passes a two-stage buffer in deser8. The shift clock buffer has four stages, so the load point lands 175 to 390 ps after a shift edge, near the middle of the cycle. Six small inverters delay d by the same amount as the shift clock buffer, so d is still sampled near the middle of its eye. The first stage of the shift clock buffer is small (0.5u / 0.75u), so clk2g sees about 2 fF.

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

| Port | Direction | Level |
|---|---|---|
| clk | in | CMOS 2 GHz clock |
| rst | in | CMOS, 1 = reset, asynchronous |
| clk250, clk125 | out | CMOS, rising edges aligned |
| vdd, vss | supply | 1.2 V, 0 V |

## Decoupling

decap places 24 cap_cmim plates of 75 x 75 um, the largest the kit allows, between vcc and vss, and six more between vdd and vss.

| Rail | Plates | Capacitance, typical (bcs to wcs) | Area |
|---|---|---|---|
| vcc | 24 | 203 pF (183 to 223 pF) | 0.135 mm2 |
| vdd | 6 | 51 pF (46 to 56 pF) | 0.034 mm2 |

On vcc, 200 pF holds the rail within 25 mV for a charge step of 5 pC, which is 10 mA for 0.5 ns. The CML blocks draw a nearly constant current, so the bounce in the lane run is set mostly by the package network ringing with this capacitance. The lane run measures it.

## Simulation

The figures are schematic figures from ngspice transients with the corner's kit models, cells/bias.sp providing vbt where a bench needs it, and one thread. The benches are still scratch decks and are not yet in benches/.

- System run. 80 bits of PRBS-7 at 2 Gb/s go from a PWL source between vcc and vcc - 0.3 V, with 20 ps edges behind 50 ohm a side, into a cml2cmos (clock=0) and on to deser8. A 2 GHz pulse source at the same levels rises at the middle of each bit and goes into a second cml2cmos (clock=0). Its output clocks deser8 and div_cmos, and div_cmos clocks the deser8 output register. rst is held high for the first 2.1 ns through 50 ohm. Wire loads are 10 fF on d, 15 fF on clk2g, 15 fF on clk250, and 15 fF plus an inverter like deser8's word clock input on clk125. Each q has 3 fF. Every word after the first is compared with the bits that deser8 sampled, which are read from d at each clk2g rising edge. Those bits are also checked against the source bits.
- Converter run. One cml2cmos (clock=0) gets a 2 GHz clock at 300 mV or 230 mV single-ended from the same kind of source and drives 30 fF or 150 fF.
- Clock-level run. A 2 GHz source at data level drives a pair of bench followers (Nx=1, 0.75 mA tails on vbt) on 150 fF lines, as the clock buffer does, and one cml2cmos (clock=1) with 30 fF behind it.

The last column of the system run repeats the cold corner with 230 mV from both sources, the swing that the CML stages give at the cold corner.

### System run

| Figure | typical | slow | fast | cold | cold, 230 mV |
|---|---|---|---|---|---|
| words compared, mismatches | 8, 0 | 8, 0 | 8, 0 | 8, 0 | 8, 0 |
| clk2g duty cycle (%) | 50.5 to 50.6 | 48.3 to 49.0 | 50.4 | 50.8 to 51.4 | 48.5 to 49.3 |
| clock converter delay, rise and fall (ps) | 181, 184 | 253, 245 | 132, 134 | 254, 258 | 275, 268 |
| data converter delay, all edges (ps) | 147 to 169 | 212 to 247 | 107 to 120 | 212 to 254 | 230 to 273 |
| d at the sampling flip-flop, last change to clock edge and clock edge to next change (ps) | 262, 211 | 253, 204 | 261, 223 | 249, 204 | 249, 198 |
| clk2g rise to clk250 rise (ps) | 314 to 316 | 463 to 467 | 220 to 221 | 447 to 449 | 455 to 459 |
| load point after the shift clock edge (ps) | 255 | 387 | 175 | 374 | 381 |
| shift clock edge to s0 (ps) | 62 to 85 | 91 to 124 | 42 to 61 | 92 to 122 | 93 to 121 |
| clk250 rise to q change (ps) | 198 to 210 | 295 to 312 | 137 to 147 | 293 to 306 | 294 to 307 |
| clk125 rise less clk250 rise (ps) | 0.2 | 0.4 | 0.2 | -0.3 | -0.3 |
| clk250 and clk125 duty cycle (%) | 50.0, 50.0 | 49.7, 49.8 | 50.1, 50.0 | 49.9, 49.9 | 49.7, 49.8 |
| converter current from vcc, each (uA) | 288 | 250 | 339 | 235 | 241 |
| data converter current from vdd (uA) | 474 | 326 | 745 | 197 | 226 |
| clock converter current from vdd (uA) | 596 | 439 | 863 | 321 | 341 |
| deser8 current (uA) | 261 | 244 | 277 | 244 | 244 |
| div_cmos current (uA) | 199 | 186 | 212 | 187 | 187 |

The load point must come after the shift has reached s0 and before the next one does. It lies 114 ps (fast) to 263 ps (slow) after the latest change of s0 and 204 ps (slow) to 367 ps (fast) before the earliest next one, less the setup or hold time of the output flip-flop.

The data converter delay moves by up to 40 ps with the pattern, because the divider's lower DC gain leaves a smaller swing after a run of equal bits. The sampling point inside deser8 keeps at least 198 ps to either data edge.

At typical the data converter uses 1.29 mW, the clock converter 1.44 mW, deser8 0.31 mW against its 1.0 mW budget and div_cmos 0.24 mW against its 0.5 mW. The vcc current of 0.29 mA a converter is a little above the 0.25 mA of the plan, and the CMOS current of the converters was not in the plan. Sixteen data branches with one clock converter and one divider come to 27.3 mW, against 27.6 mW in the plan for the same blocks.

### Converter alone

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

- The converter is sized for one deser8 clock input, div_cmos and wire. Sixteen deser8 clock inputs and their wire come to about 150 fF, where the duty cycle falls to 34% at the slow corner. clk250 has the same fan-out. A buffer tree for both clocks is not designed here.
- Not run: mismatch, supply noise and bounce, the lane, and sweeps of the data phase against the clock. The system run checks 64 bits a corner.
