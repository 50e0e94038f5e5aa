# Front end: trim measured the dummy pair's own offset

With trim high the front end moved its tail current to a dummy pair whose bases sat on cm, and the logic trimmed every slicer to the code at which it read half ones. That code was meant to stand for 0 V at the CTLE input. The dummy pair had one shared tail and no degeneration, so its own mismatch reached the loads at the full gain of an undegenerated pair into 87.5 ohm. The kit draws the area of each HBT instance with 10% spread, about 3.6 mV of Vbe between two instances, and the main pair, with 192 ohm across its emitters, passes its own share at a gain of 0.82.

No bench showed it. The latch bench trims one slicer alone behind 200 ohm, the lane's front end carries no mismatch, and the transient deck takes its trim residual without mismatch.

## What the benches showed

The trim bench (benches/trim.sp) reads the slicer input difference of the extracted front end at its operating point in operation and in trim, with the kit's mismatch. On commit 28b26b9:

| Corner, samples | in operation, 1 sigma | in trim, 1 sigma | trim less operation, 1 sigma | trim less operation, range |
|---|---|---|---|---|
| typical, 200 | 9.6 mV | 45.2 mV | 47.0 mV | -109 to +155 mV |
| slow, 16 | 11.1 mV | 31.9 mV | 34.8 mV | -48.5 to +71.6 mV |
| fast, 16 | 8.4 mV | 32.4 mV | 34.1 mV | -51.1 to +68.3 mV |
| cold, 16 | 9.1 mV | 32.1 mV | 34.3 mV | -50.7 to +68.9 mV |

At typical 23 of the 200 samples lay above +65 mV in trim. The logic bench cases trim_high, trim_low, slow_trim_high and slow_trim_low put a common offset of 190 mV, four sigma of the typical spread, at every slicer input in trim. All four failed on the same commit. The high cases stopped with the lock flag, and the low ones reached done with an outer threshold 0.10 to 0.15 of its eye from an edge.

## Fix

The trim pair is now a copy of the CTLE pair on the main pair's emitters, with both bases on one node. In trim a divider lifts that node to 0.9 of vcc, so the copy takes the current of the same tails and the main pair is cut off. In operation an sg13_hv NMOS holds the node near vss. Trim now sees the tails, the degeneration, the loads and the slicer as operation does, and only the two pairs' own mismatch differs.

On commit 16d4d92, with the layout redrawn, the trim bench gives 7.18 mV at 1 sigma at typical (-17.8 to +20.5 mV over 200 samples) and 4.59 to 6.78 mV at 1 sigma (at most 12.7 mV) at the other corners. The four cases, now at 35 mV, pass on the typical and slow pulses with every threshold within 5.0 mV of its eye centre.

## What it costs

- With the transmitter sending in trim, each input edge now reaches the loads through the main pair's base-emitter capacitance and the copy. The transient deck's trim residual rose from 1.5 mV to 17.6 to 22.6 mV on the extracted front end. It averages -0.3 mV over the pattern on the schematic at typical.
- The divider's top resistor draws about 0.6 mA from vcc in operation.
- The copy on the emitters raises the CTLE peaking at 8 GHz by about 0.2 dB. In the CI run of edc7d52 the lane's smallest eyes were 5.7 to 6.9 mV smaller than in the CI run of 7c3d4a8 (95.9 mV at cold, 110.7 mV at slow), model_agreement reached 14.2% at cold against 12.5%, and the least timing margin fell from 8.9 to 8.7 ps. Every row stays met.
