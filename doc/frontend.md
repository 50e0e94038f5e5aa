# Front end

The front end cell holds the clamps at the centre taps, the termination with its common-mode bias, and the CTLE with its trim pair. It is drawn (layout/frontend.py), and every bench simulates its extracted netlist. The pads and the T-coils (cells/tcoil.sp) sit at the level above, from padp to xp to bp and from padn to xn to bn. The CTLE collectors drive the six slicer data inputs directly.

| Port | Level | Function |
|---|---|---|
| xp, xn | 1.6 V common mode | coil centre tap x, carries C_L |
| bp, bn | 1.6 V common mode | coil end b, termination |
| outp, outn | about 2.16 V common mode | CTLE output to the six slicer data inputs |
| ctle2, ctle1, ctle0 | CMOS on vdd | peaking code, default 2 (ctle1 high) |
| trim | CMOS on vdd | high for offset trim |
| vbt | from cells/bias.sp | tail bias |
| vcc, vdd, vss | 2.5 V, 1.2 V, 0 V | HBT rail, CMOS rail, ground |

## Pad and centre tap

The kit's bondpad model is empty, so each pad carries an estimated 25 fF (cparasitic) of our own. It sits at coil end a, where the coil does not absorb it. The pads are not part of the drawn cell, so this estimate is placed in each deck beside the coils, with an estimated 30 fF a side for the route from the front end's outputs across the slicer bank.

The centre tap carries C_L. It is made up of a gate-grounded sg13_hv NMOS clamp (300 um) to vss, a gate-to-vcc sg13_hv PMOS clamp (123 um) to vcc, the CTLE input and its neutralising device, the drawn wiring, and a 6.6 x 2 um inverted sg13_hv NMOS gate of about 60 fF. The clamp widths were set to fill a budget of 250 fF with an estimated 15 fF of wire. The gate is there because every junction at x grows at the slow corner and shrinks at the fast one, while an inverted gate does the opposite. Without it C_L spread by 10% over corners, as the failure note on the centre-tap spread records.

The extracted front end puts 255 fF at x at typical, and the T-coil is sized on that figure (doc/tcoil.md). The drawn wiring adds 51 fF a side, mostly to vss and vcc, but the clamps extracted finger by finger carry less junction capacitance than the schematic's single multi-finger devices, so C_L came out within 2% of the budget and the clamps keep their widths (doc/failures/frontend-layout-centre-tap-wiring.md).

## Termination and common mode

Each side has an rppd of 48.1 ohm from b to the common node cm, which is R_T less the 2 x 0.945 ohm of the generated coil's halves. A divider of 1.8 kohm and 3.2 kohm from vcc (0.5 mA) sets cm, and with it the pad and the centre tap, at 1.59 V at typical. The divider tracks vcc, so cm is 1.49 V at the slow corner and 1.68 V at the fast one. A 2.4 pF cap_cmim on cm filters the divider's share of vcc noise above 60 MHz. The CTLE base current, about 11 uA at typical, pulls cm down by about 12 mV through the divider.

## CTLE

