* ------------------------------------------------------------------------------
* out_damp.spice    neutralisation and common-mode damping of the drains
* ------------------------------------------------------------------------------
* The drawn common-gate fingers couple each drain to its own source by about
* 90 fF, which gives the drains a negative conductance growing with the
* square of frequency, and the core's Rollett factor fell below 1 from
* 5 GHz up. Each drain is therefore coupled by the same amount to the other
* half's source, which cancels the coupling for the differential signal.
* The cancellation doubles it for the common mode, which a series RC from
* the drains' midpoint to VSS damps. The differential signal sees only the
* two capacitors in series.

.subckt out_damp OUTP OUTN dp dn dp2 dn2 VSS

* ------------------------------------------------------------------------------
* Neutralisation
* ------------------------------------------------------------------------------
xcnp   OUTP dn   sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6                $ 90 fF, the extracted drain-source coupling
xcnn   OUTN dp   sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xcnp2  OUTP dn2  sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6                $ the second segment's, in both modes
xcnn2  OUTN dp2  sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6

* ------------------------------------------------------------------------------
* Common-mode damping
* ------------------------------------------------------------------------------
xccp   OUTP cm   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8              $ 0.5 pF
xccn   OUTN cm   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xrcm1  cm   VSS  VSS  sky130_fd_pr__res_high_po w=5.73 l=0.51     $ 100 Ohm, two for 50 Ohm
xrcm2  cm   VSS  VSS  sky130_fd_pr__res_high_po w=5.73 l=0.51
.ends out_damp
