# Sign bit of the slicer code ports

The first interface of the logic drove bit 6 of each slicer code high for a negative code. The slicer cell takes code6 high for a positive threshold (cells/slicer.sp, THRESHOLD DAC), as the lane's settings and model/slicer_measure.py do, so every threshold of the lane would have changed sign. The logic bench decodes the ports by the same rule as the logic, so it could not see the slip.

The top now drives bit 6 high for a positive code and low for zero or a negative code, with the magnitude in bits 5:0, and doc/logic.md gives the rule beside the ports. The lane takes the codes from the registers as signed integers and writes the bits through the same rule as the slicer bench.
