# Channel netlist that moved with the numerical libraries

With freshly installed numpy 2.4.6 and scipy 1.17.1 the generated channel netlist no longer matched the committed `benches/channel.sp`. The dielectric resistor at each end of the module trace came out as 278268.6 ohm against 278268.5, and seven dielectric capacitors of the package moved in their 7th digit. The committed-netlist test failed, and signoff's rebuilt check, which compares the text exactly, would have failed as well.

The writer ran the branch fits (least squares) and the root search for the common loss factor every time it wrote the netlist. Their last digits depend on the numpy and scipy builds, and the root search stopped at 1e-6 of the factor, so a value near a rounding boundary of its 7 printed digits could flip.

The fitted corners, weights and loss factor are now a literal table in `model/channel.py`, and the writer only does arithmetic on it and formats the result. Its sums use math.fsum, because Python 3.12 changed how sum() rounds floats, and 20/ln(10) is typed in to keep libm out. `python3 -m model.channel --fit` runs the fits and prints a new table, and a test holds the committed table against a fresh fit within 1e-5 of each entry. A fresh fit moves by about 1e-8 when its start or target is disturbed by 1e-13 to 1e-10, so the tolerance leaves a wide margin and still catches a table that a change to the parts has made stale. requirements.txt now pins exact versions, and CI installs them into a new virtual environment.
