# Lane clock phase early against the eye

In the lane run of commit 76f7148 at typical the eye at the slicer's sampling instant was 86 mV, while the same waveforms sampled 6 ps later gave 156 mV. The model had put 179 mV there. Every bit was still right.

The clock path was not the cause: the slicer clock crossed 17.1 ps after the bench clock in the lane and 17.25 ps in the clock deck. The slicer's own sampling instant is 2.6 ps before its clock crossing (doc/slicer.md), which moved the phase the right way but only a little. The cause was the pulse response. It came from a small step (the inner level), while the lane's large transitions come out of the CTLE more slowly. A fit of the lane's own waveform gave a first post-cursor about 20 mV higher at the model's instant. With the CTLE at code 2 the pulse falls steeply after its peak, so the model's best eye sat on a cusp, where the first post-cursor crosses zero and the eye closes within 4 ps on the early side.

Two changes now follow the lane better. The pulse is fitted by least squares to the front end's response to 160 symbols of the lane's Gray PRBS-7 (benches/step.sp with that stimulus), so the large transitions are in it. The sampling instant maximises the smallest eye over the model's 5 ps of deterministic jitter, which moves it off the cusp to the gentler side.

A fit of the step deck's PRBS run still gives a first post-cursor 10 mV below the lane's. Clocked slicers, the lane's codes and the slicer clock's phase each made no difference there. The cause is open and the model's agreement with the lane at every corner stands in signoff/pending.