The CTLE is one npn13G2 pair (Nx=6) with its bases at x and 87.5 ohm rppd loads to vcc. Each emitter has its own tail of 4 mA, built from two Nx=8 devices on vbt with 50 ohm emitter resistors (eight of the bias cell's 400 ohm units in parallel), so the tails follow the bias cell's rule. The collectors sit 0.34 V below vcc, at 2.16 V at typical.

The emitter network holds three branches in parallel:

- A 192 ohm rppd across the emitters sets the DC gain against the loads (-2.3 dB at typical, -2.5 dB at the slow corner).
- A 1.1 kohm rppd in series with 360 fF of cap_cmim adds a shelf of about 1.2 dB near 400 MHz against the skin-effect tail.
- The peaking capacitors are a fixed 120 fF and three binary bits of 60, 120 and 240 fF under ctle0 to ctle2.

Each bit is two cap_cmim plates, one from each emitter, with an sg13_hv NMOS switch between them. The switch sits where the differential signal is nearly zero, and 20 kohm rhigh bleeders hold its channel at vss, so its gate gets all of vdd. Even so the switches are resistive (about 7.8 kohm um at the slow corner), so the fixed capacitor carries the peaking at code 0 and the bits add to it. The failure note on the switch resistance has the history.

The DC gain is a ratio of rppd resistors. The emitter resistance of the pair (about 11 ohm against 96 ohm) moves it by 0.4 dB from the fast to the slow corner.

## Trim

With trim high a copy of the CTLE pair (xqdummyp, xqdummyn, Nx=6) takes the tail current. The copy sits on the main pair's emitters, so it shares the tails, the degeneration and the loads, and both its bases sit on one node (dummy_base). The loads then see a CTLE pair with its inputs shorted, and each slicer is trimmed against the offset that the tails, the degeneration, the loads and the slicer itself give in operation. Only the two pairs' own mismatch differs between the modes.

- In trim an rhigh divider sets dummy_base to 0.9 of vcc, less the copy's base current (2.21 V at typical). That is 0.50 V above cm at the slow corner and 0.56 to 0.67 V at the others, so the emitters rise to 1.18 to 1.47 V and the main pair sits at 0.21 to 0.34 V of Vbe, cut off even at the peaks of a transmitter that keeps sending. At rest the copy's collector-base junction lies within 80 mV of zero.
- In operation an sg13_hv NMOS (xmdummyoff, gate on operate) holds dummy_base at 0.10 to 0.32 V, so the copy's base-emitter junction is reverse biased by at least 0.38 V. A minimum inverter on vdd makes operate from trim.
- These levels are operating points of the schematic at each corner, from a scratch deck on commit 16d4d92.
- The tails run in both modes, with their bases straight on vbt and one 0.5 pF cap_cmim beside them.
- The main pair's collector-base capacitance carries every input edge to the loads. A device with base and emitter shorted, from each centre tap to the other load (xqneutralp, xqneutraln), cancels it.

The trim bench (benches/trim.sp) gives the offset at the slicer inputs in operation and in trim over the kit's mismatch, with the front end at rest behind its coils and bias cell. Its rows hold every sample's difference to 35 mV and its spread at typical to 8.75 mV at 1 sigma, which are the logic bench's trim offset and a quarter of it (doc/logic.md). In the runs of `signoff sim signoff/pam4rx.toml trim` on commit 16d4d92 (extracted front end, 200 samples at typical and 16 at the other corners), the figures were:

| Offset at the slicer inputs (mV) | typical | slow | fast | cold |
|---|---|---|---|---|
| in operation, 1 sigma | 10.1 | 8.1 | 6.4 | 6.8 |
| in trim, 1 sigma | 9.9 | 8.3 | 6.3 | 6.8 |
| trim less operation, 1 sigma | 7.18 | 6.78 | 4.59 | 5.50 |
| trim less operation, range | -17.8 to +20.5 | -12.7 to +11.9 | -8.1 to +8.5 | -10.1 to +9.8 |

A trim code therefore stands for 0 V at the CTLE input within 7.2 mV at 1 sigma, and training's centring removes what remains.

A transmitter that sends during trim still reaches the loads. The main pair's base-emitter capacitance carries each input edge into its emitter, and the copy passes that current to the opposite load. The frontend_transient deck shows spikes of 17.6 to 22.6 mV at the edges (trim_residual_mv, extracted, Results). On the schematic at typical they average -0.3 mV over the 32 symbols and are 8 mV rms (a scratch copy of the deck that wrote the waveform, on 16d4d92). They are edge feedthrough and not an offset, but no trim search has been simulated with the transmitter sending.

The cell draws 8.7 mA from vcc at typical in operation and 8.4 mA in trim. In operation about 0.6 mA of that runs through the divider's top resistor into the switch. The current follows the bias cell, from 7.8 mA at the slow corner to 9.8 mA at the fast one (frontend_transient on the extracted front end, Results).

## CTLE code

Code 2 is the default. It gives 7 to 8 dB of peaking at 8 GHz over corners, which makes up the channel's 6 dB at 8 GHz with some room for the slicers' own bandwidth, and it is at least 1 dB above the specification's 6 dB at the slow corner. The lane's pulse response should confirm the choice.

Peaking at 8 GHz over DC, pad to slicer input, in dB:

| Code | typical | slow | fast | cold |
|---|---|---|---|---|
| 0 | 5.4 | 5.8 | 4.9 | 5.8 |
| 1 | 6.6 | 6.7 | 6.0 | 7.0 |
| 2 | 7.6 | 7.5 | 7.0 | 7.9 |
| 3 | 8.4 | 8.2 | 7.9 | 8.7 |
| 4 | 9.2 | 8.8 | 8.7 | 9.3 |
| 5 | 9.8 | 9.2 | 9.4 | 9.8 |
| 6 | 10.3 | 9.6 | 10.0 | 10.3 |
| 7 | 10.8 | 10.0 | 10.6 | 10.7 |

These come from .ac runs of the schematic front end with coils and six slicers, as in the AC deck below, one run per code and corner, before the layout. The code does not change the DC gain. On the extracted front end code 2 gives 0.2 to 0.5 dB more (Results).

## Layout

layout/frontend.py draws the cell with klayout.db from the kit's PCells (SG13_dev: nmos, pmos, nmosHV, pmosHV, rppd, rhigh, cmim, npn13G2, ptap1, ntap1), and `make layout` writes build/layout/frontend.gds. Every device is one PCell at the schematic's size, the multi-finger MOS devices through the PCell's ng and the m=8 tail resistors as eight units. The script places them and wires them with plain rectangles and via stacks. Ports are labelled on metal in the top cell.

![Front end layout](frontend_layout.png)

- The two spirals stay a model, but their footprints (68.5 um square, from the sizing code for the committed cell) are outlined along the top edge on the kit's annotation layer. xp and xn are labelled where each spiral's centre tap lands, in the middle of its lower edge. The clamps, the inverted gate, the CTLE base and the neutralising device sit right below on a short Metal3 bus.
- bp and bn sit at the inner lower corner of each spiral. The terminations, the divider and the 2.4 pF capacitor on cm sit between the spirals.
- The p and n halves are mirror images about the vertical centre line. Only the centre column (switches, degeneration, shelf and fixed peaking capacitor) and the neutralisation crossing are drawn once.
- outp and outn run on Metal4 down the centre line to the middle of the bottom edge, where the slicer bank connects, about 86 um. The trim pair sits beside the loads, so no DC flows on the output lines in either mode (doc/failures/frontend-layout-trim-current.md). Its emitter joins the CTLE emitter line through a Metal4 strap sized for the trim current.
- The trim pair's bases meet at the centre and run down the centre line on Metal4 to a Metal3 line near the bottom edge. The two rhigh resistors of the trim divider and the switch sit under the inverter at the left edge, and the switch's gate is on the operate channel. The one 0.5 pF capacitor on vbt sits on the p side beside the tail base lines.

The block is drawn 190 x 166 um (31,540 um²) by layout/frontend.py, with the footprints of the two T-coils along its top edge. Every wire and via array on a DC path is sized for the fast corner's current plus 20% at the kit's DC current density (DCCURRENTDENSITY AVERAGE of the technology LEF). The script prints each path with the width or cut count drawn and needed, and writes no GDS when one falls short. The widths and the capacitance they add are in doc/failures/frontend-layout-current-density.md. Wires that carry no DC (the centre taps, the outputs, the code lines and the switch nodes) stay narrow.

`signoff run signoff/frontend.toml` checks the layout against cells/frontend.sp with the kit's KLayout DRC deck and with Magic and Netgen for LVS, extracts it with capacitance only, and holds return_loss on it at the four corners with the frontend deck. That configuration lists the front end alone, and its deck takes the T-coil model, the bias cell and the six slicers as plain SPICE, so only the drawn block is held to a layout there. The extracted netlist is the one that every bench of pam4rx.toml and the T-coil's sizing code simulate. The extraction keeps the names of the nets and of every HBT but the tails, which come out renamed because the two on each emitter can be swapped, so the lane's start run finds the tails by their base net (doc/lane.md). The MOS devices come out one a finger (192 devices against the schematic's 17).

