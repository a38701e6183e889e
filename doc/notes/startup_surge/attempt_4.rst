Power-up surge, attempt 4: smaller capacitor on X
=================================================

Seen: 21.243 mA at ff_cold with VDD up first and the 3 um follower (startup
bench, code 14, extracted), 3 uA over the bound of 21.24 mA.

Tried: the compensation capacitor on X in rep_buf changed from 30 pF, in
scratch copies of the design, to 22 pF and to 40 pF. X is the loop's
dominant pole, so a smaller capacitor lets the loop pull X and VB back down
sooner once VCAS has risen behind the ramping VPA.

Result: the peak at ff_cold was 20.68 mA with 22 pF and 21.96 mA with 40 pF
(startup bench, ff_cold, extracted pa_core). With 22 pF the startup and loop
benches at the five corners gave a worst peak of 20.68 mA (ff_cold), a
least phase margin of 71.2 deg (ff_hot, unity gain at 5.3 MHz), settling
within 5.2 us (ss_hot), and unchanged X headroom (0.28 V at ff_hot, 0.40 V
below VPA less 0.5 V at ss_cold). The 22 pF capacitor is kept and the row is
met.
