* nipox tank and output coils

.subckt nipox_coils VDDC DP DN XP XN RFP RFN

* tank coil halves, centre tap on vddc
lhalfp VDDC tapp 1.245n  $ 3.74 nh for the differential mode, for the drawn drain wiring; a larger coil lets the output branch pull a mode near 0.7 ghz
rhalfp tapp DP 2.86  $ q 10 at 2.44 ghz on the differential inductance
lhalfn tapn VDDC 1.245n  $ written from the tap outward so the differential mode sees l(1+k)
rhalfn tapn DN 2.86  $ q 10 at 2.44 ghz on the differential inductance
ktank lhalfp lhalfn 0.5  $ a centre-tapped spiral couples its halves by about half

* output coils in series with the output capacitors
loutp XP outp 4n  $ with co leaves about 43 ohm inductive, 90 ohm in parallel at the drain
routp outp RFP 6.1  $ q 10 at 2.44 ghz
loutn XN outn 4n  $ mirror of the p side
routn outn RFN 6.1  $ q 10 at 2.44 ghz

.ends nipox_coils