| Net | Extracted wiring, a side | Estimate before the layout |
|---|---|---|
| xp, xn | 51 fF, mostly to vss and vcc | 15 fF |
| outp, outn | 30 and 31 fF | 30 fF, which also held the route to the slicers |
| emitter_p, emitter_n | 55 fF | 8 fF |
| cm | 24 fF | 10 fF |
| dummy_base | 31 fF | |

These are the sums of the extracted capacitors on each net of build/extracted/frontend.spice, made by `make all` on commit 16d4d92. In all, signoff's pex check counts 681 fF of wiring. Each emitter couples 6.3 to 6.4 fF to the output that its devices drive (emitter_p to outn), 3.7 fF of it between the trim pair's emitter and collector bars. The outputs gained 6 fF when the DC wiring was sized for current density, mostly from the 2.63 um Metal2 path that carries the trim current from each load to the trim pair's collector and belongs to the output net. In trim the tails run at a higher collector voltage and their Early effect raises the current by 1.9%, so the load and tail paths are sized for trim's currents.

tests/faults/termination_length.patch draws both termination resistors 4.43 um long instead of 3.43 um, a slip of one digit in the layout script. The faults check of frontend.toml rebuilds the GDS in a copy with the patch and expects lvs to fail on it, since LVS compares the resistors' lengths within 1%.

