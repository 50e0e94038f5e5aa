# Model fit: zero after the pattern

Up to commit d97611b the model stage fitted the pulse response by least squares to the step deck's response to 160 symbols of Gray PRBS-7, run 4 unit intervals past the last symbol. The fit weighed every symbol after the last one as zero. The transmitter holds its last level instead, because its PWL ends on that level and ngspice keeps a PWL source at its last value. In the last rows of the run the fit was asked to explain a held level with a pulse that falls away, and the pulse took up the residual as ISI.

A refit of that run at typical (the model stage of the lane bench on d97611b) shows the size of it. With the held level the ISI sum falls from 41.7 to 26.3 mV, the worst-case eye rises from 131.5 to 161.9 mV and the model's eye of the lane's PRBS-7 from 160.5 to 172.1 mV (both fits with today's instant search on the pulse's 0.25 ps grid, where the run itself printed 38.9 and 160.8 mV). The lane's figure of the model's agreement at typical was met only through the artefact. The fit was also made on the sequence that the lane compares, so that agreement was in sample.

The fit now takes the transmitter as it is: zero before the first symbol and the last level held after the end of each run. The pulse is fitted in one least-squares solve to three runs of 56 symbols of Gray PRBS-9, each followed by 8 unit intervals of its held level, and no stretch of 8 symbols of those runs occurs in the lane's sequence. A test builds the response of a known impulse through the transmitter's own PWL to those runs and recovers the pulse within 2 uV. The fit that took zero after the pattern misses it by 17.7 mV, and the test fails on it.
