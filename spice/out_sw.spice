* ------------------------------------------------------------------------------
* out_sw.spice    load switch of the output balun
* ------------------------------------------------------------------------------
* The switch shorts the return of the balun's secondary in high-power mode,
* which halves the load across the drains. In standard mode its own
* capacitance stays in the loop (about 1.65 pF with the wiring of its drawn
* fingers) and the open switch sees most of the output swing, so RET is
* biased to VDD from the mode inverter and never swings far below VSS. The
* output pin is DC-blocked in balun_out.

.subckt out_sw HP_EN RET VPA VDD VSS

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

* RET's bias has an inverter of its own. Fed from hpb, a closed switch
* pulled hpb below the level shifter's trip through the 10 kOhm and held
* itself closed (ss, 1.62 V, -40 C).
xirp   hpr  HP_EN VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xirn   hpr  HP_EN VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Level shifter and switch driver, VPA
* ------------------------------------------------------------------------------
xlsnl  hphb hp   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsnr  hph  hpb  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlspl  hphb hph  VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xlspr  hph  hphb VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrp   gate hphb VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrn   gate hphb VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
xsw    RET  gate VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3000 l=0.5 nf=300
+ ad=435 as=452.4 pd=3087 ps=3210.48                                   $ 0.7 Ohm at tt, with VPA on its gate
xrbias RET  hpr  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.0      $ 10 kOhm, RET to VDD in standard mode
xcgate gate VSS  sky130_fd_pr__cap_mim_m3_1 w=45 l=45              $ 4 pF, holds the gate still against the drain overlap

.ends out_sw
