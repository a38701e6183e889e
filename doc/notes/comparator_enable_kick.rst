Comparator output overshoots VDD at the start of trim
=====================================================

The trim search with ITRIM open at tt raised SAT, but the first inverter of
trim_cmp reached 2.0 V, above the 1.98 V that a 1.8 V device may see, for a
moment after TRIM_EN rose (trim_open bench, tt, schematic).

Cause: while EN is low, ICOPY rests at VPA. When EN rises, the charge on
ICOPY and on the cascode's source reaches the small sense node at once, and
the gate-drain capacitance of the first inverter carries the step onto its
output above VDD.

Fix: a 0.45 pF MIM capacitor on the sense node. The same bench then gave
1.87 V at tt, 1.86 V at ff_hot and 1.87 V at ss_cold.

Later changes to the blocks around the comparator raised the figure, to
1.957 V at ss_cold in the sign-off run of commit c48cf7d and 1.963 V at
ss_cold in the clean-clone sign-off run of commit dee6149 (row
trim_open_stress, at most 1.98 V).
