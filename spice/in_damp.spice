* ------------------------------------------------------------------------------
* in_damp.spice    common-mode damping of the gates
* ------------------------------------------------------------------------------
* The gate feed resistors set the gates' differential load, and with both
* segments on the gates' common mode needs more damping than they give
* without costing gain. A series RC from the gates' midpoint to VSS damps
* the common mode alone: the differential signal sees only the two
* capacitors in series, about 0.25 pF, which the input balun tunes out at
* the cost of some of its transfer.

.subckt in_damp INP INN VSS
xcgp   INP  cmg  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8              $ 0.5 pF, as 0.35 pF left the high-power mode's Rollett factor at 1.13 at ss, 1.98 V, 3.6 V, -40 C
xcgn   INN  cmg  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xrcg   cmg  VSS  VSS  sky130_fd_pr__res_high_po w=5.73 l=1.37     $ 150 Ohm, near the common mode's own resistance at 1.1 GHz

.ends in_damp