## Benches

Two decks drive the front end with its two coils and six slicers from a 100 ohm differential port (50 ohm a side behind 10 nF). The slicers have their codes at 0 and a static clock with the masters tracking.

| Bench | Deck | Analyses | Read by rows |
|---|---|---|---|
| frontend | benches/frontend.sp | two AC analyses | yes |
| frontend_transient | benches/frontend_transient.sp | two transients, in operation and in trim | no |
| trim | benches/trim.sp | two operating points, in operation and in trim, with the kit's mismatch | yes |

The AC deck also carries a second copy of the front end with its pads wired straight to the centre taps and the terminations, and no coils. It carries no slicers, since with them its return loss changed by 0.002 dB. The transient deck has the same circuit as the AC deck less this copy, with the transmitter's pattern, the trim source and the vcc sense source added.

The trim deck has the AC deck's front end, coils and bias cell with the transmitter at rest and no slicers. With the six slicers on the outputs two samples moved by 0.1 mV. A sample takes about 2 s of CPU, so CI runs 16 samples at each corner and 200 at typical. We keep the transients apart so that the T-coil fault reruns only the AC deck. `signoff run` runs only the benches that a row reads, so CI leaves out the transient deck. We run it by hand with `signoff sim signoff/pam4rx.toml frontend_transient --corner C`.

| Figure | Deck | How it is taken |
|---|---|---|
| rl_db | frontend.sp | worst of 20 log10 of (Z - 100)/(Z + 100) from 0.1 to 8 GHz in 0.1 GHz steps, with Z the differential impedance at the pads |
| rl_plain_db | frontend.sp | the same for the copy without coils |
| peaking_db | frontend.sp | gain from pad to slicer input, both differential, at 8 GHz over its value at 1 MHz |
| dc_gain_db | frontend.sp | that gain at 1 MHz |
| cl_ff | frontend.sp | imaginary part of the admittance at x, from the coil's centre-tap current and the voltage at x, at 1 GHz |
| h0_mv | frontend_transient.sp | settled slicer input for the outer level (0.4 V open circuit a side), after 1.3 ns |
| trim_residual_mv | frontend_transient.sp | largest slicer input difference in trim, over the outer-level step and 32 Gray PRBS-7 symbols |
| ctle_vbc_fwd_mv | frontend_transient.sp | largest collector-base voltage (positive is forward) of the main, neutralising and trim devices, printed once for each transient |
| cell_current_ma, out_cm_v, trim_out_cm_v | frontend_transient.sp | vcc current and slicer input common mode, in operation and in trim |
| operate_offset_mv, trim_offset_mv | trim.sp | slicer input difference at the operating point, in operation and in trim |
| difference_mv, difference_abs_mv | trim.sp | trim less operation, and its magnitude |

The transients send the pattern straight into the pads, with 20 ps edges and no channel, which is a harder case than the lane. The steps drive the slicer inputs to 0.53 V differential at the cold corner.

The first version of the deck, with both analyses, took about 70 s at each corner on one thread, most of it in the two transients with the six slicers. Run apart at typical (`signoff sim` of each bench on 333d249 with the decks split in the working tree, on a machine that other ngspice runs shared), the AC deck took 14 s of wall time and the transient deck 222 s.

Each deck prints "The temperature limiting function received NaN" once during its first operating point. With the old trim steering a small tail bench showed it with some finger counts of the tail bases' PMOS pass device and not with others, with the same tail current within 0.05%. The pass device is gone and the message remains, and we have not traced it further.

