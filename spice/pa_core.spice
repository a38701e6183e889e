* ------------------------------------------------------------------------------
* pa_core.spice    self-body-biased cascode power cell
* ------------------------------------------------------------------------------
* Strips are 0.29 um between gates (0.87 um2, 6.58 um around at 3 um fingers,
* 2.32 um2 and 16.58 um at 8 um). Each half is drawn as two wells of 50 fingers,
* D S D ... D with a dummy at each end, so a half has 52 drain and 50 source
* strips and every finger has the source junction of half a strip. Junctions
* are entered from these strips, and each dummy's own is its outer strip.

.subckt pa_core INP INN INP2 INN2 OUTP OUTN VB VCAS VCAS2 X VPA VSS BP BN BR dp dn
+ BP2 BN2 dp2 dn2

* ------------------------------------------------------------------------------
* Gate feeds
* ------------------------------------------------------------------------------
xrgp    VB INP VSS   sky130_fd_pr__res_high_po w=5.73 l=6.3          $ 400 Ohm, damps the gates for a Rollett factor above 1; in_damp damps their common mode
xrgn    VB INN VSS   sky130_fd_pr__res_high_po w=5.73 l=6.3

* ------------------------------------------------------------------------------
* Common-source halves, one isolated well each
* ------------------------------------------------------------------------------
xm1p    dp INP VSS BP  sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=100
+ ad=45.24 as=43.5 pd=342.16 ps=329                                 $ 18 mA cell at 30 uA/um
xm1n    dn INN VSS BN  sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=100
+ ad=45.24 as=43.5 pd=342.16 ps=329

* end dummies, two a well, share the outer drains, outer diffusions on the body
xd1p    dp BP BP BP   sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=0 as=3.48 pd=0 ps=26.32
xd1n    dn BN BN BN   sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=0 as=3.48 pd=0 ps=26.32

xrbp    BP dp VSS   sky130_fd_pr__res_high_po w=0.35 l=3.05         $ 4 kOhm body to drain
xrbn    BN dn VSS   sky130_fd_pr__res_high_po w=0.35 l=3.05

* ------------------------------------------------------------------------------
* Common-gate halves
* ------------------------------------------------------------------------------
* S D S ... S in two blocks of 50 fingers, 50 drain and 52 source strips, to
* keep the output capacitance down
xm2p    OUTP VCAS dp VSS  sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=100
+ ad=116 as=120.64 pd=829 ps=862.16
xm2n    OUTN VCAS dn VSS  sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=100
+ ad=116 as=120.64 pd=829 ps=862.16

* ------------------------------------------------------------------------------
* Second segment
* ------------------------------------------------------------------------------
* The same unit again on the same drains, for the high-power mode. Its gates
* are reached only through the mode switches, and its common-gate gates have
* their own net, so that the off segment can be held from both sides.
xm3p    dp2 INP2 VSS BP2  sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=100
+ ad=45.24 as=43.5 pd=342.16 ps=329                                 $ a copy of the first, so the replica biases both
xm3n    dn2 INN2 VSS BN2  sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=100
+ ad=45.24 as=43.5 pd=342.16 ps=329
xd3p    dp2 BP2 BP2 BP2   sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=0 as=3.48 pd=0 ps=26.32
xd3n    dn2 BN2 BN2 BN2   sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=0 as=3.48 pd=0 ps=26.32
xrb3p   BP2 dp2 VSS   sky130_fd_pr__res_high_po w=0.35 l=3.05       $ 4 kOhm body to drain
xrb3n   BN2 dn2 VSS   sky130_fd_pr__res_high_po w=0.35 l=3.05

xm4p    OUTP VCAS2 dp2 VSS  sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=100
+ ad=116 as=120.64 pd=829 ps=862.16
xm4n    OUTN VCAS2 dn2 VSS  sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=100
+ ad=116 as=120.64 pd=829 ps=862.16

* ------------------------------------------------------------------------------
* Drain damping
* ------------------------------------------------------------------------------
* The cascode drains are almost lossless, so the core alone is not
* unconditionally stable. Each drain sees a resistor to VPA, which carries no
* DC and loads both the differential and the common mode.
xrdp    OUTP VPA VSS  sky130_fd_pr__res_high_po w=1.41 l=16.8          $ 4 kOhm, 8 kOhm across the drains
xrdn    OUTN VPA VSS  sky130_fd_pr__res_high_po w=1.41 l=16.8

* ------------------------------------------------------------------------------
* Replica, 1:100
* ------------------------------------------------------------------------------
* One repeating unit of the cell (D S D) in its own well, with its deep
* n-well on X. Under signoff's start-up file the model bin is chosen per
* finger, so this copies the cell's fingers.
xm1r    dr VB VSS BR  sky130_fd_pr__nfet_01v8 w=6 l=0.18 nf=2
+ ad=1.74 as=0.87 pd=13.16 ps=6.58                                  $ 180 uA, 1/100 of the halves
xd1r    dr BR BR BR   sky130_fd_pr__nfet_01v8 w=6 l=0.18 nf=2 ad=0 as=1.74 pd=0 ps=13.16

* 200 kOhm as 50 units of the cell's body resistor, so heads and corners track
xrb1   BR    rb1   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb2   rb1   rb2   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb3   rb2   rb3   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb4   rb3   rb4   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb5   rb4   rb5   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb6   rb5   rb6   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb7   rb6   rb7   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb8   rb7   rb8   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb9   rb8   rb9   VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb10  rb9   rb10  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb11  rb10  rb11  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb12  rb11  rb12  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb13  rb12  rb13  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb14  rb13  rb14  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb15  rb14  rb15  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb16  rb15  rb16  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb17  rb16  rb17  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb18  rb17  rb18  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb19  rb18  rb19  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb20  rb19  rb20  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb21  rb20  rb21  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb22  rb21  rb22  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb23  rb22  rb23  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb24  rb23  rb24  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb25  rb24  rb25  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb26  rb25  rb26  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb27  rb26  rb27  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb28  rb27  rb28  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb29  rb28  rb29  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb30  rb29  rb30  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb31  rb30  rb31  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb32  rb31  rb32  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb33  rb32  rb33  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb34  rb33  rb34  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb35  rb34  rb35  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb36  rb35  rb36  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb37  rb36  rb37  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb38  rb37  rb38  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb39  rb38  rb39  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb40  rb39  rb40  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb41  rb40  rb41  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb42  rb41  rb42  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb43  rb42  rb43  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb44  rb43  rb44  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb45  rb44  rb45  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb46  rb45  rb46  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb47  rb46  rb47  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb48  rb47  rb48  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb49  rb48  rb49  VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05
xrb50  rb49  dr    VSS  sky130_fd_pr__res_high_po w=0.35 l=3.05

* S D S, two of the cell's CG fingers
xm2r    X VCAS dr VSS   sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
.ends pa_core
