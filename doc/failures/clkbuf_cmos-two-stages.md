# clkbuf_cmos: two stages did not reach the rails at the slow corner

The first cut of the CMOS clock tree was two inverters, 1u/2u driving 6u/12u. In the CMOS end bench (benches/cmos_end.sp) at the slow corner, clk2g at the farthest deser8 swung only from 0.10 to 0.91 V, its duty cycle was 44.2% with 49.5% at the tree input, and the tree took 200 to 227 ps. The small input stage drove the output stage's gates at a fanout near 6 and was far too slow at ss, 1.14 V and 110 C. In a scratch sizing deck, a larger input stage (2u/4u driving 12u/24u) still left the low level at 0.09 V and turned a 54% duty cycle into 61%.

We went to four stages with a taper of about 2 (1u/2u, 2u/4u, 4.5u/9u, 10u/20u), each with PMOS twice the NMOS. The tree now swings rail to rail at every corner and moves the duty cycle by at most 1.1%.
