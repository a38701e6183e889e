Operating point recovered after a failed stepping
=================================================

A bench that runs ngspice through wigeon/simulate.py on the two-segment
cell logged "gmin stepping failed" for its operating point at time zero,
found it by source stepping and ran to the end (scratch run through
``signoff sim``, extracted, before commit 2390650). wigeon/simulate.py read
every line that ends in "failed" as a failure of the run, so the bench
stopped although ngspice had not.

Cause: ngspice tries gmin stepping, then source stepping, and reports each
method that fails. An operating point that no method finds ends in
"simulation(s) aborted", which is read as a failure on its own.

Fix: a line that ends in "stepping failed" is no longer a failure. Every
other line that ends in "failed", "Timestep too small", a lost measure and
an aborted simulation still are, and the decks still check their own
measures.
