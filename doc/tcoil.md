# T-coil

Each pad drives a bridged T-coil. The pad sits at end A, the clamps and the CTLE input (C_L) hang on the centre tap X, and the rppd termination sits at end B. With the sizing below the input stays at R_T whatever the frequency, so the capacitance at X is hidden from the line. The design follows "Broadband ESD Protection Circuits in CMOS Technology" (Galal and Razavi, ISSCC 2003), in its section on the T-coil network.

| Port | Connects to |
|---|---|
| a | pad, after the pad capacitance |
| x | centre tap, carrying C_L (clamps and CTLE input) |
| b | termination to the common-mode node |
| vss | substrate |

## Sizing

For maximally flat delay the paper gives

- L1 = L2 = C_L R_T^2 / 3,
- k = 1/2 between the two halves,
- C_B = C_L / 12, less the interwinding capacitance of the spiral, which already sits between A and B.

The whole spiral then has L_AB = 2 L1 (1 + k) = C_L R_T^2. Equal series resistance r in each half leaves the voltage at X unchanged when the termination is lowered to R_T - 2r, so the input is still R_T at DC.

model/tcoil.py refuses an interwinding capacitance of C_L/12 or more (no bridge left), an r of R_T/2 or more (no termination left), and any input that is missing, not a number, not finite or not positive. r and the interwinding capacitance may be zero.

## Spiral

The spiral is a symmetric square spiral on TopMetal2 (3 um thick, 11 mohm/sq). Its outer diameter is solved from L_AB with the modified Wheeler formula of "Simple Accurate Expressions for Planar Spiral Inductances" (Mohan et al.), L = 2.34 mu0 n^2 d_avg / (1 + 2.75 rho). The kit has no inductor model, so r, the interwinding capacitance and the substrate capacitance are hand estimates.

- r is the sheet resistance over the winding's squares, plus 0.3 ohm for each of the two crossings (a TopMetal1 underpass with a 3 x 3 TopVia2 array at each end), split between the halves.
- The interwinding capacitance is the sidewall capacitance of facing turns plus a fringe term of one permittivity per unit length, weighted by (1/n)^2 because adjacent turns differ by V_AB/n.
- The substrate capacitance is the plate capacitance of the winding ring to the substrate, 11.2 um below, plus a fringe term on the outer edge.

The spacing that actually gives k = 1/2 has to come from a field solver, which has not been run. The section model takes k = 1/2 as given.

## Values

The committed cells/tcoil.sp is sized on the C_L that the extracted front end shows at typical, 255 fF (254.96 fF measured by `make all` on commit 24eb9ae, rounded). The cell before the layout was sized on the 250 fF budget. Both columns come from the sizing code.

| Quantity | Before the layout | Extracted front end |
|---|---|---|
| C_L | 250 fF (budget) | 255 fF |
| R_T | 50 ohm | 50 ohm |
| L1 = L2 | 208.3 pH | 212.5 pH |
| k | 0.5 | 0.5 |
| L_AB | 625 pH | 637.5 pH |
| Interwinding capacitance | 3.94 fF | 3.99 fF |
| C_B | 16.89 fF, cap_cmim 3.30 um x 3.30 um | 17.26 fF, cap_cmim 3.34 um x 3.34 um |
| r, each half | 0.945 ohm | 0.954 ohm |
| Termination, R_T - 2r | 48.11 ohm | 48.09 ohm |
| Substrate capacitance | 21.9 fF | 22.1 fF |
| Turns, width, spacing | 3, 5 um, 2 um | 3, 5 um, 2 um |
| Outer and inner diameter | 67.9 um and 29.9 um | 68.5 um and 30.5 um |
| Footprint | 67.9 um x 67.9 um | 68.5 um x 68.5 um |

The drawn termination stays at 48.1 ohm (rppd 20 um x 3.43 um), within 0.05% of the new R_T - 2r. The layout reserves the new footprint for each spiral along its top edge (doc/frontend.md).

## Section model

The cell is `.subckt tcoil a x b vss`. It splits the spiral into eight sections, four from A to X and four from X to B.

- Each section is an inductance of 20.83 pH in series with r/4. All sections of one half are coupled at 0.5 and the sixteen pairs across the halves at 0.3125, so the halves sum to L1 and L2 with k = 1/2.
- A resistance across each inductance stands in for skin effect. It is set from the section's share of L_AB (78 pH), so that the spiral's resistance rises by half at 10 GHz (1.90 ohm at 1 GHz, 2.83 ohm at 10 GHz, own solve).
- The substrate capacitance is spread evenly over the nine nodes, with half shares at A and B.
- Seven capacitors, each across two sections, carry the interwinding capacitance. With an even voltage along the spiral they store the energy of 3.94 fF between A and B.
- C_B is a kit cap_cmim from A to B. Its size includes the edge term of the kit model. The rest of the model uses ideal L, K, R and C.

