* ------------------------------------------------------------------------------
* seg_sw.spice    mode switches of the second power-cell segment
* ------------------------------------------------------------------------------
* HP_EN high joins the second segment's gates to the RF inputs and its
* common-gate gates to VCAS. HP_EN low cuts the gates from the inputs and
* holds them at VSS, with the common-gate gates on VOFF, because behind an
* open switch alone the gates still pick up part of the input swing.
* Each switch turns on slowly and off fast, so the series and shunt
* switches never conduct together. The series switches' gate edge couples
* into the inputs and VB, so it is spread over about a microsecond, which
* the replica loop follows. HP, the buffered pin, selects cas_div's tap.

.subckt seg_sw HP_EN INP INN INP2 INN2 VCAS VOFF VCAS2 VPA VDD VSS HP

* ------------------------------------------------------------------------------
* Input buffer, VDD
* ------------------------------------------------------------------------------
xib1p  hpb  HP_EN VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1n  hpb  HP_EN VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xib2p  hp   hpb  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2n  hp   hpb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Level shifter to VPA
* ------------------------------------------------------------------------------
* hphb is VPA in standard mode and VSS in high-power mode. Its pull-downs
* take their gates from VDD, so they are wide against the long pull-ups.
xlsnl  hphb hp   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsnr  hph  hpb  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlspl  hphb hph  VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xlspr  hph  hphb VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Series switches, INP to INP2 and INN to INN2
* ------------------------------------------------------------------------------
* Thick oxide, because in high-power mode the gate sits at VPA while the
* inputs swing below VSS. 9 Ohm at tt keeps the second segment's drive in
* phase with the first within a few degrees.
xdsp   gser hphb VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=18
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                 $ weak, gser at 90 % of VPA after about 1.8 us at tt
xdsn   gser hphb VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ off within a few ns
xssp   INP  gser INP2 VSS  sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30
+ ad=43.5 as=46.4 pd=308.7 ps=329.28
xssn   INN  gser INN2 VSS  sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30
+ ad=43.5 as=46.4 pd=308.7 ps=329.28

* ------------------------------------------------------------------------------
* Shunt switches, INP2 and INN2 to VSS
* ------------------------------------------------------------------------------
xdhp   gshunt hp  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                 $ weak, gshunt rises in about 0.2 us
xdhn   gshunt hp  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Thick oxide, because the gate sits at VDD while the drain rides a little
* of the input swing below VSS.
xshp   INP2 gshunt VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38                                  $ 30 Ohm holds the gates near VSS
xshn   INN2 gshunt VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38

* ------------------------------------------------------------------------------
* Common-gate gates, VCAS or VOFF
* ------------------------------------------------------------------------------
xcgp   VCAS2 hphb VCAS VPA  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xcgn   VCAS2 hphb VOFF VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcd2   VCAS2 VSS  sky130_fd_pr__cap_mim_m3_1 w=86 l=86                $ 15 pF, the common-gate gates' RF ground in either mode, see xcd1 of cas_div

.ends seg_sw
