* ------------------------------------------------------------------------------
* trim_cmp.spice    current comparator for the bias trim
* ------------------------------------------------------------------------------
* CMP is high when the tester current on ITRIM exceeds ICOPY. With EN low the
* ICOPY path is open and the sense node is held low, so no current flows.

.subckt trim_cmp VDD VSS EN ICOPY ITRIM CMP

* ------------------------------------------------------------------------------
* ICOPY input
* ------------------------------------------------------------------------------
* The cascode holds the sense side below VDD - Vth when ITRIM is open and
* ICOPY pulls its drain towards VPA.
xmc    ICOPY VDD  a    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16                                 $ 90 uA at 9 uA/um
xmen   a     EN   sense VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ small drop at 90 uA

* ------------------------------------------------------------------------------
* Tester current mirror
* ------------------------------------------------------------------------------
* Low-voltage cascode, biased by the tester current's own drop across rcb.
* At balance n2 sits at n1 whatever the sense node's voltage, so the copy is
* exact at the inverter's trip and not only at the diode's voltage.
rcb    ITRIM u    VSS  sky130_fd_pr__res_high_po w=1 l=7            $ about 2.8 kOhm, 0.25 V at 90 uA
xmi    n1    u    VSS  VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8
+ ad=11.6 as=17.4 pd=82.32 ps=123.5                                $ 4.5 uA/um, 40 um2 for 0.5 % offset
xmic   u     ITRIM n1  VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8
+ ad=11.6 as=17.4 pd=82.32 ps=123.5                                $ near threshold, leaves n1 about 0.25 V
xmo    n2    u    VSS  VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8
+ ad=11.6 as=17.4 pd=82.32 ps=123.5
xmoc   sense ITRIM n2  VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8
+ ad=11.6 as=17.4 pd=82.32 ps=123.5
xmoff  ITRIM enb   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ mirror off outside trim mode
xmrst  sense enb   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ICOPY rests at VPA while EN is low, and its charge reaches the sense node
* when EN rises. The capacitor keeps that kick below VDD.
xcs    sense VSS  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                $ 0.45 pF

* ------------------------------------------------------------------------------
* Logic level out
* ------------------------------------------------------------------------------
* The sense node rises only until the cascode cuts off, 0.6 V at ss, so the
* first inverter has a low-threshold nfet and a long pfet.
xn1    senseb sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ trip 0.52 V at ss, 0.44 V at ff
xp1    senseb sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2    sensed senseb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2    sensed senseb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4    CMP sensed VSS VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ drives the logic input
xp4    CMP sensed VDD VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3    enb EN VSS VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3    enb EN VDD VDD       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends trim_cmp