## Results

The tests (`python3 -m pytest -q tests/test_tcoil.py`) run the code's own modified nodal analysis and ngspice .ac on a kit-free variant of the netlist, with an ideal C_L at X and the termination at B. The lossless variant has no resistance and no substrate capacitance, since the sizing equations know nothing of the substrate. The coil-alone rows come from a working deck with the kit's cap_cmim, an ideal 250 fF at X and 48.11 ohm at B. That deck is not a committed bench, and the specification's return loss row is measured on the front end. Every row of the table below was run on the 250 fF cell before the layout and has not been run again on the 255 fF cell, apart from the tests, which run on every commit.

| Check | Run | Result |
|---|---|---|
| Lossless, Zin against R_T, 0.1 to 20 GHz | own solve and ngspice .ac | 0.22% worst |
| Lossless with the bridge doubled | own solve | 28% worst, so the check can fail |
| r = 1.5 ohm each half, termination 47 ohm, Zin at DC | own solve and ngspice .op | 50.0 ohm |
| Own solve against ngspice, lossy variant | .ac, 0.1 to 20 GHz | within 2e-6 |
| Coil alone, worst return loss 0.1 to 8 GHz | ngspice, typical, slow, fast | -36.6, -37.0, -36.3 dB |
| Coil alone with the dot patch | ngspice, typical | -12.4 dB |
| Lossless with the substrate capacitance, Zin against R_T | own solve, 0.1 to 20 GHz | 6.7% worst, near 16 GHz |
| Nominal cell, Zin against R_T | ngspice, typical, 0.2 to 20 GHz | 7.1% worst, at 20 GHz |

The distributed substrate capacitance is the main departure from the ideal coil. It costs little below 8 GHz, but it is an estimate and it will move the return loss once the spiral is drawn.

## Planted fault

tests/faults/tcoil_dot.patch gives the sixteen couplings between the halves the wrong sign, which is the wrong dot on L2 (k = -1/2). L_AB falls to L1, the coil no longer cancels C_L, and the return loss of the coil alone degrades from -36.6 dB to -12.4 dB. The frontend bench (benches/frontend.sp, which holds the AC analyses alone) is expected to catch it on the return loss row. The patch is a diff against the committed cell, so it must be made again whenever the cell is regenerated with other values, and a test checks that it still applies.

## Regenerating

The cell is sized for the C_L that the extracted front end shows at its centre taps.

```
signoff extract signoff/frontend.toml frontend
python3 -m model.tcoil --centre-tap build/extracted/frontend.spice
```

`make generate` runs both from build/layout/frontend.gds into build/generated/tcoil.sp and copies the cell to cells/tcoil.sp. With `--centre-tap` the generator runs a small ngspice AC deck at the typical corner in build/work/tcoil/centre_tap (`--dir` moves it). The deck holds the netlist's `frontend` with the bias cell, CTLE code 2 (ctle1 high, ctle2 and ctle0 low) and trim low. Each x is driven differentially through 10 nF and takes its DC level from b through 1 H, as it would through the coil. C_L is the differential current into x over the differential voltage at x, imaginary part over omega at 1 GHz, which is how benches/frontend.sp prints cl_ff. It is rounded to whole femtofarads before sizing, so that the last digits of ngspice cannot move the cell, and the rounded value is recorded in the cell's first line.

A missing or unreadable netlist, one without `.subckt frontend` or with other ports, an ngspice failure and a C_L that is not finite and positive all stop the generator with a message, and no cell is written.

On the extracted front end of commit 24eb9ae the deck measures 254.96 fF, and the frontend bench on the same netlist (`signoff sim signoff/pam4rx.toml frontend --corner typical`) prints cl_ff = 254.73 fF. On the schematic cells/frontend.sp without its estimated wire loads (commit e199bfb) the deck measures 233.97 fF and the bench 233.93 fF.

`--c-load` gives C_L as a number instead (250 fF if neither is given). The other options are `--r-term`, `--r-series`, `--c-interwinding`, `--turns`, `--width`, `--spacing` and `--output`, in SI units. Left out, r and the interwinding capacitance are estimated from the spiral. The command prints the design and records its options in the first line of the cell. Once the cell is regenerated, the dot patch must be made again.