## Results

### Schematic and extracted

The schematic column of each corner comes from the CI run of commit c4c9297, the last before the layout, whose front end carried its estimated wire loads and pad capacitance, trimmed on a dummy pair with tails of its own and had its T-coil sized for 250 fF. The extracted column comes from the CI run of commit edc7d52, with the drawn front end's extracted netlist (capacitance only) and its trim pair on the CTLE emitters, the pads and the slicer-bank route estimated at the level above, and the T-coil sized for the extracted 255 fF. The frontend rows come from the frontend bench and the last four from the lane bench of pam4rx.toml.

| Figure | typical, schematic | typical, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted | cold, schematic | cold, extracted |
|---|---|---|---|---|---|---|---|---|
| Return loss with the T-coils (dB) | -29.6 | -25.7 | -21.6 | -19.2 | -26.2 | -26.3 | -22.8 | -20.3 |
| Return loss without the T-coils (dB) | -10.1 | -9.4 | -9.4 | -8.7 | -10.4 | -9.9 | -9.6 | -8.9 |
| C_L at the centre tap (fF) | 248.9 | 254.8 | 257.2 | 262.8 | 243.1 | 249.5 | 252.9 | 258.1 |
| CTLE peaking at 8 GHz (dB) | 7.66 | 8.16 | 7.59 | 7.95 | 7.05 | 7.70 | 8.20 | 8.61 |
| CTLE DC gain (dB) | -2.29 | -2.29 | -2.54 | -2.52 | -2.15 | -2.15 | -2.26 | -2.25 |
| Smallest eye in the lane (mV) | 124.2 | 102.0 | 128.8 | 110.7 | 127.6 | 106.6 | 117.9 | 95.9 |
| model_agreement (%) | 1.3 | 6.1 | 3.4 | 11.9 | 1.0 | 2.5 | 2.6 | 14.2 |
| Timing margin early (ps) | 14.7 | 12.9 | 11.2 | 8.8 | 16.9 | 15.8 | 12.5 | 9.8 |
| Timing margin late (ps) | 15.1 | 13.0 | 11.0 | 8.7 | 17.5 | 16.2 | 12.4 | 9.7 |

Every row stays met on the extracted front end. The drawn wiring and the trim pair raise the peaking by 0.4 to 0.7 dB, through the capacitance of the emitters and of the far plates of the switched bits that are off, and with the route across the slicer bank estimated apart the wiring load on the outputs doubles (60 against 30 fF a side). The trim pair's share is about 0.2 dB (frontend bench on the extracted front ends of 9899678 and 16d4d92). The lane's smallest eye falls by 18 to 22 mV and the model's agreement widens to at most 14.2%. The return loss with the T-coils falls by up to 3.9 dB and misses the -20 dB stretch row at slow by 0.8 dB.

The frontend_transient deck, which CI does not run, was run on the extracted front end at every corner (`signoff sim signoff/pam4rx.toml frontend_transient --corner C` on commit 16d4d92).

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| h0_mv | 315 | 321 | 306 | 331 |
| trim_residual_mv | 19.6 | 20.9 | 17.6 | 22.6 |
| ctle_vbc_fwd_mv, in operation | 19 | 27 | -12 | 65 |
| ctle_vbc_fwd_mv, in trim | 65 | -2 | 87 | 51 |
| cell_current_ma, in operation | 8.74 | 7.77 | 9.85 | 7.75 |
| out_cm_v, in operation | 2.164 | 2.045 | 2.284 | 2.046 |
| trim_out_cm_v | 2.159 | 2.041 | 2.278 | 2.041 |

The trim residual is the edge feedthrough of the Trim section, through the main pair's base-emitter capacitance and the trim pair. In trim the slicer input common mode lies 4 to 6 mV below the operating one, because the tails' Early effect raises their current as the emitters rise.

### Schematic runs before the layout

