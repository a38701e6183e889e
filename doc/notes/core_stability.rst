Core alone below a Rollett factor of one
========================================

The first sparam run at tt gave a least Rollett factor of 0.89 for the core's
differential mode (1.66 GHz) and 0.24 for its common mode (0.87 GHz), while
the amplifier through its baluns stayed above 5 (sparam bench, tt,
schematic, trim code 13).

Cause: the cascode drains are almost lossless (\|Sdd22\| near 0.99), so the
numerator of K nearly vanishes although the reverse gain is below -55 dB. In
the common mode, the gates of both halves share VB, which the follower holds
only through about 1.7 kOhm, and the reverse coupling is 10 dB higher.
A series resistor in the VCAS decoupling made the common mode worse (K below
zero), and a larger VCAS capacitor alone brought it only to 0.96.

Fix: a 1 kOhm res_high_po from each drain to VPA, which carries no DC and
costs about 0.4 dB of output power, and a 2 pF MIM capacitor on VB. The same
bench then gave 3.26 differential, 1.70 common mode and 8.5 through the
baluns, with 18.9 dB of gain. The loop bench gave 78 degrees of phase margin
with the added capacitor on VB.

The damping resistors were later raised to 2 kOhm for output power at ss_hot,
see the note on saturated power at ss_hot.
