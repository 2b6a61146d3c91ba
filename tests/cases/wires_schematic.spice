* schematic of the wire-load cases
.subckt core VSS DP DN
xm1 DP g s VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15  $ first device of the pair
xm2 DN g s VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends core
