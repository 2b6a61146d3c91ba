* nipox_osc, extracted by Magic
.subckt core VSS DP DN
Xm1 DP g s VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
Xm2 DN g s VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X3 DP net_1_2_32_1 sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
Cw0 DP VSS 1.6e-13
Cw1 DN VSS 150f
Cw2 DP DN 7.4e-14
Cw3 DP s 1.0e-15
Cw4 DN s 2.5e-15
Cw5 DP net_1_2_32_1 4.3e-14
Cw6 g VSS 3e-15
Cw7 DP VSS 1e-14
.ends core
