# npn13G2: thermal capacitance floor in ngspice

The lane's start run takes each device's mean power from its thermal node alone, P Rth = T + tau dT/dt, which holds only if the node is one pole with the time constant that the start run assumes. The kit's model card gives rth = 3260 (4/Nx)^0.9 K/W and cth = 1.6 pJ/K (Nx/4)^0.95, so tau = rth cth would be 4.9 ns at Nx=1 and 5.5 ns at Nx=10.

We checked it on a deck of one npn13G2 at typical (27 C) and at cold (-40 C): collector at 2.5 V, base at 1.5 V, emitter current stepped from 0.1 mA to 1.7 mA times Nx at 1 ns, 60 ns at a 5 ps step cap. The device's power was taken from its terminal voltages and currents.

| Nx | rth (K/W) | card tau (ns) | fitted tau (ns) | steady rise against P rth |
|---|---|---|---|---|
| 1 | 11352 | 4.87 | 11.35 | within 0.5% (still settling at 60 ns) |
| 2 | 6083 | 5.04 | 6.08 | within 0.01% |
| 3 | 4223 | 5.14 | 5.14 | within 0.01% |
| 4 | 3260 | 5.22 | 5.22 | within 0.01% |
| 10 | 1429 | 5.46 | 5.46 | within 0.01% |

The node is one pole with the card's rth at every size, but below Nx=3 ngspice's VBIC uses a thermal capacitance of 1 pF instead of the card's 0.43 pJ/K (Nx=1) and 0.83 pJ/K (Nx=2). The fitted tau is rth times 1 pF there, at both temperatures. This is most of why a lone Nx=1 device was seen to heat with a time constant of about 14 ns (doc/failures/lane-thermal-transient.md).

model/lane.py therefore takes tau = rth max(cth, 1 pF), with a test at Nx=1, 2, 3 and 10. With the card's cth at Nx=1 the start run's targets of the smallest devices would be off by up to tau dT/dt over the window, about 1 K for a device that heats by 10 K.
