* nipox tank and output coils

.subckt nipox_coils VDDC DP DN XP XN RFP RFN

* tank coil halves, centre tap on vddc
lhalfp VDDC tapp 5n  $ 5 nh a half, k 0.5, tunes about 1.4 pf a side at 2.44 ghz
rhalfp tapp DP 7.7  $ q 10 at 2.44 ghz
lhalfn VDDC tapn 5n  $ mirror of the p half
rhalfn tapn DN 7.7  $ q 10 at 2.44 ghz
ktank lhalfp lhalfn 0.5  $ a centre-tapped spiral couples its halves by about half

* output coils in series with the output capacitors
loutp XP outp 6.5n  $ leaves about 80 ohm inductive per side after co
routp outp RFP 10  $ q 10 at 2.44 ghz
loutn XN outn 6.5n  $ mirror of the p side
routn outn RFN 10  $ q 10 at 2.44 ghz

.ends nipox_coils
