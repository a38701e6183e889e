* ------------------------------------------------------------------------------
* bias_dac.spice    5-bit bias current DAC with VPA mirror
* ------------------------------------------------------------------------------
* One unit is 1/10 of IREF, about 0.95 uA. The sinks carry 29 + code units and
* the VPA mirror gives four times that into X (about 176 uA at code 18 on a
* nominal part) and 1.975 times that, less one unit, on ICOPY. The missing
* unit is half a step of ICOPY, so a search that keeps a bit while ICOPY is
* below the tester current rounds to the nearest code instead of truncating.
*
* The cell carries 1.5 % (ss) to 3.9 % (ff) more than 100 times the replica
* current at the tester's conditions, and more where X sits lower. ICOPY's
* cascode gate follows X, so its mirror device gains source-drain voltage,
* and ICOPY current, as X falls. With its ratio this aims the search at the
* cell current and not at the replica's.

.subckt bias_dac VPA VDD VSS IREF D4 D3 D2 D1 D0 EN X ICOPY

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
xmd    IREF IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10
+ ad=2.9 as=2.9 pd=25.8 ps=25.8                                    $ 10 units

* ------------------------------------------------------------------------------
* Binary sinks and their switches
* ------------------------------------------------------------------------------
* The fixed part has a switch held on, so that every sink sees the same drain.
xmf    sf   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=29 l=2 nf=29
+ ad=8.41 as=8.41 pd=74.82 ps=74.82                                $ 29 units, gain 0.655
xsf    cs   VDD  sf   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

xm4    s4   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16
+ ad=4.64 as=4.64 pd=41.28 ps=41.28                                $ 16 units
xs4    cs   D4   s4   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3    s3   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64                                $ 8 units
xs3    cs   D3   s3   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2    s2   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
+ ad=1.16 as=1.16 pd=10.32 ps=10.32                                $ 4 units
xs2    cs   D2   s2   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1    s1   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
+ ad=0.58 as=0.58 pd=5.16 ps=5.16                                  $ 2 units
xs1    cs   D1   s1   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0    s0   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ 1 unit, 0.0226 of nominal
xs0    cs   D0   s0   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode takes the VPA-domain voltage off the 1.8 V sinks
xmc    pd   ng   cs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16                                 $ 63 uA at code 31

* The cascode's gate sits on two diodes, not on VDD, so the sinks' drains
* stay near the reference diode's voltage over the VDD range. The diodes are
* fed from the VPA mirror, and the weak pull-ups only start them.
xpu1   pu   VSS  VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                              $ two in series, under 1 uA
xpu2   ng   VSS  pu   VPA  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm    ng   pd   VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ 1/10 of the diode, 4.5 uA
xng    ng   ng   nm   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ density of xmc
xnm    nm   nm   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74                                  $ density of the reference diode

* ------------------------------------------------------------------------------
* VPA mirror
* ------------------------------------------------------------------------------
* The diode is taken at its cascode's drain. Every output is cascoded, so the
* mirror devices all sit at the same source-drain voltage and X, ICOPY and the
* diode keep their ratio whatever voltage the replica and the comparator put
* on them. L = 2 for matching.
xmpd   md   pd   VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74                                  $ 45 uA at 1.1 uA/um
xmpx   mx   pd   VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=16
+ ad=23.2 as=34.8 pd=164.6 ps=247                                  $ x4, 180 uA into X
xmpc   mc   pd   VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=79.0 l=2 nf=8
+ ad=11.46 as=17.18 pd=81.32 ps=122                                $ x1.975, see the header

xkd    pd   vcp  md   VPA  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74                                  $ same density as the mirror
xkx    X    vcp  mx   VPA  sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16
+ ad=23.2 as=34.8 pd=164.6 ps=247
xkc    ICOPY vcx mc   VPA  sky130_fd_pr__pfet_g5v0d10v5 w=79.0 l=1 nf=8
+ ad=11.46 as=17.18 pd=81.32 ps=122

* ICOPY's cascode gate follows X, so the lower X sits the larger ICOPY runs
* through its mirror device's source-drain voltage.
xfx    VPA  X    vcx  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ follower, gate only on X
xfs    fs   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16                                  $ 2 units
xfc    vcx  VDD  fs   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias, about 0.45 V of source-drain voltage on the mirror
xpb    vcp  vcp  VPA  VPA  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ weak diode, 2 units
xmb    sb   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16                                  $ 2 units
xmbc   vcp  VDD  sb   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Half step off ICOPY in trim mode
* ------------------------------------------------------------------------------
xmh    sh   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ 1 unit = half a step of ICOPY
xsh    ch   EN   sh   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhc   ICOPY VDD ch   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_dac
