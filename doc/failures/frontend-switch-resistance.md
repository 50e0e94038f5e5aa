# Front end: switched peaking capacitors add too little at 8 GHz

The first CTLE put most of its peaking capacitance behind the code switches, with a fixed part of only 96 fF across the emitters. With the stand-in slicer load of the first runs, at the slow corner code 4 gave 5.0 dB of peaking at 8 GHz and code 7 gave 6.3 dB, so the default code missed the 6 dB that the specification asks for.

The sg13_hv switches have their gates at vdd, and we measured about 7.8 kohm um of on-resistance at the slow corner (430 ohm for 10 um at typical). With that in series, a switched branch can never lower the emitter impedance below the switch resistance, so the largest bit added little at 8 GHz however large its capacitor was.

We moved the base of the peaking into an unswitched capacitor and made the switches wide (60, 120 and 240 um). The bits now trim the peaking around a fixed value, from about 5 dB at code 0 to about 10.5 dB at code 7, and code 2 gives 7 to 8 dB at every corner.
