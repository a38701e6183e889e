* ------------------------------------------------------------------------------
* cas_div.spice    cascode gate divider from VPA
* ------------------------------------------------------------------------------
* VCAS is 0.65 of VPA, so the common-source drains follow the rail and keep
* enough drain voltage at the slow corner for the swing that saturation
* asks of them. Twenty equal units keep the ratio over the resistor corners.
* VOFF, 0.45 of VPA, holds the common-gate gates of the segment that is off.

.subckt cas_div VPA VSS VCAS VOFF

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
xrt1   VPA   top1  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6    $ 2.7 kOhm units, 61 uA at 3.3 V, for a VCAS that follows VPA at power-up
xrt2   top1  top2  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrt3   top2  top3  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrt4   top3  top4  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrt5   top4  top5  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrt6   top5  top6  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrt7   top6  VCAS  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrm1   VCAS  mid1  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrm2   mid1  mid2  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrm3   mid2  mid3  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrm4   mid3  VOFF  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb0   VOFF  bot0  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb1   bot0  bot1  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb2   bot1  bot2  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb3   bot2  bot3  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb4   bot3  bot4  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb5   bot4  bot5  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb6   bot5  bot6  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb7   bot6  bot7  VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6
xrb8   bot7  VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=4.6

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
xcd1   VCAS  VSS  sky130_fd_pr__cap_mim_m3_1 w=122 l=122            $ 30 pF, common-mode return of the CG gates; 10 pF left K at 0.90 in high-power mode at ss, 3.6 V, -40 C
xcd2   VOFF  VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50              $ 5 pF, the off segment's CG gates

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwcas  VCAS VSS  30f                                           $ 200 um of 2 um route to the CG gates
cwoff  VOFF VSS  20f                                           $ 200 um to the mode switches
.ends cas_div