Schematic figures at the default code 2, from `python3 -m model.spice benches/frontend.sp --corner C --cells tcoil,frontend,slicer,bias`, with the tcoil and slicer cells as they stood in the tree at the time of the run. That deck still held the transients, so every figure below came from it.

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| rl_db | -29.6 | -21.6 | -26.2 | -22.8 |
| rl_plain_db | -10.1 | -9.4 | -10.4 | -9.6 |
| peaking_db | 7.59 | 7.54 | 7.01 | 7.90 |
| dc_gain_db | -2.29 | -2.52 | -2.11 | -2.42 |
| cl_ff | 248.9 | 257.3 | 243.1 | 252.9 |
| h0_mv | 316 | 321 | 307 | 323 |
| trim_residual_mv | 0.11 | 0.18 | 0.06 | 0.15 |
| ctle_vbc_fwd_mv | -11 | 1 | -14 | -74 |
| cell_current_ma | 8.24 | 7.37 | 9.73 | 5.77 |
| out_cm_v | 2.163 | 2.043 | 2.263 | 2.122 |

The split decks give the schematic figures of the single deck at typical to every printed digit. We compared the `signoff sim` runs of both benches at typical (on 333d249 with the split in the working tree) with the frontend bench of the CI run of 09d8957, whose deck held both analyses.

| Figure | Deck | CI run of 09d8957, one deck | Split decks |
|---|---|---|---|
| rl_db | frontend.sp | -29.6129 | -29.6129 |
| rl_plain_db | frontend.sp | -10.0512 | -10.0512 |
| cl_ff | frontend.sp | 248.947 | 248.947 |
| peaking_db | frontend.sp | 7.66283 | 7.66283 |
| dc_gain_db | frontend.sp | -2.29007 | -2.29007 |
| h0_mv | frontend_transient.sp | 315.420 | 315.420 |
| ctle_vbc_fwd_mv, operation and trim | frontend_transient.sp | -14.6835, -378.869 | -14.6835, -378.869 |
| cell_current_ma | frontend_transient.sp | 8.1756 | 8.1756 |
| out_cm_v, trim_out_cm_v | frontend_transient.sp | 2.16568, 2.16568 | 2.16568, 2.16568 |
| trim_residual_mv | frontend_transient.sp | 0.103922 | 0.103922 |

In these runs the slicer input common mode in trim equalled the operating one to the millivolt at every corner. At the cold corner the tails keep 0.55 V across them at rest and 0.38 V at the largest signal.

## Weak points

- h0 is 307 to 323 mV for the ±400 mV outer level at a matched pad, well above the 200 to 250 mV that the slicer DAC is planned for. The specification's DC gain of -3 dB or better alone puts it at 283 mV or more. Both hold only if the channel loses about 2 dB at DC. The lane must check the outer thresholds against the DAC range.
- On the extracted front end the return loss at the slow corner is -19.2 dB, which misses the -20 dB stretch row by 0.8 dB (-21.6 dB on the schematic), and -20.3 dB at cold. C_L is 263 fF at slow against the 255 fF that the coil is sized for, and the termination with the coil's resistance is about 55 ohm there. The extracted C_L also rises from 254.7 to 257.6 fF between 1 and 8 GHz at typical, where that of the schematic without its wire loads fell from 234 to 228 fF, so the coil sized at 1 GHz leaves more of it uncancelled at 8 GHz (.ac of the frontend deck at typical on commit 24eb9ae, in a scratch copy that printed the admittance at x).
- C_L stays within 3% of its typical value over corners only with the inverted gate. The pad capacitance and the route across the slicer bank are still estimates, placed in the decks at the level above.
- The switched bits lose effect at the slow corner, where the last code steps add only 0.3 to 0.4 dB at 8 GHz.
- The default code has not been checked against the channel's pulse response.
- The tail current follows the bias cell and falls to about 7.2 mA at the slow corner. DC gain and peaking hold, but the CTLE's large-signal range shrinks with it.
- Trim cannot see the two pairs' own mismatch, 7.2 mV at 1 sigma at the slicer inputs at typical and at most 20.5 mV over 200 samples. Training still trains at 35 mV of offset in trim either way (doc/logic.md).
- A transmitter that sends during trim puts edge spikes of about 20 mV on the slicer inputs, and no trim search has been simulated with it sending.
- The first deck cost about 70 s a corner, which is more than the plan allowed for it. The transient deck alone took 222 s at typical in the run above. CI no longer runs it, so no CI run prints h0, the trim residual or the forward bias of the CTLE.
