* nipox bias, cascode divider and level shifters

* thick level shifter from vddc to vddb
.subckt nipox_shifter VDDC VDDB VSS IN IN_B X X_B OUT
xmin IN_B IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ thin inverter on vddc
xmip IN_B IN VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos for equal edges
xmln1 X_B IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ vddc gate at 1.14 V still overpowers the latch pmos
xmln2 X IN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matches the other side
xmlp1 X_B X VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak latch pmos, static only
xmlp2 X X_B VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches the other side
xmop OUT X_B VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 0.1 pF bank gate or the reference enable, settles in standby
xmon OUT X_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ static load only
.ends nipox_shifter

* bias rail near 1.49 V from vddb
.subckt nipox_rail VDDB VSS IREF PGATE REFEN REF_OFF RAIL SENSE

* reference
xmvrsrc vref PGATE VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ the w/l of a feed unit, about 12 uA; long, so its current hardly follows vddb
xrvref vref vref_d VSS sky130_fd_pr__res_high_po w=0.35 l=16 $ a small rising drop, so vref falls with temperature and the rail by about 0.9 mV/K, as the cascode's threshold does
xmvrdio vref_d vtap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ near weak inversion, tracks the pair threshold
xrvma vref_d vtap VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ with xrvmb lifts vref_d to about 1.24 gate voltages, so vref stays high enough for the error amplifier's tail
xrvmb vtap VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=85 $ a few uA of the feed
xcvref vref VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, filters the reference

* error amplifier
xmtail tail IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=56 mult=56 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 56 units give 280 uA
xmina sink fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ input pair in weak inversion, feedback side
xminb gate vref tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ input pair, reference side
xmsink sink sink VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ load of the feedback side
xmboost gate PGATE VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10.14 l=1 m=9 mult=9 ad=2.94 as=2.94 pd=20.86 ps=20.86 nf=1 $ 114 uA of the pair current bypasses the diode, which raises the gain at the gate node; with the diode's 15 uA it keeps the rail at its level
xmdiode gate gate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ diode of the pass mirror at about 15 uA
xmpass RAIL gate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=120 mult=120 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ forty times the diode, saturated at vddb 1.62 V and ss_cold
xmpassoff gate REFEN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ shuts the 1.2 mm pass device within a few ns of power-down, so it does not feed the rail while the rail empties
xmrailoff RAIL REF_OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ empties the 80 pF on the rail within about 30 ns of power-down

* feedback and decoupling
xrfb1 SENSE fb VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ with xrfb2 and the line path sets the rail near 1.42 V at 27 C
xrfb2 fb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 50 kohm in all, 25 uA
xmline line REF_OFF VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ opens the line path in power-down
xrline0 line line0 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 10 uA from vddb into fb; cancels the reference's rise with vddb
xrline1 line0 line1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ line path unit
xrline2 line1 fb VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ line path unit
xcff SENSE fb sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ cancels the pole of the divider and the pair's input
xcrail VSS RAIL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 m=120 mult=120 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ about 70 pF of thick oxide, carries the cascode turn-on and sets the dominant pole
.ends nipox_rail

* cascode switch, divider, held decoupling and the charge for the cascode gates
.subckt nipox_cascode VDDC VSS RAIL CORE_BUF CORE_OFF REF_B REF_OFF VCAS

* switch and its driver
xmswdown sw_gate CORE_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=16 mult=16 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ thin, the rail keeps every terminal under 1.6 V; drives 1.5 mm of switch gates
xmswup sw_gate CORE_BUF RAIL RAIL sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=8 mult=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ vsg of 0.3 V or less while the core runs; opens the switches at turn-off
xmsw vtop sw_gate RAIL RAIL sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=60 mult=60 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ a few ohms with the full rail on its gate, so vcas follows the switch gate within about 1 ns

* divider
xrtop vtop VCAS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20 mult=20 $ about 5 ohm, the top leg
xrbot0 VCAS vbot VSS sky130_fd_pr__res_high_po w=11.46 l=45.6 $ about 1.3 kohm, two in series set vcas at 0.99 of the rail with 0.55 mA; the rail needs this load to recover from the turn-on within 25 ns
xrbot1 vbot VSS VSS sky130_fd_pr__res_high_po w=11.46 l=45.6 $ bottom leg unit
xmvcasoff VCAS CORE_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=6 mult=6 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ discharges vcas in a few ns

* the rail carries the divider's current in standby too, so the enable steps no load onto it
xmdummy dummy CORE_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=4 mult=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ about 15 ohm, small against the leg
xrdummy0 RAIL dummy_mid VSS sky130_fd_pr__res_high_po w=11.46 l=45.6 $ copy of the bottom leg
xrdummy1 dummy_mid dummy VSS sky130_fd_pr__res_high_po w=11.46 l=45.6 $ copy of the bottom leg

