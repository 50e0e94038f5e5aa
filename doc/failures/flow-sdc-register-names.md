# Synchroniser exception that named nothing

The first constraints named the gearbox's first reset stage as `gearbox.reset_stages\[0\]*`, with the brackets escaped as a Tcl glob would need. OpenROAD 26Q2 read the flat name with its brackets as plain characters, found no instance, printed warning STA-0349 and went on. The false path from reset to that stage then covered nothing, and its release would have been timed as an ordinary recovery path.

The pattern is now `gearbox.reset_stages[0]*` in braces, which matches the one register `gearbox.reset_stages[0]$_DFF_NP1_`. flow/run now fails when its timing sessions print STA-0349, STA-0472 or STA-0473, since the timer only warns.
