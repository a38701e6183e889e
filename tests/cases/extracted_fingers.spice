* three fingers of one device, one drawn the other way round, and a neighbour
.subckt cell A B C VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.2 as=0.5 ps=3.4 w=3 l=0.18
X1 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.4 ps=3.2 w=3 l=0.18
X2 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.2 as=0.5
+ ps=3.4 w=3 l=0.18
X3 C B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.2 as=0.5 ps=3.4 w=3 l=0.18
X4 A C VSS sky130_fd_pr__res_high_po_0p35 l=3.05
C0 A VSS 1.5e-15
.ends cell
