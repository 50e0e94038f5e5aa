# Front end layout: DC current on narrow wires

The first matched layout drew its DC wires at whatever width fitted the floorplan, and nothing checked them. DRC has no current rule, and the extraction is capacitance only. At the fast corner, where the cell draws the most, each CTLE emitter line carried 4.3 mA on 1 um of Metal4, and each load took its current from a 1 um Metal5 rail through 8 cuts of Via3 and Via4. Most of the kit's npn13G2 bars were tapped at one end (the collector bar is 0.44 um of Metal1, the emitter bar 1.55 um of Metal2), so the bar itself carried most of the device current. The kit's technology LEF (sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE) allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA a cut on Via1 to Via4 and 1.4 mA a cut on TopVia1.

The currents are taken at the fast corner from an operating point of the schematic with the bias cell, the T-coils and six slicers, a small deck of our own outside the tree, run on 06f3ca5. It gives 4.29 mA a load, 2.15 mA a tail and 0.60 mA in the divider, the same in operation and in trim. The cell draws 9.18 mA from vcc there, as `signoff sim signoff/pam4rx.toml frontend_transient --corner fast` also printed (cell_current_ma) on the extracted layout of 06f3ca5. The same deck draws less at every other corner and at the crossings of corners/crossed.toml (8.83 mA at fast_hot_low), so the fast corner plus 20% is the rating.

| Path (rated current) | Drawn on 06f3ca5 | Drawn now |
|---|---|---|
| CTLE emitter line, device to upper tail (5.15 mA) | 1 um Metal4 | 2.58 um Metal4 |
| CTLE emitter bar (5.15 mA) | tapped at one end, 12 cuts | Metal2 widened to 2.58 um away from the base, 25 cuts to the line |
| vcc rail, pin to load (5.87 mA) | 1 um Metal5, 8 cuts a level | 1.64 um TopMetal1, 9 TopVia1 and 30 cuts a level |
| trim path, load to dummy collector (5.15 mA) | 0.8 um Metal3, 2 um Metal1 | 2.58 um Metal2 along the whole bar, 23 cuts on it |
| dummy emitter line (5.15 mA) | 2 um Metal4 | 2.58 um Metal4, strapped along the bar |
| tail collector (2.58 mA) | 0.44 um Metal1 | 2.58 um Metal1 strap along the bar |
| tail ground line (2.58 mA) | 0.8 um Metal3, 4 cuts | 1.29 um Metal3, 15 cuts |
| ground spine (5.16 mA) | 1 um Metal4 | 2.58 um Metal4 |
| bottom ground rail (5.87 mA) | 1 um Metal3 | 2.94 um Metal3 |

The layout script now draws every DC wire and via array through a helper that takes the current it carries, sizes it from the kit's densities (layout/density.py), and records what was drawn against what is needed. It prints one row a path and stops without writing the GDS when any row falls short. The rest of the fix:

- The emitter lines narrow to 1.29 um between the tails, and keep 1 um below the lower tail, where they carry no DC.
- The vcc rail moved to TopMetal1 and the vcc pin with it. On Metal5 it had to be 2.94 um wide, and it added 0.02 fF at x and about 0.6 fF at each output.
- A Metal4 strap over the CTLE emitter bar added 0.26 fF from the emitter to x, through the base under the bar, so the CTLE bar is widened on its own Metal2 instead. The dummy's bar keeps such a strap, since its base is on cm.
- The spines no longer reach the ground rail under row 1, so the tail current has one path to the vss pin. The CMOS channels along the bottom edge moved up by 1.94 um to make room for the wider rail.
- The join between the two dummy emitter lines carries only what the two dummy devices do not share evenly. It is drawn for a whole tail.

Nets that carry no DC keep their widths: the centre taps, the outputs to the slicers, the CTLE code lines, the switch nodes, the degeneration and the shelf. The block stays 190 x 166 um (31,540 um²), DRC clean and LVS matched.

Extracted wiring capacitance, the sum of the extracted capacitors on each net (`signoff extract signoff/frontend.toml frontend`):

| Net | 06f3ca5 | 937238c |
|---|---|---|
| xp, xn | 50.58, 50.58 fF | 50.58, 50.58 fF |
| emitter_p, emitter_n | 40.37, 40.24 fF | 47.62, 47.57 fF |
| outp, outn | 24.24, 25.11 fF | 30.15, 31.01 fF |

C_L at x measured 254.96 fF on 06f3ca5 and 254.97 fF on 937238c (`python3 -m model.tcoil --centre-tap build/extracted/frontend.spice`, typical), so the T-coil stays sized for 255 fF. The frontend bench at typical on the extracted layout (`signoff sim signoff/pam4rx.toml frontend --corner typical`) gave 8.03 dB of peaking before and 7.98 dB after, a return loss of -25.84 and -25.80 dB, and the same DC gain of -2.29 dB.
