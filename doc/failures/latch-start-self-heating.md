# Latch: threshold set by the operating point's decision

At the crossing slow_transistors_fast_passives (commit 358ee61, 16 mismatch samples) sample 2 read -8.8 and +8.3 mV at the two codes around its trim point, 3.9 steps apart where one step was expected, and kept 8.3 mV against the 6 mV of latch_offset. Other starts of the same sample gave 2.1 and 4.4 mV.

Every run of the latch bench starts from the operating point at its code with the clock high, so the master latch holds. The side that holds is the solver's choice, not the input's, and at the operating point that side's two latch devices carry the whole 0.8 mA tail at about 1.5 V while the other side carries none. With self-heating at the operating point the held side starts about 3 K warmer (typical, sample 1, code 0, from the mean rise of 1.43 K that the four latch devices share under the new start). Its Vbe is then about 5 mV lower, which the latch carries into each decision of the run, and the thermal time constant of about 5 ns is longer than a run (1.6 to 3.1 ns). The slave's track pair, the slave latch and the output pair follow the master's state and start unequal too. In the lane the held side follows the decisions instead, since the slicer is clocked without pause. The middle slicers' sides each conduct about half the time, and the outer slicers' split by their decision duty of about 75 and 25% (up to about 1.8 K between the halves of a pair in the lane's start run at typical, doc/lane.md).

The bench now holds each device of those four groups at the mean rise of its group until the first clock edge (THERMAL START in benches/latch.sp). The behavioural sources move heat between the devices of a group and keep the group's total, so each pair starts at the temperature of a slicer in operation and then heats with its own decisions. tests/test_latch_deck.py checks that each group is a pair on one emitter in cells/slicer.sp, so the deck must follow the cell's device names.

With this start sample 2 at slow_transistors_fast_passives reads 1.75 mV after trim.
