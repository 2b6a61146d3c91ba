* nipox oscillator core

.subckt nipox_bank_unit P N G PULL VSS
xtop P a sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ about 14 fff, sized from the 8.5 mhz step with the switch off capacitance
xswitch a G b VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ thick, the off switch sees most of the drain swing
xbottom b N sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ mirror of the top plate
xpulla a PULL VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ about 40 kohm, far above the plate reactance
xpullb b PULL VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ same as the a side
.ends nipox_bank_unit

.subckt nipox_bank_driver VDDC VSS IN OUT
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, only leakage to sink
xp OUT IN VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, only leakage to source
.ends nipox_bank_driver

.subckt nipox_osc VDDC VDDB VSS DP DN XP XN VGB VCAS CORE_ON VTUNE C0 C1 C2 C3 C4 G0 G1 G2 G3 G4

* switch pair and cascodes
xm1p sp gp tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 7 ohm on, so the switch loss stays near 10 %
xm1n sn gn tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ mirror of m1p
xm2p DP VCAS sp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ thick, carries the drain peak; wide to match m1 on resistance
xm2n DN VCAS sn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ mirror of m2p

* cross feedback and gate bias
xcfp DP gn sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.4 pf against about 0.2 pf of m1 gate, gate swing near 2/3 of the drain
xcfn DN gp sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ mirror of xcfp
xrgp gp VGB VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kohm, far above the gate reactance
xrgn gn VGB VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ mirror of xrgp

* footer and its taper
xfoot tail footer_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 2 ohm, well below the switch
xtapern1 core_b CORE_ON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small load on the logic buffer
xtaperp1 core_b CORE_ON VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the n width for equal edges
xtapern2 footer_gate core_b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ taper of ten into the footer gate
xtaperp2 footer_gate core_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice the n width

* varactors behind coupling capacitors
xccvp DP vgp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 55 ff, keeps the varactor oxide under 1.95 v
xccvn DN vgn sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ mirror of xccvp
xvarp VTUNE vgp VTUNE VDDB sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gives a few mhz over the vtune range
xvarn VTUNE vgn VTUNE VDDB sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ mirror of xvarp
xrvp vgp VDDC VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ gate bias at vddc, far above the varactor reactance
xrvn vgn VDDC VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ mirror of xrvp

* corner-stable tank capacitance
xfixp VSS DP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ thick gate oxide moves about 4 % over the corners, far less than mim or junctions
xfixn VSS DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ mirror of xfixp

* output capacitors
xcop DP XP sky130_fd_pr__cap_mim_m3_1 w=38 l=38  $ about 2.9 pf, sets the series branch reactance with the output coil
xcon DN XN sky130_fd_pr__cap_mim_m3_1 w=38 l=38  $ mirror of xcop

* bank, bit i has 2^i units
xdrv0 VDDC VSS C0 pull0 nipox_bank_driver
xdrv1 VDDC VSS C1 pull1 nipox_bank_driver
xdrv2 VDDC VSS C2 pull2 nipox_bank_driver
xdrv3 VDDC VSS C3 pull3 nipox_bank_driver
xdrv4 VDDC VSS C4 pull4 nipox_bank_driver
xb0u0 DP DN G0 pull0 VSS nipox_bank_unit
xb1u0 DP DN G1 pull1 VSS nipox_bank_unit
xb1u1 DP DN G1 pull1 VSS nipox_bank_unit
xb2u0 DP DN G2 pull2 VSS nipox_bank_unit
xb2u1 DP DN G2 pull2 VSS nipox_bank_unit
xb2u2 DP DN G2 pull2 VSS nipox_bank_unit
xb2u3 DP DN G2 pull2 VSS nipox_bank_unit
xb3u0 DP DN G3 pull3 VSS nipox_bank_unit
xb3u1 DP DN G3 pull3 VSS nipox_bank_unit
xb3u2 DP DN G3 pull3 VSS nipox_bank_unit
xb3u3 DP DN G3 pull3 VSS nipox_bank_unit
xb3u4 DP DN G3 pull3 VSS nipox_bank_unit
xb3u5 DP DN G3 pull3 VSS nipox_bank_unit
xb3u6 DP DN G3 pull3 VSS nipox_bank_unit
xb3u7 DP DN G3 pull3 VSS nipox_bank_unit
xb4u0 DP DN G4 pull4 VSS nipox_bank_unit
xb4u1 DP DN G4 pull4 VSS nipox_bank_unit
xb4u2 DP DN G4 pull4 VSS nipox_bank_unit
xb4u3 DP DN G4 pull4 VSS nipox_bank_unit
xb4u4 DP DN G4 pull4 VSS nipox_bank_unit
xb4u5 DP DN G4 pull4 VSS nipox_bank_unit
xb4u6 DP DN G4 pull4 VSS nipox_bank_unit
xb4u7 DP DN G4 pull4 VSS nipox_bank_unit
xb4u8 DP DN G4 pull4 VSS nipox_bank_unit
xb4u9 DP DN G4 pull4 VSS nipox_bank_unit
xb4u10 DP DN G4 pull4 VSS nipox_bank_unit
xb4u11 DP DN G4 pull4 VSS nipox_bank_unit
xb4u12 DP DN G4 pull4 VSS nipox_bank_unit
xb4u13 DP DN G4 pull4 VSS nipox_bank_unit
xb4u14 DP DN G4 pull4 VSS nipox_bank_unit
xb4u15 DP DN G4 pull4 VSS nipox_bank_unit

* wire loads
xwdp DP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ drain route estimate, about 20 ff
xwdn DN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ drain route estimate
xwxp XP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ output route estimate
xwxn XN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ output route estimate

.ends nipox_osc
