# Rail bounce read during the power-up

The lane first ramped its rails in 0.5 ns and sent data from 3.0 ns. In the development runs of the lane bench on commit 4114bc4 (`python3 -m model.bench lane`, one a corner) the rail bounce came out at 32 mVpp at the fast corner, against 8 mVpp at typical, although the rail moved by only 6 mVpp once the data ran.

The bounce was the tail of the power-up. The 0.5 ns ramp rang the package inductance against the decoupling bank up to 3.2 V, and the bias cell brought the tails up between 1.5 and 2.5 ns, overshooting to 91 mA before it settled at 75 mA (fast corner). The rail followed for about 3 ns, so the compared window, which started at 4.0 ns, began on a slope of 30 mV.

The rails now ramp in 1.5 ns, and the data starts at 5.0 ns, with the dividers released at 4.5 and 5.0 ns. An 8 ns run of the same deck with the slower ramp kept the first peak to 2.7 V (typical) and 2.8 V (fast), and at the fast corner the rail stayed within 6 mVpp from 5.5 ns on. The CI run of commit dd4dc6e read 6.9 mVpp at fast. The deck grew from 22 to 24 ns.
