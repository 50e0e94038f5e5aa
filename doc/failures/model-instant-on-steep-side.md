# Model's sampling instant on the steep side of the opening

The model placed its sampling instant where the smallest peak-distortion eye over the jitter window was largest. That instant sits on the steep side of the timing opening, because the eye falls fast towards earlier instants, where the first post-cursor still falls. In the model stage of commit de7c6bb at slow the bathtub stayed below 1e-12 from 3.5 ps early to 20.0 ps late of it, so a clock 4 ps early would have failed where one 20 ps late would not.

The estimate that drew that bathtub hid how steep the side was. It paired the worst-pattern eye with the rms slope of random data (5.1 mV/ps at slow), where the worst eye's own edges move 7.5 to 10 mV/ps, and it read the slow corner at 1e-89. A lossier pulse with a flatter eye could read better by the same rule.

The estimate is now made in the time domain. At each instant of the window the rate is the mean over the random jitter of Q(margin / noise) at the jittered instant, with no slope, so a pulse whose eye is nowhere larger never reads better. The instant is the centre of the opening at 1e-12 of that estimate, searched a unit interval either side, which is where a bang-bang detector on the data edges would settle. It lies 8.4 ps (slow) to 15.75 ps (fast) after the old instant in the model stage of commit 5086da2 (doc/model.md). The cursors, the training codes, the logic bench's cases and the lane's clock phase moved with it, and the lane prints the timing margin of its own instant against the model's opening on each side.
