* ------------------------------------------------------------------------------
* pa_wells.spice    vertical npn of each isolated power-cell well
* ------------------------------------------------------------------------------
* The n+ sources, the p-well and the deep n-well of every common-source well
* form an npn that the MOS model lacks. It has no drawn counterpart of its
* own, so it lives beside pa_core and is added to its extracted netlist too.
* The emitter is the well's source strips (43.5 um2 a half, 0.87 um2 in the
* replica). Its base-collector junction is the well to deep n-well junction,
* so no pw2dn diode is added: with both, the power-up transient stops on the
* diode model.

.subckt pa_wells BP BN BR BP2 BN2 DNW X VSS
xqp     DNW BP VSS VSS  sky130_fd_pr__npn_05v5_W1p00L1p00 m=43.5
xqn     DNW BN VSS VSS  sky130_fd_pr__npn_05v5_W1p00L1p00 m=43.5
xqp2    DNW BP2 VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=43.5
xqn2    DNW BN2 VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=43.5
xqr     X   BR VSS VSS  sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.87
.ends pa_wells
