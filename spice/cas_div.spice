* ------------------------------------------------------------------------------
* cas_div.spice    cascode gate divider from VPA, one tap a mode
* ------------------------------------------------------------------------------
* VCAS is 0.7 of VPA in the standard mode, for the common-source drains'
* room at saturation at the slow corner. In the high-power mode HP shorts
* the lowest three units, which brings VCAS to 11/17 (0.647) of VPA, where
* the mode's common mode keeps its Rollett factor. Every tap stays on
* resistors, because a series switch would make VCAS lag VPA at power-up.
* VOFF, 0.45 of VPA in the standard mode, holds the common-gate gates of the
* segment that is off. It falls to 6/17 of VPA in the high-power mode, where
* no gate uses it.

.subckt cas_div VPA VSS VCAS VOFF HP

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
xrt1   VPA   top1  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6    $ 1.34 kOhm units, 123 uA at 3.3 V, so VCAS follows VPA at power-up and settles within 2 us of a mode change
xrt2   top1  top2  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrt3   top2  top3  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrt4   top3  top4  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrt5   top4  top5  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrt6   top5  VCAS  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrm1   VCAS  mid1  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrm2   mid1  mid2  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrm3   mid2  mid3  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrm4   mid3  mid4  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrm5   mid4  VOFF  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb0   VOFF  bot0  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb1   bot0  bot1  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb2   bot1  bot2  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb3   bot2  bot3  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb4   bot3  bot4  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb5   bot4  bot5  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb6   bot5  bot6  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb7   bot6  bot7  VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6
xrb8   bot7  VSS   VSS  sky130_fd_pr__res_high_po w=1.41 l=4.6

* ------------------------------------------------------------------------------
* High-power tap
* ------------------------------------------------------------------------------
* bot5 sits at 3/20 of VPA (0.54 V at 3.6 V) and the gate at VDD, so a thin
* oxide device sees no pair above 1.98 V with either rail absent.
xsh    bot5  HP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 as=10.15 pd=63.48 ps=74.06                             $ 18 Ohm at ss, 1.62 V, 105 C, 0.46 % of the 4 kOhm it shorts

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
xcd1   VCAS  VSS  sky130_fd_pr__cap_mim_m3_1 w=122 l=122            $ 30 pF, common-mode return of the CG gates; 10 pF left K at 0.90 in high-power mode at ss, 3.6 V, -40 C
xcd2   VOFF  VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50              $ 5 pF, the off segment's CG gates
.ends cas_div
