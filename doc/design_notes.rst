Design notes
============

Each entry gives a failure met while designing nipox, its cause and the fix.

Cross feedback wired to its own gate
------------------------------------

The first oscillator netlist did not start at any gate bias. Each feedback capacitor
drove the gate of the switch below its own drain, which is negative feedback. Each
capacitor now drives the opposite switch (DP to the gate of M1N, DN to the gate of M1P).
An AC sweep of the differential drain impedance then showed a negative real part at
the tank resonance.

Gate bias below the switch threshold
------------------------------------

At VGB 0.55 V the nfet_01v8 switches drew about 1 uA per 5 um finger, because the
threshold of the kit's short nfet_01v8 at these widths is near 0.65 V. With gate bias
below 0.8 V the stack drew under 3 mA and the loop gain stayed below one. The replica
in nipox_bias must set VGB near 0.75 to 0.85 V at tt, and the start-up margin must be
checked again at ss_cold.

Cascode limits the switch current
---------------------------------

With VCAS at 0.8 VDDB (1.44 V) the thick cascode had only about 1 V of gate drive and
the stack drew a few mA whatever the switch bias. At VCAS 1.62 to 1.80 V and 200 um
wide, the drain still bottomed at 0.5 V with the cascode in triode, so the stage ran
close to class A with 10 to 14 % efficiency. Widening M2 to 600 um and M1 to 300 um
raised the output to 4.6 dBm at 13 % efficiency (standalone oscillator deck, tt,
VGB 0.9 V, VCAS 1.80 V, code 13). This is still far from the specification's 7 dBm and
22 %, so the switch drive and the load line remain open.

Tank resonance far above 2.44 GHz
---------------------------------

Without added capacitance the small-signal tank resonated at 4.3 to 5.4 GHz, because the
bank, the feedback path and the device capacitance add up to well under 1 pF a side.
A thick-oxide MOS capacitor (gate on the drain, source, drain and body at VSS) now
carries the fixed part of the tank. The kit moves the thick gate oxide by about 4 %
between ss and ff, while MIM and junction capacitance move by 11 to 19 %.

Seeding a transient with .ic
----------------------------

Setting unequal initial voltages on DP and DN with .ic gives a DC operating point in
which the coil already carries the matching current, so the imbalance decays as DC and
no RF seed remains. A short current pulse across the tank (50 uA for 20 ps, about 1 mV
of tank voltage) seeds the oscillation instead. The startup bench must be changed to
this stimulus.
