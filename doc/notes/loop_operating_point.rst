Loop bench's operating point on another branch at ss_hot
========================================================

Seen: in the clean-clone sign-off run of commit 44d7f15 the loop bench
stopped at ss_hot with its own message that the operating point was off the
power-up's cell current. The power-up had settled at 21.2 mA, while the
operating point that the ac runs start from gave -310 mA, with both drains
near -1.0 V, the common-source bodies at -0.53 V and VPA pulled up to
3.06 V through its source resistance (the run's deck again with signoff's
start-up file beside it). The same bench had passed at ss_hot one commit of
the design before, which differed only in in_damp's two capacitors, which
carry no DC.

Cause: the operating point is solved afresh after the power-up, and gmin
stepping at ss_hot found a second solution of the DC equations in which
the drains sit below VSS. Which solution the solver reaches depends on its
path, so a change that moves no bias can move it.

Fix: the deck gives the solver the drains' own level as a first guess
(.nodeset of OUTP and OUTN at VPA, which the output balun's DC path sets).
The bench keeps its check against the power-up's current. The loop bench
then runs at five corners, with a least phase margin of 49.3 deg and
47.6 deg in high-power mode at ff_hot. The same guess in the sparam bench
moved its ss_hot operating point off the power-up state instead, so that
bench, which passed, was left as it was.
