# Lane bench

One script, model/bench.py, serves two command benches. As bench model it measures the blocks at the corner and builds the link model. As bench lane it then runs the whole transistor lane and compares the bits.

## Block measurements

| Run | What it gives |
|---|---|
| step to the inner and outer level | transmitter, channel, both pads with their T-coils, the front end and six slicers as load; the pulse response at the slicer inputs (from the inner step, scaled by three), h0 and the CTLE compression |
| slicer (model/slicer_measure.py) | offset at code 0, DAC step and range, clock to output, worst collector-base forward bias |
| clock path | bench clock through the 8 GHz buffer into the six slicer clock pairs and the first divider; the delay to the slicer clock crossing |

From these the model takes the cursors at the best sampling instant, the worst-case eyes by peak distortion, the eye of the lane's own PRBS-7 sequence by superposition, and a BER estimate. The estimate assumes 1.5 mV rms input-referred noise, 0.5 ps rms random and 5 ps peak-to-peak deterministic jitter, and 6 mV of residual offset.

## Codes and clock phase

There is no training logic yet, so the lane takes its codes from the model. The thresholds sit midway between the levels of the measured pulse response (with the outer level compressed as measured), less the measured slicer offset, in steps of the measured DAC step. The CTLE code is 2. The bench clock's delay puts the slicer clock's rising crossing on the best sampling instant of the even symbols, from the pulse response's latency and the measured clock path delay, as a CDR would.

## Lane run

The lane powers up from zero (doc/failures/lane-operating-point.md) and the transmitter sends 320 Gray-coded PRBS-7 symbols from 1.5 ns. The first 32 symbols are a preamble. Every block is a transistor cell: tcoil and frontend, the 8 GHz buffer, six slicers, four XORs, the two CML dividers with their three buffers, four demultiplexers at 4 GHz and eight at 2 GHz, seventeen CML-to-CMOS converters, one deser8 on the branch and the CMOS word-clock divider. The fifteen 2 GHz outputs that are not carried to 250 MHz each drive their own converter, whose output carries a 5 fF estimate of a deser8 input. Each block group draws its supply through its own ammeter from the die rails, which come through the package network with the decap cell on die.

The compare reads the eight 4 GHz streams, the sixteen 2 GHz streams and the branch word through the word map in doc/word_map.md, with one latency for each table. It prints:

| Figure | Meaning |
|---|---|
| bit_errors | errors over all three compares |
| symbols_compared | symbols compared on the 4 GHz streams |
| branch_bits_compared | bits compared at 250 MHz |
| eye_min_mv | smallest of the three eye heights at the slicer inputs, at the slicer clock's crossings |
| eye_error_pct | the model's PRBS-7 eye against the lane's, on the smallest eye |
| bounce_mvpp | vcc less vss on the die side of the package, peak to peak, from the preamble's end |
| energy_pj_per_bit | sum over blocks of rail voltage times mean current, the deser8 counted sixteen times, over 32 Gb/s |
| demux_margin_ps, demux2_margin_ps | smallest time from a demultiplexer clock crossing to a transition of its data |
