* nipox beta-multiplier current reference

.subckt nipox_ref VDDB VSS REFEN IREF

* enable inverter and supply header
xmen1 refen_b REFEN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum drive, static only
xmen2 refen_b REFEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ minimum drive, static only
xmhead vddr refen_b VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ drop near 20 mV at 45 uA

* pmos mirror
xm3a nbias pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ w/l 40 per branch keeps vsg near vth at 1.62 V
xm3b nbias pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ second half of the branch
xm4a pbias pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ matches xm3a
xm4b pbias pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ matches xm3b
xm5a IREF pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ four halves give twice the branch current
xm5b IREF pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ output unit
xm5c IREF pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ output unit
xm5d IREF pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ output unit

* nmos pair
xm1 nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ w/l 10 near weak inversion at 10 uA
xm2a pbias nbias nsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ four units set k = 4. thick, because pbias sits at the rail before start-up
xm2b pbias nbias nsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ unit of k
xm2c pbias nbias nsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ unit of k
xm2d pbias nbias nsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ unit of k
xrs nsrc VSS VSS sky130_fd_pr__res_high_po w=1 l=18 $ l sets 10 uA per branch, 20 uA out at tt

* start-up
xmst1 sense VDDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ one long device, a split stack leaves a floating node during the ramp
xmst2 sense pbias vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ quarter of a branch, about 2.5 uA when running
xmst3 nbias sense vddr VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ injects tens of uA while sense is low

* power-down clamps
xmpd1 nbias refen_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds the nmos gates off
xmpd2 pbias refen_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears pbias so restart needs no start-up
xmpd3 IREF refen_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeps the output low without the bias block
.ends nipox_ref
