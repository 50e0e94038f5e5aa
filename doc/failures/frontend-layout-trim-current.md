# Front end layout: trim current along the output lines

The first floorplan put the trim dummy pair at the bottom edge, next to the output labels where the slicer bank connects, while the loads sat beside the CTLE pair near the top. In trim the dummy pair carries the whole tail current. Its 4 mA a side then ran from the loads down about 80 um of 0.8 um Metal4 output line. At roughly 0.1 ohm a square that is about 10 ohm, or 40 mV of common mode that the slicers see in trim and not in operation, and a DC current that such a narrow line is not meant to carry. The capacitance-only extraction cannot show either.

The dummy devices now sit beside the loads, with their collectors on the short Metal3 run from each load to its output line. The output lines carry no DC in either mode. The trim current reaches the dummy tails on a 2 um Metal4 line of its own, where a small drop does no harm.
