Load switch held closed in standard mode at ss_cold
===================================================

Seen: at ss_cold (ss, 1.62 V, 3.0 V, -40 C) in standard mode the load
switch of out_sw stayed closed after power-up. Its gate sat at 3.00 V and
RET at 0.05 mV instead of VDD, so the drains saw the high-power mode's
121 Ohm instead of about 244 Ohm. The small-signal gain was 14.60 dB there
against 16.51 dB with the switch open, and the sweep's Psat at ss_cold
(16.25 dBm) was that of the high-power load (sparam and sweep benches at
ss_cold, extracted pa_core, commit 806a8f5 against a study copy of out_sw;
figures in the note on the small-signal gain at ss_cold, section 3). RET
sat at VDD at the other four corners and at the four crossings.

Cause: RET was biased to VDD through its 10 kOhm resistor from hpb, the
output of the first inverter on HP_EN and the input of the level shifter.
While the switch is closed, RET is at VSS and the resistor loads hpb. At
ss_cold the inverter's 1 um pull-up then held hpb at 0.73 V, below the trip
of the level shifter's 5 V pull-down, so the switch kept its own gate high.
The benches' power-up, with both rails ramped together in 2 us, already ends
in that state.

Fix: the resistor is fed from an inverter of its own on HP_EN (pfet_01v8 of
1 by 0.15 um, nfet_01v8 of 0.5 by 0.15 um), so a closed switch no longer
loads the level shifter's input. The sparam bench prints RET's level as
ret_v, which is VDD in standard mode with the switch open.
