# div2_cml: word-map form decided by a race of two pull-ups

The three CML dividers of the lane took the same rst. While reset was held, the first divider kept c4i and c4q static low. The Q set's 2 GHz divider, whose clock inputs are crossed, saw a high clock and took its first state as soon as its force let go. The I set's divider took its first state on the first c4i rise after its force let go. Each force lets go through the weak rstb pull-up of its own cell (0.5/0.5 um), and the first divider's let go at about the same moment, so the I divider stayed in step only because the first divider needs some tens of ps from its release to its first c4i edge. Had the I divider lost that race, it would have toggled one 4 GHz period late and the word map would have taken form 1, which left the Q set's deser8 2 ps at cold in the lane runs of acf2372 (README).

The cause is that the order of the releases rested on matched weak devices and the first divider's delay to c4i, not on the circuit. The fix makes the order structural. A cell of its own, reset_delay, gives the first divider a reset that falls some hundreds of ps after the 2 GHz dividers' (doc/clock.md). While the first divider is held, c4q stays static low, so the Q divider is set as soon as it is free, and the I divider is free long before the first c4i rise. benches/release.sp releases at eight phases over one 8 GHz period and finds form 0 at each, at every corner.

In a copy of benches/release.sp with all three dividers on rst, as in the first cut, the form was 0 at all eight phases at typical, but the first divider's force let go only 18 to 30 ps after the 2 GHz dividers', and the I divider was free only 38 ps before the first c4i rise at the worst phase (61 ps for the Q divider before the first c4q rise). With reset_delay these margins are some hundreds of ps at every corner (doc/clock.md).