* charge for the cascode gates: a flying capacitor charged to vddc while the core is off,
* stacked on the rising kick node and tied to the rail while the core runs, so the rail
* takes the gates' charge from vddc at each turn-on and gives nothing back at turn-off
xmonn on_r sw_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ rail-level copy of the enable; small, so at turn-off it falls only once the switch to the rail has opened
xmonp on_r sw_gate RAIL RAIL sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=4 mult=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ strong, so at turn-on the precharge opens and the kick starts soon after the switch closes
xmkbn kick_b on_r VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ taper of about eight into the kick driver
xmkbp kick_b on_r kbmid VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ off with on_r at the rail, above vddc
xrkbd REF_B refd VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ about 45 kohm; with xckbd the nor sees the end of power-down about 25 ns late, so the plate is charged before the kick falls
xmkbd refd REF_OFF VDDC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ lifts the delayed enable within a few ns at the start of power-down, so only its end is late; thick, as its gate sits at vddb
xckbd refd VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF beside the nor's gates
xmkbq kbmid refd VDDC VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ with xmkbr a nor: in power-down kick_b is low and the kick node high, so the 1 mm driver holds no voltage and leaks nothing
xmkbr kick_b refd VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ static, power-down only
xmkickn kick kick_b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ returns the kick node to ground after the switch has opened
xmkickp kick kick_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=144 mult=144 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ rises within about 1 ns into 12.5 pF, after the switch to the rail has closed
xmflyr fly sw_gate RAIL RAIL sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=90 mult=90 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ ties the flying plate to the rail while the core runs; wide, so the kick's edge at ff lifts the plate less than a threshold above the rail
xmflya fly on_r flymid VDDC sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=60 mult=60 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ charges 12.5 pF to vddc within a 20 ns gap at ss_cold; conducts only once the switch to the rail has opened
xmflyb flymid REF_B VDDC VDDC sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 m=180 mult=180 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ opens in power-down, when the rail and on_r fall to ground; hvt, as it then holds vddc, and three times as wide for the precharge at ss_cold
xmflyoff fly REF_OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ grounds the plate at power-down, so the kick's rise and the slow fall of the rail draw no vddc after the first tens of ns; thick, as the plate runs above the rail
xcfly0 fly kick sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35 $ five give 12.5 pF; a surplus at vddc 1.26 V drains slowly and a shortfall at 1.14 V and vddb 1.62 V refills slowly, and this size splits the two tails between the locked corners
xcfly1 fly kick sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35 $ flying unit
xcfly2 fly kick sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35 $ flying unit
xcfly3 fly kick sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35 $ flying unit
xcfly4 fly kick sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35 $ flying unit

* decoupling held at its level while the core is off, so neither edge moves its charge through the rail
xmhold hold sw_gate VCAS RAIL sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=180 mult=180 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ three times the switch, because its resistance in series with the decoupling rises when hot and pulls the frequency down
xrhold RAIL hold VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm, holds the plate near the rail against the switch leakage in a long standby
xcvcas0 hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ eight give 16.6 pF against m2 cgd
xcvcas1 hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
xcvcas2 hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
xcvcas3 hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
xcvcas4 hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
xcvcas5 hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
xcvcas6 hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
xcvcas7 hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
.ends nipox_cascode

.subckt nipox_bias VDDC VDDB VSS IREF REF_ON CORE_ON C0 C1 C2 C3 C4 REFEN VGB VCAS G0 G1 G2 G3 G4 IPK

* reference enable shifter
xshref VDDC VDDB VSS REF_ON ref_b ref_x ref_xb REFEN nipox_shifter
xmrefoff_p ref_off ref_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the power-down clamps
xmrefoff_n ref_off ref_x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ static load only

* cascode enable
xmicore1n core_b CORE_ON VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ falling core_b starts the turn-on
xmicore1p core_b CORE_ON VDDC VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ rising core_b starts the turn-off
xmicore2n core_buf core_b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ turns the switch off
xmicore2p core_buf core_b core_vdd VDDC sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=12 mult=12 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ rising edge sets the turn-on delay
xmheader core_vdd ref_b VDDC VDDC sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 m=6 mult=6 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ hvt header, cuts the buffer leakage in power-down
xcreserve0 core_vdd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF a unit, supplies the buffer edge
xcreserve1 core_vdd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ reservoir unit
xcreserve2 core_vdd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ reservoir unit
xcreserve3 core_vdd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ reservoir unit
xmicore3n core_off core_buf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ releases the vcas pull-down
xmicore3p core_off core_buf VDDC VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ turns the vcas pull-down on

* bank gate shifters
xsh0 VDDC VDDB VSS C0 c0_b c0_x c0_xb G0 nipox_shifter
xsh1 VDDC VDDB VSS C1 c1_b c1_x c1_xb G1 nipox_shifter
xsh2 VDDC VDDB VSS C2 c2_b c2_x c2_xb G2 nipox_shifter
xsh3 VDDC VDDB VSS C3 c3_b c3_x c3_xb G3 nipox_shifter
xsh4 VDDC VDDB VSS C4 c4_b c4_x c4_xb G4 nipox_shifter

* bias rail and cascode divider
xrail VDDB VSS IREF pgate REFEN ref_off rail rail nipox_rail
xcascode VDDC VSS rail core_buf core_off ref_b ref_off VCAS nipox_cascode

* reference sink and mirrors
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ four units at 5 uA each
xmfeed pgate IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ five units give 25 uA
xmipk IPK IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ two units give the 10 uA bleed
xmirefoff IREF ref_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds every mirror gate off in power-down

* gate bias replica
xmpd pgate pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ two units take the 25 uA feed
xmgbsw gbfeed ref_off VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ opens the feed in power-down; wide, so its drop is small against the resistor
xrgbfeed gbfeed VGB VSS sky130_fd_pr__res_generic_nd w=2 l=38 $ about 2.3 kohm of n+ diffusion from vddb; its resistance rises 1.4e-3/K, so the feed falls when hot and vgb falls about 0.4 mV/K with the pair threshold
xmpgoff pgate REFEN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ turns the rail reference and the boost source off within a few ns of power-down
xmreplica VGB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 50 ua a unit sets vgb at 0.84 v at tt for the core
xmvgboff VGB ref_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ empties the 16 pF on vgb within 20 ns of power-down
xcvgb VGB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3 pF against gate kickback
xcvgbmos VSS VGB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=60 mult=60 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ about 13 pF of gate oxide, takes the charge that the switch gates draw as the swing grows
.ends nipox_bias
