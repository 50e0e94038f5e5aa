# div2_cml: latches drift to the balanced point on reset release

In the first reset scheme each latch tail had an sg13_lv_nmos switch in its emitter leg, gated by rstb, and a second npn pulled the same current from the p collector through a switch gated by rst. In the 8 GHz bench the release of rst left both paths off for about 250 ps. The inverter that made rstb was too weak for the four wide switch gates, while rst itself fell at once. All four latch collectors rose to the load head, the latches lost their state, and the first output edges came late and from near the balanced point. A second attempt with the tails switched at the base and a fast inverter had the same fault in a shorter form: the force base fell before the tail base had reached vbt.

The cause is a break-before-make hand-over between two separate current paths. The fix gives the tail and the force npn a common emitter foot and one emitter resistor, so they form a pair in which the higher base takes the current. The tail base is switched by rst directly, and the force base follows rstb, which rises slowly through a deliberately weak pull-up (0.5/0.5 um). The tail is therefore fully on before the force lets go, and the latch current is never interrupted. After the change the 8 GHz bench and the whole clock-path bench release into qi rising, then qq rising, with no intermediate level.
