* nipox output peak detector

.subckt nipox_pkdet VDDC VSS RFP RFN IPK VPK

* bias from the ipk sink
xmpin IPK IPK VDDC VDDC sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=2 mult=2 $ lvt keeps ipk above 0.3 V at 1.14 V, so the sink stays saturated
xmpout nbias IPK VDDC VDDC sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ one unit of two gives 5 uA to the replica
xrrep nbias nrep VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm puts the idle vpk near 0.2 V, below the 0.3 V trim flag
xmrep nrep nrep VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same length and current density as the followers
xmbleed VPK nrep VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=8 mult=8 $ about 55 uA at tt, sets the settling time into 10 pF
xcbias nbias VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF absorbs the charge the gates rectify when rf starts

* power-down clamp
* without the sink ipk rises to vddc and this thick device shorts nbias, because the lvt mirror
* leakage times the bleed and follower ratios would exceed 0.1 ua at ff and 85 c
xmoff nbias IPK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ narrow and thick, takes under 1 uA while running at ff

* input dividers
* the gates see about 0.56 of the port swing, so no follower pair exceeds 1.95 v at 2 v a side
xccp RFP gp sky130_fd_pr__cap_mim_m3_1 w=12 l=4 $ about 0.1 pF, loads the port with about 40 fF in series
xccn RFN gn sky130_fd_pr__cap_mim_m3_1 w=12 l=4 $ matches xccp
xcsp gp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=4 $ sets the divider ratio with the gate capacitance
xcsn gn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=4 $ matches xcsp
xrgp gp nbias VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, far above the 0.4 kohm divider reactance
xrgn gn nbias VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ matches xrgp

* followers and hold
* the followers sit in an isolated p-well (deep n-well) tied to vpk, so gate to body stays under
* 1.95 v at 2 v a side and the body effect does not eat into the rise
xmfp VDDC gp VPK VPK sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=6 mult=6 $ 30 um charges 10 pF within the settling time
xmfn VDDC gn VPK VPK sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=6 mult=6 $ matches xmfp
xchold VPK VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF keeps the ripple low without the tester load
.ends nipox_pkdet
