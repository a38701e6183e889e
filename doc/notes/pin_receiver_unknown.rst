Search that kept its first bit at ss_cold
=========================================

Seen: with ICOPY's ratio moved from 1.978 to 1.975, the trim at ss_cold
ended at code 16 with 19.99 mA, against code 11 and 17.73 mA one run
before, and its rounding read 12.2 % against half a step of 1.25 % (trim
bench, ss_cold, nominal part). A copy of the run's search deck that saved
the comparator and the code pins showed CODE4 and CODE3 rising 0.4 ns apart
at the first clock edge, and one bit decided at every later edge with
CMP still showing the code set 0.4 ns before.

Cause: the macro's pin receivers were adc_bridge models with thresholds at
0.35 and 0.65 VDD, which give an unknown state between them. When the
solver placed a time point inside that band on a clock edge, Icarus saw
0 to X and then X to 1, and Verilog takes both as rising edges. The search
then ran twice on one edge, and the second step read CMP before the DAC
had moved. Whether a run met it depended on where the solver stepped, so a
small change anywhere in the deck could bring it or take it away. A real
CMOS receiver switches once, at about half its supply.

Fix: the receivers switch at VDD/2 with no band between the thresholds, so
every edge is one edge. The same run then ends at code 11 with 17.73 mA,
and the five corners give the chain's error before rounding within
-1.03 to +0.98 % (trim bench, nominal part, after the fix).
