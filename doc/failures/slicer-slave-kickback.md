# Slicer: 11 mV of hysteresis from the slave pair

In the first transistor slicer the code 0 threshold found after a high decision and the one found after a low decision were 11.5 mV apart at typical, with an ideal data source as well as with 200 ohm. The master output at the end of track was correct, but during the first picoseconds of regeneration it was pushed towards the previous decision.

The slave track pair has its bases on the master nodes and its collectors on the slave outputs. When the slave opens at the rising edge, its outputs swing away from the previous decision by 0.15 V or more, and the collector-base capacitance of each slave device couples that swing into the master node it sits on, with the sign of the previous decision, while the master signal is still only a few mV.

We added a dummy npn of the same size on each master node, with base and emitter tied to that node and the collector on the opposite slave output. Its collector-base capacitance cancels the coupling. The difference fell to 0.3 mV. The same dummies were later placed on the master track pair, whose collectors kick the input stage in the same way.
