Power-up surge, attempt 2: follower narrowed to 4 um
====================================================

Seen: peak cell current of 22.4 mA at ff_hot with VDD up first (startup
bench, code 14, schematic), against 21.24 mA.

Tried: the rep_buf follower narrowed from w = 10 um, l = 0.5 um (two
fingers) to w = 4 um, l = 0.5 um. Its larger gate-source voltage raises X
above its floor and holds VB lower while X runs up during the VPA ramp.

Result: on the schematic the peaks fell to 20.9 mA at ff_hot and 21.1 mA at
ff_cold, with a least X headroom of 0.24 V (ff_hot), 0.46 V below VPA less
0.5 V (ss_cold) and a phase margin of 78 deg or more (loop bench). On the
extracted cell, with out_damp and the retuned output balun, the same
follower gave 21.33 mA at ff_hot (signoff run, extracted), over the bound.
