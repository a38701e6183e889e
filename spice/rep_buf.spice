* ------------------------------------------------------------------------------
* rep_buf.spice    replica follower and rail-sequence clamp
* ------------------------------------------------------------------------------

.subckt rep_buf X VB VPA VDD VSS

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* X sits one gate-source voltage of the follower above VB, which puts it
* above the floor set by the replica's common-gate device.
xmf    VPA  X    VB   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                  $ 120 uA, narrow for the level shift of X above its floor
xrs    VB   VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=5.1         $ 5.5 kOhm sink, 130 uA at 0.7 V, pulls VB down fast at power-up
xcvb   VB   VSS  sky130_fd_pr__cap_mim_m3_1 w=64 l=64              $ 8 pF, so that RG damps the inputs' common mode down to 0.1 GHz; 4 pF let K fall to 0.93 in high-power mode

* ------------------------------------------------------------------------------
* Loop compensation
* ------------------------------------------------------------------------------
* A series resistor here gave the loop a flat gain above 1 past the VB pole,
* so the capacitor goes straight to VSS. When VPA comes up last, X falls
* while VCAS catches up, and the replica carries the capacitor's discharge on
* top of the DAC current, which the cell copies a hundred times over. 12 pF
* rang and gave more.
xcx    X    VSS  sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6          $ 15 pF, unity gain 5 to 8 MHz; 22 pF exceeded the surge margin at the trimmed code

* ------------------------------------------------------------------------------
* Clamp while VDD is absent
* ------------------------------------------------------------------------------
* X is clamped with VB, because X would otherwise charge towards VPA while
* the replica is held off, and VB would follow it up on release. Released
* together, X ramps up from zero with the loop closed.
xmpu   hold VSS  VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ weak, a few uA from VPA
xmpg   hold VDD  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                  $ releases near VDD = 1 V
xmcb   VB   hold VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                  $ VB below the cell's threshold
xmcx   X    hold VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ sinks the DAC output at code 31

.ends rep_buf
