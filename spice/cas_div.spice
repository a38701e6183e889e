* ------------------------------------------------------------------------------
* cas_div.spice    cascode gate divider from VPA
* ------------------------------------------------------------------------------
* VCAS is 0.6 of VPA, so the common-source drains follow the rail and the
* common-gate devices share the swing with them. Five equal units keep the
* ratio over the resistor corners. VOFF, 0.4 of VPA, holds the common-gate
* gates of the segment that is off.

.subckt cas_div VPA VSS VCAS VOFF

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
xrt1   VPA   top1  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.8   $ 20 kOhm units, 33 uA at 3.3 V
xrt2   top1  VCAS  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.8
xrb1   VCAS  VOFF  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.8
xrb2   VOFF  bot2  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.8
xrb3   bot2  VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=20.8

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
xcd1   VCAS  VSS  sky130_fd_pr__cap_mim_m3_1 w=70 l=70              $ 10 pF, common-mode return of the CG gates
xcd2   VOFF  VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50              $ 5 pF, the off segment's CG gates

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwcas  VCAS VSS  30f                                           $ 200 um of 2 um route to the CG gates
cwoff  VOFF VSS  20f                                           $ 200 um to the mode switches
.ends cas_div
