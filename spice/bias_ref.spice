* ------------------------------------------------------------------------------
* bias_ref.spice    weak-inversion constant-gm reference with start-up
* ------------------------------------------------------------------------------

.subckt bias_ref VDD VSS IREF

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* xm1 and xm2 run in weak inversion, where the resistor voltage is set by
* kT/q and the 1:8 density ratio and not by mu Cox, so IREF goes as 1/R.
* The stacked cascodes hold the drain of xm2 at gn, because in weak
* inversion its drain-induced threshold shift adds straight to that voltage.
xm1   gn   gn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.4                               $ unit, 24 nA/um keeps it in weak inversion
xm2   d2   gn   rs   VSS  sky130_fd_pr__nfet_01v8 w=800 l=2 nf=160
+ ad=116 as=127.6 pd=846.4 ps=931                                  $ K = 8, about 67 mV across the resistor
xm1c  gc   gc   gn   VSS  sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9                                  $ cascode bias one Vgs above gn
xm2c  gp   gc   d2   VSS  sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9                                  $ same as xm1c, so d2 sits at gn

* The process corners move a 0.35 um wide res_high_po by 3 % and a 5.73 um
* wide one by 0.2 %, so the resistor is wide and folded into eight strips.
xr0   rs   r1   VSS  sky130_fd_pr__res_high_po w=5.73 l=61.45        $ 28 kOhm in all, 9.52 uA at tt
xr1   r1   r2   VSS  sky130_fd_pr__res_high_po w=5.73 l=61.45
xr2   r2   r3   VSS  sky130_fd_pr__res_high_po w=5.73 l=61.45
xr3   r3   r4   VSS  sky130_fd_pr__res_high_po w=5.73 l=61.45
xr4   r4   r5   VSS  sky130_fd_pr__res_high_po w=5.73 l=61.45
xr5   r5   r6   VSS  sky130_fd_pr__res_high_po w=5.73 l=61.45
xr6   r6   r7   VSS  sky130_fd_pr__res_high_po w=5.73 l=61.45
xr7   r7   VSS  VSS  sky130_fd_pr__res_high_po w=5.73 l=61.45

* The pfet_01v8 diode needs 1.2 V at ss, 1.62 V, -40 C, which leaves no
* room for the cascode below it, so the mirror uses the low-threshold pfet.
xm3   gc   gp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=55 l=8 nf=11
+ ad=8.7 as=8.7 pd=63.48 ps=63.48                                  $ 1:1, L = 8 for supply rejection
xm4   gp   gp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=55 l=8 nf=11
+ ad=8.7 as=8.7 pd=63.48 ps=63.48                                  $ 2.4 uA, moderate inversion

* ------------------------------------------------------------------------------
* Output to the DAC
* ------------------------------------------------------------------------------
xm5   ir5  gp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=220 l=8 nf=44
+ ad=34.8 as=37.7 pd=253.9 ps=275.1                                $ x4, 9.52 uA into the DAC's diode

* The output's cascode gate hangs below VDD, so xm5 keeps its source-drain
* voltage as VDD moves and IREF follows only the core.
xm5c  IREF vpc  ir5  VDD  sky130_fd_pr__pfet_01v8_lvt w=110 l=1 nf=22
+ ad=15.95 as=17.4 pd=116.4 ps=127                                 $ wide, little of xm5's headroom
xpc   vpc  vpc  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                              $ weak diode, 0.6 uA
xnc   vpc  gn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5
+ ad=4.35 as=4.35 pd=31.74 ps=31.74                                $ 1/4 of xm1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While gp sits at VDD, xms2 is off, the weak pull-down holds sb low and the
* kick feeds gc. The kick reaches the output only through the loop, so it
* cannot overshoot IREF. Once the pfet side conducts, xms2 lifts sb to VDD
* and the kick turns off. The pull-down is mirrored from a weak pfet and not
* built as a stack of long nfets, whose inner nodes have no path to a rail
* and reached 5 V in the trim search transient.
xms1  nb   VSS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                              $ 0.3 to 1 uA, independent of the core
xms4  nb   nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16                                  $ mirror diode, two fingers of xms5
xms5  sb   nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ half of xms1, the weak pull-down
xms2  sb   gp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=55 l=8 nf=11
+ ad=8.7 as=8.7 pd=63.48 ps=63.48                                  $ copy of xm4, 3.7 times the pull-down or more
xms3  gc   sb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                              $ kick into the cascode diode, 3 to 9 uA while on

.ends bias_ref
