# Outer eye edges beyond the DAC

The first sequencer raised the coarse flag at typical and stopped after 3,087 word clocks. The upper slicer's second coarse bisection looks for the lowest code at which fewer than 23% of symbols lie above it, and it ran to +63 without finding one. The +3 level sits at about 300 mV at the slicer inputs (smallest noise-free sample 299.8 mV at typical and 307.8 mV at slow, from the model benches' pulse responses), while the DAC reaches offset + 63 x 4.25 mV, about 268 mV. The plan held h0 to 200 to 250 mV, but the CTLE's DC gain row (at least -3 dB) sets h0 near 300 mV with an 800 mVppd transmitter, so the far edge of every outer eye lies beyond the DAC at every corner.

Coarse search and centring now take the DAC end code as the edge that lies beyond it, and set the threshold midway as usual. Centring raises its flag as a warning in that case, and training goes on to done. Only the coarse flag for an empty band and the time-outs stop training. An outer threshold then sits midway between its inner error edge and the DAC end, about 18 mV below the eye's centre at typical in the model (200 against 218 mV), which leaves 65 mV to the inner edge.

The logic bench's training cases expect the centring flag wherever the model puts an eye edge beyond the DAC, and its dac_range case scales the pulse by 1.3.

The midpoint towards the DAC end did not hold once slicers differ. A high slicer with 30 mV of offset sat 21 mV below its eye centre at slow (logic bench case slow_offset with the old rule, run as a planted slip). Centring now places such an outer threshold from its inner edge and half the middle eye's height, which the same slicer measures in its own codes (doc/logic.md, Centring). In the slow_offset and slow_steps cases every outer threshold lies within 5 mV of its whole eye's centre.
