Design notes
============

Each entry gives a failure met while designing nipox, its cause and the fix. The figures
come from standalone ngspice decks of the block concerned, with ideal sources in place of
the neighbouring blocks, at tt unless a corner is named. They were run while designing and
are not kept in the repository. Figures of the whole macro are in the README, each with
the bench that made it.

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

Output branch of about 200 ohm
------------------------------

With a 6.5 nH output coil the series branch looked like about 200 ohm in parallel at each
drain, so the drain swing of about VDDC delivered only 4.6 dBm. A 4 nH coil with 3.6 pF of
output capacitance leaves about 43 ohm of inductive reactance and about 90 ohm in parallel
at each drain, which raised the output to about 10 dBm at tt.

Tank coil coupling of the wrong sign
------------------------------------

The n half of the tank coil was written from VDDC to its tap with a positive coupling
factor, so the differential mode saw L(1 - k) and the coil carried about three times the
intended current. The n half is now written from the tap outward, so the differential
mode sees L(1 + k).

Low-frequency mode through the output branch
--------------------------------------------

With 7.5 nH a side for the differential mode, the core oscillated near 0.7 GHz, where the
output branch is capacitive and resonates with the tank coil. A tank of 2 nH a side keeps
the loss conductance at low frequency high enough that this mode cannot start.

Switch gates kicked by the footer edge
--------------------------------------

When the footer turned on, the tail fell from about 0.6 V to 0 and pulled the switch gates
about 80 mV low through their bias resistors for some 30 ns, so the core did not start at
VGB 0.8 V. The gate bias resistors were reduced from 20 kohm to about 3 kohm.

Fixed capacitance leaving inversion
-----------------------------------

An nfet MOS capacitor with its gate on the drain left inversion at every drain trough, so
its capacitance moved with the swing. The fixed capacitance is now a thick pfet held in
accumulation with its gate at VDDB through res_high_po, behind an 8.8 pF MIM capacitor.
The MIM and the thick oxide move in opposite directions over the corners, so the series
pair moves by less than 1 %.

Corner-stable share below the plan
----------------------------------

The corner-stable path is 51 % of the code-0 tank capacitance, not the 65 % sought. The
weighted movement is 4.4 to 4.5 % at code 0 and 6.8 to 7.2 % at code 31, inside the
8.5 % that the trim range allows, and the small-signal resonance moves by -2.5 to +2.7 %
at code 0 and -3.7 to +4.4 % at code 31 between ss and ff. A larger share needs less device
capacitance at the drain or a smaller tank coil, and both cost efficiency.

Level shifters that did not flip at ss_cold
-------------------------------------------

A thick nfet with a 1.14 V gate at -40 C gives about 6 uA per um, and the W = 2 to 3 latch
nfets lost to the W = 0.5 latch pmos. The latch nfets are now W = 5 and the latch pmos
W = 0.42, L = 1.

Thin devices in the reference on VDDB
-------------------------------------

The beta-multiplier nmos pair was nfet_01v8, and its drains could reach 1.98 V before
start-up. The pair is now g5v0d10v5, with the source resistor lengthened to keep IREF at
20 uA. A split start-up bleed left a floating middle node that reached 4.6 V during the
supply ramp, so the bleed is one long device.

Model bins of the sign-off models
---------------------------------

The sign-off run uses the kit's continuous models, whose longest thick-oxide bin ends at
about 20 um. A 40 um start-up bleed in the reference found no model there, although the
binned library accepted it. The bleed is now 20 um long.

Slow VCAS
---------

The first VCAS divider sat at 0.78 VDDB with about 0.3 V of ripple on 2 pF, and took
2.1 ns to reach 90 %. The core needs VCAS near VDDB, so the divider was rebuilt with a
1200 um thick switch, a 20 ohm top leg, a 2.6 kohm bottom leg and 8.3 pF of decoupling.
The switch gate is pulled down by a thin nmos under a thick cascode. VCAS now reaches 90 %
in 1.3 ns at tt but 2.9 ns at ss_cold, against the 1.5 ns that the start-up budget gives.

Peak detector bias and loading
------------------------------

A pfet_01v8 diode in the IPK mirror left the 10 uA sink no headroom, so the mirror is a
pfet_01v8_lvt. Its leakage at ff and 85 C was multiplied into 0.15 to 0.67 uA of
power-down current until a thick nfet gated by IPK shorted the bias node while the sink is
off. A 10 uA bleed on 10.5 pF settled in about 35 ns, so the bleed is a mirror of about
55 uA. With follower bodies at VSS the gate reached 2.03 V to the body at 2 V a side, so the
followers sit in an isolated p-well tied to VPK.

Slow core enable at ss_cold
---------------------------

The and2_4 cell took 1.2 ns at tt and 7.9 ns at ss and -40 C to drive about 0.15 pF on
core_on. A nand2_8 driving a clkinv_16 brings this to 0.33 ns and 1.73 ns.

Detector flag above a good part
-------------------------------

The trim procedure flagged parts with VPK under 0.30 V. The detector reads 0.29 V at
7 dBm at ss_cold, so a passing part would have been flagged. The flag is now 0.26 V, which
lies some 2 dB below the output power limit at every corner.

Envelope at the ends of a record
--------------------------------

The settle time failed on records that had settled, because the half cycle cut off by the
end of the record gave a low peak. The envelope now drops the partial half cycles at
both ends.

Varactor that tuned one way only
--------------------------------

With the n-well on VDDB and the gate at VGB, the body effect kept the pfet_01v8 depleted
until VTUNE stood about 0.85 V above its gate, so VTUNE 0.3 to 1.2 V all gave the same
frequency and only 1.5 V moved it. A gate low enough to move the inversion edge down to
0.9 V would have put more than 1.95 V between gate and well. With source, drain and well
all on VTUNE and the gate at VSS, the gate peak reached flat band at VTUNE 0.3 V at ss and
-40 C, so both FSK levels lowered the frequency. The well is now on VDDC and the gate is
held at VSS through res_high_po. The gate then stays at least 0.6 V below the well, the
device never accumulates, and the inversion edge lies near VTUNE 1 V. At tt and code 13
VTUNE 0.3 V and 1.5 V move the frequency by +6.3 and -9.1 MHz, and the smallest shift over
ss_cold and ff_hot is 2.4 MHz. At VTUNE 1.5 V and VDDC 1.14 V the source and drain junctions
are forward-biased by up to 0.36 V and pass about 0.25 uA into VDDC at 85 C. The kit has
no model of the vertical pnp that this junction forms with the substrate, so the current
that it might carry is not simulated.

Trim interpolation one code low
-------------------------------

The trim procedure took 1/f^2 as linear in code, which holds for a fixed inductance. The
output branch is inductive and shunts the tank coil, so the tank inductance changes with
frequency and the chord through codes 0 and 31 put the target one to one and a half codes
low (``signoff sim signoff/nipox.toml trim`` at every corner). At ss_cold the single step
then ended one code short, 7 MHz from 2.440 GHz. The procedure now interpolates log f,
which placed the target within half a code of the measured crossing at every corner.

Burst frequency that depends on the previous burst
--------------------------------------------------

In the burst bench a code-0 burst that followed a code-31 burst ran 5.55 MHz above the
first code-0 burst at tt, measured at the same time after each enable edge (5.15 MHz at
ss_hot, 6.65 MHz at ff_hot, 1.97 MHz at ss_cold), against the 2 MHz that the bench allows.
Within one burst the frequency drifted the same way. In the code-17 record of the trim
bench at tt it fell from 2.4417 GHz over 10 to 20 ns to 2.4363 GHz over 50 to 60 ns.

The cause was three slow bias nodes that the RF swing pumps. A 400 ns whole-macro record
at tt and code 17 (a standalone deck with a 4 ps step, not kept) gave these figures. The
switch gates take charge as the swing grows, because their capacitance is nonlinear.
Through 3 kohm gate resistors their mean stood 6.2 mV below VGB at 10 ns and 1.9 mV below
at 25 ns. The replica that sets VGB ran at 50 uA, about 2 kohm, and dipped by 7 mV at
10 ns. It was back within 0.1 mV only after about 90 ns. The fixed-capacitance gate fell
by about 40 mV at the start and recovered through 20 kohm with a 200 ns time constant.
With VGB held by an ideal source in the same deck, the frequency over 30 to 35 ns lay
0.53 MHz above its final value instead of 2.32 MHz, and what was left followed the
fixed-capacitance gate at about 0.03 MHz/mV.

The two changes tried earlier each treated one node. A smaller fixed-capacitance bias
resistor alone changed the shift by 0.1 MHz, and a 200 uA replica alone brought it to
4.2 MHz, so neither was kept then. Together with faster gates they close the failure:

- gate bias resistors of about 1.4 kohm, whose loss is under 0.2 mW a side;
- a replica of eight units at 400 uA, about 250 ohm, with 13 pF of thin gate oxide added
  on VGB, for 0.6 mW more standby power from VDDB;
- a fixed-capacitance bias resistor of about 3.6 kohm.

In the same 400 ns record the frequency then lies 0.55 MHz above its final value over 25
to 30 ns, 0.26 MHz over 35 to 40 ns and 0.13 MHz over 55 to 60 ns, against 2.99, 1.81 and
0.72 MHz before. The output swing fell by 0.05 dB. The burst bench
(``signoff sim signoff/nipox.toml burst --corner C``, with the power-down change below)
now gives code-0 shifts of +1.33 MHz at tt, -0.23 MHz at ss_cold, +1.72 MHz at ss_hot,
+1.39 MHz at ff_hot and +0.80 MHz at ff_hot_lv, and ok = 1 at every corner. A
fixed-capacitance resistor of 1.4 kohm left 0.48 MHz over 25 to 30 ns, but before the
power-down change it raised the ff_hot shift from 1.71 to 1.94 MHz, so 3.6 kohm was kept.

What remains is the fixed-capacitance gate. Its time constant is still about 36 ns, so
the frequency moves by a few tenths of a MHz after 25 ns, more than the 0.25 MHz that the
frequency plan allows for drift after the start-up window.

Power-down current after a stiffer VGB
--------------------------------------

With 16 pF on VGB the system bench failed its own power-down check at tt (7.81 uA from 100
to 200 ns after PD rose, against 5 uA). The current came from VDDC and followed VGB down.
As the VGB pull-down of 1 um empties the node, the switch gates fall with it, and the feedback
capacitors draw their charge from VDDC through the tank coil. With 3 pF this had ended within
about 100 ns, with 16 pF it took three times as long. The pull-down is now 10 um wide, and
VGB is down within 20 ns. A standalone deck at tt and code 15 (a burst, then PD, 300 ns, not
kept) gave 2.5 uA at 100 ns after PD, against 12.8 uA before the change. The system bench
(``signoff sim signoff/nipox.toml system --corner tt``) now reads 0.92 uA, and the powerdown
bench at ff_hot still reads 2.56 uA.

Settling figure that could not see a slow tail
----------------------------------------------

The trim bench judged every figure over 40 to 60 ns of each 60 ns burst, and a drift taken
between two windows of such a record moves by only a small share of a node's amplitude when
its time constant is near 200 ns. The trim bench now runs the chosen code once more as a
150 ns packet. Output power, efficiency and the frequency error come from 130 to 150 ns of
that packet, and drift_mhz compares its frequency over 25 to 40 ns with 130 to 150 ns. The
own row trim_settling holds drift_mhz to 0.25 MHz, the drift that the frequency plan allows
after the start-up window. The 1 us records of ``make settle`` stay the measure of the value
that a long packet keeps, and this row is the part of it that CI can afford.

With the circuits of main at 1f278e2 and the present benches,
``signoff sim signoff/nipox.toml trim --corner tt`` gave drift_mhz = 2.21 MHz (code 17,
2.43785 GHz over 25 to 40 ns, 2.43564 GHz over 130 to 150 ns), so the row fails there as
it must. On main at 076a41c it gave 0.37 MHz (2.43800 and 2.43763 GHz), still above the row,
and the frequency error of the packet was 2.37 MHz against 2.23 MHz in the trim window.

Bias rail for the cascode divider
---------------------------------

The VCAS divider now hangs from an internal rail near 1.40 V instead of VDDB. The rail is
held by nipox_rail in nipox_bias. Its reference is a unit of the replica feed into a
res_high_po resistor over a thick nfet diode, so the rising drop across the resistor offsets
the falling diode voltage. A thick nfet pair compares the divided rail with it, and the
reference side drives the diode of a pass mirror of forty. A pfet source takes 125 uA of
that side's current past the diode, so the gate node has several times the gain of a plain
diode load while its pole stays far above the loop's unity gain. About 70 pF of thick gate
oxide on the rail is the dominant pole and carries the cascode turn-on.

Three changes keep the rail still when the core turns on. The VCAS decoupling returns to
the rail, so closing the switch moves its charge between two plates of the same node
instead of drawing it from the rail. A copy of the divider's bottom leg loads the rail while
the core is off and is switched off as the divider is switched on, so the regulator sees the
same load in standby and in a burst. The switch is a thin pfet on the rail, driven by a thin
inverter on the rail; no terminal of either can see more than the rail. What the rail still
supplies at the enable edge is the charge of the cascode gates, about 4 pC.

The first loop used a plain diode load on the pass mirror. In standby the rail carried only
its feedback divider, so the pair stood far off balance, the rail sat 0.2 V above its
burst level, and after the enable edge it fell back over several hundred ns (a standalone
deck of nipox_ref, nipox_bias, nipox_osc and nipox_coils at tt, core_on at 1 us, 20 ps
steps, not kept). With the steered load and the boosted gate node, and with the 1 mm
cascodes of that time, the same deck gave a dip of 46 mV at tt and 38 mV at ss_cold after
core_on, and the rail was back within 4 mV at 25 ns at tt and within 1 mV at ss_cold. The
cascode gates have since doubled, so the dip is larger now and has not been run again.

The loop is broken at the feedback divider by 1 H and 1 F in benches/rail_loop.sp, with the
real divider, its copy and the cascode gates of nipox_osc as load. Its figures are given
under the reference entry below.

Slow VCAS behind the rail
-------------------------

A thin pfet of 210 um and a 20 ohm top leg brought VCAS to 53 % of its final value 1.5 ns
after core_on at ss_cold (the standalone deck above), because the switch and the leg
charge 8.3 pF and the cascode gates. The switch is now 420 um and the top leg 10 ohm. The
startup bench (``signoff sim signoff/nipox.toml startup --corner C``), which times both
edges from EN, gives t_vcas_ns 1.67 against t_footer_ns 0.86 at tt, and 3.76 against 2.81 at
ss_cold. At ss_cold most of this is the logic's delay to core_on, which the footer shares,
and VCAS follows the footer by 0.95 ns. The 1.5 ns from EN is still missed at ss_cold, as
it was before the rail (2.9 ns).

Reference that follows VDDB
---------------------------

Bursts at code 17 (a standalone deck built with nipox/sim.py's macro_deck, 60 ns, 2 ps,
frequency over 40 to 60 ns, not kept) moved the rail from 1.392 V at VDDB 1.62 V to
1.467 V at 1.98 V at tt, and the frequency by -0.078 MHz/mV. The feedback held the divided
rail within 6 mV of the reference, but the reference itself moved from 1.075 to 1.129 V
(operating points of benches/rail_loop.sp at both supply ends). Its pfet source from the
replica feed and IREF both follow VDDB.

A source four times as long took 20 mV of the movement away, and its lower current put the
reference at 1.00 V, where the thick input pair has no headroom and the divided rail stood
15 mV off. With a longer reference resistor the reference is back at 1.05 V at tt, and it
still rises by 44 mV over the VDDB range, because IREF rises by about 7 %. A path of about
100 kohm from VDDB into the feedback node now cancels that rise. It is opened in power-down
by a thick pfet on REF_OFF. The rail then moves by 25 mV at tt, 16 mV at ss_cold, 32 mV at
ss_hot and 42 mV at ff_hot_lv over VDDB 1.62 to 1.98 V, against 66 mV at tt before, and sits
at 1.36 to 1.42 V over the corners. At ss_cold and ff_hot_lv the divided rail stands 11 to
15 mV from the reference, the static error of a loop gain near 25 dB.

A pass device of 800 um left the same 15 mV error at ss_cold and VDDB 1.62 V, so it is now
1200 um with its diode at 30 um. The phase margin with the divider on is then 57.3 degrees
at tt, 70.5 at ss_cold, 61.8 at ss_hot, 53.1 at ff_hot and 60.8 at ff_hot_lv (54.0 or more
with it off), and the unity-gain frequency is 14 to 22 MHz
(``signoff sim signoff/nipox.toml rail_loop --corner C``).

Drain efficiency at the rail's VCAS
-----------------------------------

With the landed 1 mm cascodes, VCAS from the rail (1.41 V at ss_hot, against 1.54 V before)
gave 5.29 dBm and 14.5 % at ss_hot (``signoff sim signoff/nipox.toml trim --corner
ss_hot``), and 7.93 dBm and 20.6 % at tt and code 17 (a standalone burst as above).
Attempts at ss_hot and code 13, each a standalone burst with the power split over 40 to
60 ns:

- cascodes of 2 mm: 7.65 dBm and 19.0 %, and 9.87 dBm and 24.9 % at tt and code 17;
- cascodes of 2 mm and switches of 600 um: 8.51 dBm and 20.0 %. Of 35.5 mW from VDDC the
  stack took 20.6 mW, the output branch 8.9 mW, the tank coil 4.2 mW and the bank 0.9 mW;
- feedback capacitors of 32 um instead of 24 um on top: 20.5 %;
- gate bias lowered by a wider replica (12, 16 and 24 units instead of 8, with switches of
  600 and 800 um): 20.0 % and 20.2 %, and with 24 units the core did not start within 60 ns;
- output coils of 3.2 nH (heavier load): 17.2 %; of 5 nH (lighter load): 19.1 %; output
  capacitors of 34 um: 16.6 %.

The drain swings nearly sinusoidally between 0.29 and 1.92 V at ss_hot, and the switch gate
between 0.33 and 1.35 V around VGB 0.85 V, so each switch conducts for most of the period.
The DC current is about 1.4 times the fundamental, close to class A, and neither the load
nor the feedback ratio changes that. A shorter conduction angle needs a lower gate bias once
the amplitude has grown, while start-up needs the present one. The second attempt is kept
(cascodes of 2 mm, switches of 600 um). The trim bench then gives 10.55 dBm and 27.2 % at
tt, 9.32 dBm and 26.3 % at ss_cold, 8.85 dBm and 22.5 % at ss_hot, 11.26 dBm and 26.3 % at
ff_hot and 9.82 dBm and 24.5 % at ff_hot_lv, all at code 0, because the larger cascodes
put every code below 2.440 GHz. Output power is above 8 dBm at every corner. Drain
efficiency stays under 28 % at every corner after three recorded attempts.

Fixed capacitance gate pumped by the swing
------------------------------------------

The gate of the fixed tank capacitance sat between an 8.8 pF MIM capacitor and a thick pfet
of 1.25 pF and was biased from VDDB through 3.6 kohm. The swing moved its mean by about
40 mV as the burst grew, and it came back with a time constant of about 36 ns at about
0.03 MHz/mV. A 1.4 kohm resistor, the attempt recorded in the entry above, shortened the
tail but raised the code-0 shift of the burst bench at ff_hot.

The fixed capacitance is now a thick pfet whose gate is the drain itself, with its source,
drain and n-well on VSS. The tank coil holds the mean of the drain at VDDC, so no node of
this capacitor has a level that the swing can move and nothing has to recover. The drain
swings from about 0.15 V to 2.5 V, and the device is in accumulation above about 0.5 V,
where it gives 97 % of its accumulated capacitance at tt and 85 % at ff and 85 C
(a C-V sweep of one device at 1 GHz). Its accumulated capacitance moves by under 0.5 %
between ss at -40 C and ff at 85 C, and the cap corners of the kit do not reach it. The
same sweep of the MIM and thick pfet pair would have moved by the MIM's 11 % area term in
a crossing.

A 300 ns record at tt and code 17 with a 4 ps step (a standalone deck built with
``nipox.sim.macro_deck``, not kept) then gave the frequency 0.33 MHz above its value at
300 ns over 25 to 30 ns, 0.15 MHz over 30 to 35 ns and 0.04 MHz over 40 to 45 ns,
against 0.55, 0.26 and 0.13 MHz before.

Varactor gate with a 7 ns tail
------------------------------

In the same record the varactor gate held 15 mV above its final level at 10 ns and came
back with a time constant of about 7 ns, because its 20 kohm bias resistor works against
the coupling capacitor and up to 0.7 pF of inverted varactor. The resistor is now about
5 kohm. The gate is then settled within 0.3 mV by 15 ns, and its loss is about 25 uW a
side at the 0.35 V swing. The frequency over 25 to 30 ns lies 0.28 MHz above its value at
120 ns (same deck, 120 ns record).

What is left follows the mean of the switch gates, which sat 6.8, 2.9, 1.3 and 0.6 mV below
its final level over 10 to 15, 15 to 20, 20 to 25 and 25 to 30 ns, at about 0.47 MHz per mV.
Its time constant of 5 to 7 ns comes from VGB (250 ohm and 16 pF behind the replica) and
from the gate bias resistors, so the 0.25 MHz aim at 25 ns is still missed by about
0.1 MHz at tt. VCAS stayed within 0.07 mV of its final level from 10 ns on.

Frequency plan after the larger switches and cascodes
-----------------------------------------------------

With the switches at 600 um and the cascodes at 2 mm, the fixed capacitance of 1.05 pF
and a centring device of 20 um, and the wire-load estimates taken out of the schematic,
60 ns bursts at tt (a scratch command bench on ``nipox.tester``, frequency over 40 to
60 ns, not kept) gave 2.3296 GHz at code 0, 2.1973 GHz at code 15 and 2.0573 GHz at
code 31: the tank held about 0.5 pF a side too much. The fixed capacitance is now three
units (0.63 pF) and the centring device 10 um. With the bank unit's plates at 3.2 um the
same bursts gave 2.5568, 2.4370 and 2.3132 GHz at tt, but the step between codes 7 and 8,
where ss_hot meets 2.440 GHz, was near 11 MHz (2.5049 to 2.2046 GHz over the 31 codes).
With plates of 3.0 um the bursts give 2.5581 GHz at code 0 and 2.3471 GHz at code 31 at
tt, 2.4541 and 2.4475 GHz at codes 15 and 16 (6.6 MHz), and at ss_hot 2.5063 and
2.2453 GHz at the ends and 2.4470 and 2.4387 GHz at codes 7 and 8 (8.4 MHz).

Rail dip at the enable edge
---------------------------

The trim bench at tt and code 17 (``signoff sim signoff/nipox.toml trim --corner tt``) gave
drift_mhz 0.53, with the packet at 2.44018 GHz over 25 to 40 ns and 2.44071 GHz over 130
to 150 ns. A 150 ns record of the same burst with the bias nodes saved (a scratch command
bench on ``nipox.sim.macro_deck``, not kept) showed the cause. The 2 mm cascode gates take
about 6 pC from the rail as the switch closes, so the rail fell from 1.376 V to 1.289 V at
3 ns after the edge. The loop brought it back over 15 ns and overshot by 6.4 mV at 22 ns,
and VCAS followed, so the frequency sat 0.9 MHz low over 25 to 30 ns and 0.3 MHz low over
30 to 40 ns.

A thin inverter on VDDC, driven by the core buffer's input, now lifts one side of 5 pF of
MIM whose other side is the rail, so the charge that the cascode gates take arrives with
them. The dip is 42 mV, VCAS is within 22 mV of its final level 3 ns after the edge
instead of 85 mV, and the overshoot is 2.3 mV. The trim bench gives drift_mhz 0.17 at tt
and 0.32 at ss_hot (``signoff sim signoff/nipox.toml trim --corner tt,ss_hot``).

Pushing from VDDC
-----------------

With the divider on the regulated rail, the pushing bench at tt on e2720f8
(``signoff sim signoff/nipox.toml pushing --corner tt``, 150 ns packets at code 17) gave
2.45005 and 2.43454 GHz at VDDB 1.62 and 1.98 V, -0.043 MHz/mV, inside the 0.05 MHz/mV
target, against -0.23 MHz/mV with the divider on VDDB. VDDC still pushes by +0.214 MHz/mV
(2.42727 and 2.45292 GHz at 1.14 and 1.26 V), about what it did before the rail.

The varactor's n-well sits on VDDC, so its threshold follows the supply. With the well on
VDDB instead (a scratch copy of the netlist, 60 ns bursts at code 17 at tt with VDDC at
1.14 and 1.26 V) the pushing was +0.206 MHz/mV, so the well explains under a twentieth of
it. The rest follows the amplitude, which scales with VDDC and moves the mean of the
nonlinear capacitances on the drains and the switch gates. The 0.05 MHz/mV target on VDDC
is missed.

Floorplan of the drawn oscillator core
--------------------------------------

nipox_osc is drawn by ``layout/nipox_osc.py`` as one flat cell of 218 by 287.06 um, mirror
symmetric about a vertical centre line, with the P half of every pair on the left. The rows
are placed from the bottom up in this order:

- the bank, 31 units and a dummy unit at each end in one row, with the bits in
  common-centroid order about the bit-0 unit at the centre, the gate buses G0 to G4 below
  and the pull buses above the resistors;
- the five bank drivers, nfets left and pfets right of the centre;
- the footer taper, nfets at the centre and pfets split into mirrored halves outside them;
- the footer, one row of 400 fingers between its gate bus and the tail bus;
- the switch pair, one row of two-finger units that alternate between M1P and M1N;
- the cascodes, two rows of islands of five two-finger units that alternate between M2P
  and M2N, each row with its own VCAS, source and drain buses;
- the bias band, with the varactors interleaved at the centre, the fixed and centring
  thick pfets outside them in one n-well on VSS, and the varactor and gate resistors at
  the ends;
- the capacitors, CF, CCV and CO side by side on each side, with their top plates strapped
  on M4 up to a 6 um bar that runs out to the margin.

DP and DN run up the left and right margins as 5 um M4 spines, which every drain bus, the
bank and the capacitor bars join. VSS and VDDC rise on M3 beside them and tie every
horizontal supply bus. The device sizes are named constants at the top of the script, so
a change of a finger count moves the rows without further edits.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - DP, DN
     - M4
     - top of the left and right spines
   * - XP, XN
     - M3
     - tab above each output capacitor
   * - VSS, VDDC, VDDB, VGB, VCAS, VTUNE, CORE_ON
     - M2
     - left end or centre of their buses
   * - C0 to C4, G0 to G4
     - M2
     - left end of their buses

Cascode row too wide for the core
---------------------------------

At 200 fingers a side the cascodes would make a single row about 367 um wide, against
196 um for the footer. They are now drawn as two equal rows. In the first attempt the
second row's VCAS bus had no connection to the first, and
``signoff extract signoff/nipox_osc.toml nipox_osc`` reported 35 nfet_g5v0d10v5 groups in
the layout against 33 in the schematic, with one net holding only the gates of two groups.
Six M3 risers now join the VCAS buses of the two rows.

Drain wiring capacitance unequal between DP and DN
--------------------------------------------------

The first extraction with two cascode rows gave 654 fF of wiring capacitance on DP and
708 fF on DN (every capacitor on the net in the netlist of
``signoff extract signoff/nipox_osc.toml nipox_osc``), because both DN buses sat next to
a VSS bus. The order of the drain buses now swaps from one row to the next, which gives
671 fF on DP and 692 fF on DN, and 665 and 686 fF in the final floorplan. The remaining
21 fF comes from the bank, where DN is the M3 bottom plate of every lower unit capacitor
and DP the top plate of every upper one. Connecting the lower capacitor with its top plate
on DN in the schematic would remove this difference.

Tank resonance lower on the extracted cell
------------------------------------------

The bench bank_osc holds the core off and finds the tank resonance at every code. At tt
it gives the figures below (``signoff sim signoff/nipox_osc.toml bank_osc --corner tt
--samples 0``, with ``--schematic`` for the first row).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Code 0
     - Code 31
     - Smallest step
     - Largest step
   * - schematic
     - 3.0110 GHz
     - 2.6993 GHz
     - 8.72 MHz
     - 11.63 MHz
   * - extracted
     - 2.4996 GHz
     - 2.3232 GHz
     - 5.23 MHz
     - 6.21 MHz

The extracted cell resonates 17 % lower at code 0 and 14 % lower at code 31. Against the
4 nH differential inductance of the tank coil alone, this is about 0.32 pF more across the
tank, or about 0.63 pF a side, as much as the whole fixed capacitance. Magic reports
4.02 pF of wiring capacitance in the cell (the figure nipox_osc.wiring_fF of
``signoff run signoff/nipox_osc.toml``), with about 665 fF on each drain. Its largest
parts on DP are listed here, and DN has the same within 21 fF. The sources named are
estimates from the geometry and the coefficients of the kit's Magic technology file.

- 190 fF to sp, from the local interconnect and M1 columns of the cascode fingers, which
  sit 0.57 um apart;
- 173 fF to VSS, mostly from the area and fringe of the M2 drain buses and the M4 spine;
- 83 fF to VCAS, from the local interconnect beside the cascode gates;
- 74 fF to DN, from the DN straps that cross the DP bus and from the two buses side by side.

The cascode sources add 144 fF between sp and sn and about 97 fF from each to the tail.
In the differential mode the couplings between the halves count twice. Most of this
capacitance sits in and beside the fingers of the 2 mm of cascode and the 600 um of
switch, so it follows the size of those devices more than the routing. The centring
device can only add capacitance, so the frequency plan must be redone on the extracted
cell before signoff/nipox.toml takes the layout.

Frequency plan on the extracted core
------------------------------------

The drawn core adds about 0.63 pF of wiring a side, as much as the whole fixed capacitance
(see the entry on the extraction shift above). A 60 ns burst at tt and code 0 with the
extracted core in place of the schematic (the scratch bench of the entry on the frequency
plan, with nipox_osc given its layout) ran at 2.2214 GHz against 2.5581 GHz on the
schematic, so no code could reach 2.440 GHz. The three thick pfets of fixed capacitance
are gone from the schematic and the layout, and the centring device is 1 um wide. The
wiring, which extraction gives as fixed capacitors, is now the corner-stable part of the
tank. The same bursts on the new extraction give 2.5311 GHz at code 0, 2.4447 GHz at
code 15 and 2.3524 GHz at code 31 at tt, with 29.6 % drain efficiency at code 15, so a tt
part lands at code 15 or 16.

Magic writes each finger as its own transistor, and a burst ran seven times slower on
that netlist (11 minutes against 1.5). layout/merge_fingers.py merges fingers that share
model, size and nets into one device with m, averages their diffusion, and keeps every
wiring capacitor. ``make extract`` writes that netlist, and signoff/nipox.toml names it
as nipox_osc's extraction, which the sign-off run checks against the schematic and against
Magic's capacitance. A burst on it takes about as long as on the schematic.

Charge of the node between switch and cascode
---------------------------------------------

A burst at ss_hot and code 7 with the device currents saved (a scratch command bench on
``nipox.sim.macro_deck``, 60 ns, figures over 40 to 60 ns, not kept) gave 8.31 dBm and
21.5 % from 31.5 mW. Each cascode M2 dissipated 6.17 mW, each switch M1 2.02 mW and the
footer 0.82 mW. Folded over one period, 4.27 mW of the cascode's 6.17 mW falls in the half
in which the drain rises. M1 is off there, but M2 still carries 2 to 11 mA, because it
charges the node between M1 and M2 back up towards VCAS less its threshold, from 0.08 V to
0.54 V. That node holds about 2.9 pF, mostly the gate-source capacitance of the 2 mm thick
cascode, and M1 empties it again at the next turn-on. The cascode's current reaches the tank
20 degrees late (its fundamental 160 degrees from the drain instead of 180) and only 1.17
times the DC current. The gate swing itself was within 4 degrees of the drain's opposite
phase, so the loss is the cascode's, not the conduction angle's.

The same bench with one change each, at ss_hot and code 7:

- VGB held by an ideal source from 20 ns: 21.8 % and 7.72 dBm at 0.75 V (2.502 GHz), 20.3 %
  and 6.48 dBm at 0.65 V (2.556 GHz), and at 0.55 V the oscillation died. A lower gate bias
  shortens the conduction but leaves the cascode's charge, and costs power;
- VCAS held by an ideal source from 20 ns: 24.8 % and 9.40 dBm at 1.50 V (2.409 GHz),
  25.5 % at 1.60 V and 25.6 % at 1.80 V. The cascode's larger overdrive lowers the drain
  trough from 0.23 to 0.19 V and raises the drain's fundamental from 0.84 to 1.06 V;
- gate bias resistors of about 350 and 700 ohm for an earlier turn-off: 21.1 and 21.4 %;
- the cascode gates split and driven from the opposite drain through 1 or 2 pF and about
  350 ohm: 16.9 and 19.3 %, at 2.00 and 1.80 GHz, because the coupling adds more drain
  capacitance than the frequency plan holds. Taken back;
- cascodes of 1.4 mm: 18.9 % at 2.615 GHz.

VCAS is therefore raised by raising the rail. The rail's reference resistor is now longer,
so that the reference climbs with temperature and the hot corners, where the efficiency is
lowest, get the higher rail, and the feedback resistor and the line path are shorter, so
that the level sits near 1.49 V and still moves little with VDDB. Operating points of the
bias with the core on (a scratch deck, not kept) give the rail as follows.

+-----------+-----------+-----------+-----------+
| Corner    | VDDB 1.62 | VDDB 1.80 | VDDB 1.98 |
+===========+===========+===========+===========+
| tt        | 1.465     | 1.483     | 1.491     |
+-----------+-----------+-----------+-----------+
| ss_cold   | 1.484     | 1.497     | 1.498     |
+-----------+-----------+-----------+-----------+
| ss_hot    | 1.499     | 1.522     | 1.535     |
+-----------+-----------+-----------+-----------+
| ff_hot    | 1.502     | 1.532     | 1.552     |
+-----------+-----------+-----------+-----------+
| ff_hot_lv | 1.499     | 1.529     | 1.549     |
+-----------+-----------+-----------+-----------+

Before, the rail sat at 1.359 to 1.413 V at VDDB 1.62 V and moved by 18 to 40 mV over the
VDDB range, against 14 to 50 mV now. With only the feedback resistor longer (l of 20 um)
the rail reached 1.482 V at ss_hot but 1.535 V at ss_cold and VDDB 1.62 V, 85 mV under the
supply, so that version was taken back. The pass device still regulates at ss_cold and
VDDB 1.62 V, 136 mV under the supply. The loop's phase margin with the divider on is 59.4
degrees at tt, 70.6 at ss_cold, 67.1 at ss_hot, 58.1 at ff_hot and 73.5 at ff_hot_lv (57.5
or more with it off), and its low-frequency gain falls to 17.3 dB at ff_hot_lv
(``signoff sim signoff/nipox.toml rail_loop --corner C``).

With the new rail the burst at ss_hot and code 7 gives 24.3 % and 9.31 dBm at 2.406 GHz,
at tt and code 15 28.5 %, and at ff_hot_lv and code 0 25.8 %. Further changes on top, at
ss_hot and code 7:

- footer of 3 mm instead of 2 mm: 24.8 % and 9.51 dBm, the tail's mean falls from 30 to
  20 mV and the footer's loss from 1.11 to 0.78 mW. Kept;
- replica of 12 units (VGB 0.813 V instead of 0.852 V): 24.3 % at 2.425 GHz. Taken back;
- feedback capacitors of 28 um: 24.6 % at 2.376 GHz, with the gate peak 0.17 V higher.
  Taken back, because it needs another 30 MHz of centring and thin-oxide margin;
- cascodes of 1.6 and 2.4 mm: 23.3 % at 2.519 GHz and 24.8 % at 2.304 GHz, no gain once the
  frequency is counted (efficiency rises by about 0.01 % per MHz across the bank);
- VCAS decoupling of twice the area: 24.4 %. Taken back.

The higher VCAS lowers the frequency by about 0.29 MHz per mV of rail, so the centring
devices are now 3 um instead of 10 um, and a typical part lands at code 16.

The trim bench (``signoff sim signoff/nipox.toml trim --corner C``) then gives:

+-----------+------+----------+-----------+---------+-----------+----------+
| Corner    | Code | Error    | Power     | Eff.    | Drift     | Step     |
+===========+======+==========+===========+=========+===========+==========+
| tt        | 16   | 2.48 MHz | 10.83 dBm | 28.8 %  | 0.351 MHz | 6.19 MHz |
+-----------+------+----------+-----------+---------+-----------+----------+
| ss_cold   | 15   | 0.89 MHz | 10.26 dBm | 29.8 %  | 0.532 MHz | 7.11 MHz |
+-----------+------+----------+-----------+---------+-----------+----------+
| ss_hot    | 5    | 1.28 MHz | 9.48 dBm  | 24.9 %  | 0.545 MHz | 7.65 MHz |
+-----------+------+----------+-----------+---------+-----------+----------+
| ff_hot    | 13   | 0.19 MHz | 11.36 dBm | 27.5 %  | 0.202 MHz | 5.55 MHz |
+-----------+------+----------+-----------+---------+-----------+----------+
| ff_hot_lv | 10   | 1.73 MHz | 10.16 dBm | 26.0 %  | 0.748 MHz | 5.56 MHz |
+-----------+------+----------+-----------+---------+-----------+----------+

The same bench on main at ae782c6 gave 21.4 % and 8.29 dBm at ss_hot (code 8) and 26.5 % and
10.10 dBm at tt (code 17), with drift_mhz 0.449 and 0.526 MHz. The DC power at tt is
43.8 mW. The start-up bench gives 6.22 and 7.22 ns at ss_cold and 2.96 and 3.33 ns at ff_hot
for codes 0 and 31 (``signoff sim signoff/nipox.toml startup --corner C``). The larger footer
reaches 90 % of its gate swing 3.18 ns after EN at ss_cold, against 2.81 ns before, and VCAS
3.38 ns after EN. The stress bench at ff_hot gives at most 1.642 V on thin oxide and 2.693 V
on thick oxide (``signoff sim signoff/nipox.toml stress --corner ff_hot``).

Drain efficiency still falls short of 28 % at ss_hot and ff_hot_lv. What is left is mostly
the cascode's charge, which at ss_hot and code 7 still costs 3.8 mW a side while the drain
rises. Moving that charge without the frequency plan's drain capacitance needs a cascode
gate that follows the switch gate at little extra load, which the present cell cannot give.

The drift row still fails, as it did on main. A 150 ns burst at ss_hot and code 5 (the
scratch bench above) shows its cause. The rail falls 10 mV below its final level at 15 to
20 ns, stands 2.8 mV above it over 25 to 35 ns and comes back with a time constant of about
10 ns, and the frequency follows at about 0.29 MHz per mV (2.44093 GHz over 25 to 30 ns
against 2.44128 GHz over 130 to 150 ns).
On main at ae782c6 the trim bench at ff_hot_lv gave drift_mhz 1.113 MHz with 24.0 % and
9.37 dBm (code 16), so the higher rail lowers the drift there and raises it at ss_hot.

Half the rail capacitance (60 units instead of 120) raised the loop's unity-gain frequency
to 23 MHz at ss_hot and lowered its phase margin to 49.2 degrees at tt and 48.9 at ff_hot.
In the 150 ns burst at ss_hot the rail then stood 13 mV high at 15 to 20 ns and 3 mV low at
35 to 40 ns, and the drift over the trim windows fell from 0.545 to 0.366 MHz, still above
the row. It was taken back, because the rail rings and the margin to the 45 degree row is
small.

Pushing grows with the higher rail. At ff_hot_lv the pushing bench
(``signoff sim signoff/nipox.toml pushing --corner ff_hot_lv``) gives 0.344 MHz/mV on VDDC
and 0.085 MHz/mV on VDDB at code 10 (2.44173 GHz at VDDC 1.14 V and VDDB 1.62 V, 2.48296 GHz
at VDDC 1.26 V, 2.41102 GHz at VDDB 1.98 V), against 0.268 and 0.066 MHz/mV on main at
ae782c6 (code 16). Both are above the 0.05 MHz/mV of the plan, before and after.

Frequency plan after the higher rail
------------------------------------

The rail near 1.49 V lowered the frequency by about 40 MHz. On the extracted core the
60 ns bursts at tt gave 2.4890 GHz at code 0, 2.4095 GHz at code 15 and 2.3254 GHz at
code 31, so ss_hot could not have reached 2.460 GHz at code 0. The tank coil is now
3.8 nH for the differential mode instead of 4.0 nH, and the bank's plates are 3.3 um, so
that the range covers more of the spread. The trim bench on the extracted core
(``signoff sim signoff/nipox.toml trim --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lv``) then
gave codes 14, 13, 3, 12 and 9, and code 0 at ss_hot at 2.4625 GHz, only 2.5 MHz above the
own row. The coil is now 3.74 nH, which moves every code up by about 20 MHz. Its series
resistance follows, so that Q stays 10 at 2.44 GHz.

Supply current after power-down
-------------------------------

The system bench at tt on 9be961e (``.ci/run``) failed its power-down check with 5.07 uA,
taken over 90 to 190 ns after PD. A scratch record of a burst at code 15 with PD 10 ns
after EN fell (a command bench on ``nipox.sim.macro_deck``, not kept) showed the pass
device of the rail still conducting 30 ns after PD. Its gate, 1.2 mm of thick pfet, was
pulled up by a 1 um device, so the pass device fed the rail while the rail's 5 um
pull-down emptied it. The pull-up is now 10 um, the rail's pull-down 10 um and the feed's
pull-up 5 um. The gate is at 1.78 V within 30 ns of PD instead of 1.19 V, and the supply
current over 100 to 200 ns after PD fell from about 4.6 uA to about 1.7 uA in the same
record. The powerdown bench at ff_hot gives 3.06 uA
(``signoff sim signoff/nipox.toml powerdown --corner ff_hot``).

Repeat burst after a short gap
------------------------------

The burst bench (``.ci/run`` on 9be961e) failed at ss_cold and ff_hot_lv, where a code-0
burst 20 ns after a code-31 burst ran 3.99 MHz above and 2.66 MHz below the first code-0
burst over 11 to 19 ns after its enable edge, against 2 MHz. A copy of the bench with the
rail, VCAS and the kick node saved, at ss_cold, showed the cause. As the core turns off,
VCAS is pulled to ground, so its decoupling, returned to the rail, takes about 12 pC from
the rail, and the kick capacitor takes back its 6 pC. The rail fell to 1.30 V and still
sat at 1.367 V when the third burst began, against 1.485 V before the first.

Without the kick capacitor (a scratch copy, the same bench) the repeat burst held
(+1.43 MHz at ss_cold and -0.91 MHz at ff_hot_lv), but the first burst at ss_cold was not
settled over 12 to 20 ns, and both varactor shifts came out negative (-7.97 and
-23.50 MHz). The kick was kept on 70de338, and function_corners stayed on the pending
list. The next section gives the fix.

Charge of the cascode gates at the enable edges
-----------------------------------------------

Two scratch decks on the extracted core, not kept, measured each change below at ss_cold
and ff_hot_lv, the two corners where the burst row and the settling row failed. The first
is the burst bench cut to 130 ns (a code-0 burst at 1 ns, a code-31 burst at 61 ns and a
code-0 burst at 106 ns, 20 ns after the second ended), with the rail, VCAS, the kick node
and the pass-device gate saved; "repeat" is the third burst's frequency over 11 to 19 ns
after its enable edge less the first burst's, as the burst bench reads it (within 2 MHz
needed). The second is one 150 ns packet at code 15; "drift" is its frequency over 25 to
41 ns less that over 130 to 151 ns (within 0.25 MHz wanted). On the sources of 70de338 they
read:

+-------------------------------------------------+-----------------+-----------------+
| Change                                          | ss_cold         | ff_hot_lv       |
|                                                 | repeat / drift  | repeat / drift  |
+=================================================+=================+=================+
| 70de338 (decoupling returned to the rail, kick  | +3.91 / not run | -2.69 / not run |
| of 5 pF on the rail)                            |                 |                 |
+-------------------------------------------------+-----------------+-----------------+
| 1. decoupling held by a switch and returned to  | +0.46 / -0.64   | -1.19 / -0.41   |
|    ground                                       |                 |                 |
+-------------------------------------------------+-----------------+-----------------+
| 2. as 1, kick driver of 224 um instead of 56 um | +1.27 / +0.38   | -0.71 / -0.44   |
+-------------------------------------------------+-----------------+-----------------+
| 3. as 2, kick of 7.5 pF and a 336 um driver     | +4.80 / +0.10   | -1.09 / -0.22   |
+-------------------------------------------------+-----------------+-----------------+
| 4. as 2, 1.8 pF from the rail to the pass gate  | not run / +0.44 | not run / -1.05 |
+-------------------------------------------------+-----------------+-----------------+
| 5. as 1, flying capacitor of 12 pF, 28 um       | +20.19 / -1.03  | +0.02 / -0.06   |
|    precharge devices                            |                 |                 |
+-------------------------------------------------+-----------------+-----------------+
| 6. as 5, 280 um precharge devices, kick driver  | +0.97 / -0.05   | -0.60 / -0.21   |
|    of 1 mm behind a taper                       |                 |                 |
+-------------------------------------------------+-----------------+-----------------+
| 7. as 6, a third precharge device on core_buf   | +9.70 / -0.06   | -0.71 / -0.28   |
+-------------------------------------------------+-----------------+-----------------+
| 8. as 6, plate switch of 630 um, weak on_r fall | +2.44 / -0.12   | -0.71 / -0.00   |
+-------------------------------------------------+-----------------+-----------------+
| 9. as 8, on_r pull-down of 3 um, 420 um         | +0.42 / -0.09   | -1.02 / +0.03   |
|    precharge devices (kept)                     |                 |                 |
+-------------------------------------------------+-----------------+-----------------+

The cause, read from the saved nodes. VCAS and its 8.3 pF of decoupling were returned to
the rail, so at each turn-off, as VCAS fell, the decoupling took about 12 pC from the rail,
and the kick capacitor, whose lower plate fell with the core's enable, took back its 6 pC.
The rail's loop brings back such a loss with a time constant of tens of ns at ss_cold,
where the pass device has little overdrive at VDDB 1.62 V and its gate moved by only
90 mV, so a burst 20 ns later ran on a rail 87 mV low.
Holding the decoupling behind a switch while the core is off (change 1) removed the 12 pC
from the turn-off edge. The kick was then the only charge moved at turn-off, and any kick
large enough to cover the gates' charge at turn-on (change 3) gave as much back at
turn-off. At ss_cold the 56 um kick driver also needed about 15 ns to lift 5 pF, so the
rail first fell by 60 mV and then overshot as the kick arrived late, and the overshoot
decayed over the drift row's first window. A capacitor from the rail to the pass gate (change
4) lowered the loop's unity-gain frequency from 18.5 to 12.4 MHz at tt and made the drift
worse; it was taken back.

The kept circuit (change 9) takes the cascode gates' charge from VDDC instead of the rail.
A flying capacitor of 12 pF is charged to VDDC while the core is off. At turn-on a switch
ties its upper plate to the rail, and then its lower plate is lifted from ground to VDDC,
so about Ck (2 VDDC - rail), 9.6 pC at VDDC 1.14 V, flows into the rail. At turn-off the
switch opens before the lower plate falls, and the plate is charged again from VDDC, so
the rail gives nothing back. The order of the edges sets how well it works: the
precharge device must be open before the kick starts, or the kick flows back into VDDC
(change 7 tried a third series device to open it earlier, and the plate then reached only
0.68 V in a 20 ns gap at ss_cold); the plate switch must be wide, or at ff the kick's edge
lifts the plate above on_r by more than a threshold and the precharge device conducts
backwards (change 8); and the precharge devices must be wide enough to recharge 12 pF
within a 20 ns gap at ss_cold (changes 5 and 8 reached 0.44 and 0.89 V). Thin devices
serve, because the plate never leaves the range from VDDC to the rail.

Power-down after a burst
------------------------

The system bench at tt in ``.ci/run`` on 5397cc1 failed its power-down check with 78.2 uA
over 90 to 190 ns after PD (code 13), while the powerdown bench, which starts in
power-down, read 3.04 uA at ff_hot on the same sources. A scratch command bench (a burst at
code 15 from 1100 to 1140 ns after PD released, PD again at 1150 ns, the cascode nodes
saved; not kept) showed the cause. In power-down the NOR parks the kick node at VDDC, and
the flying plate, tied to the rail through its switch, falls with the rail. The rail
carries 70 pF of thick oxide and falls through the divider's copy leg over about 200 ns,
so as it fell the capacitor was charged from VDDC through the kick driver: 185 uA over
50 to 100 ns after PD and 60 uA over 100 to 200 ns.

Fix, in two steps on the same scratch bench. A thick nfet on ref_off now grounds the plate
at power-down, so the capacitor takes its charge within the first 50 ns; VDDC then drew
8.5 uA over 50 to 100 ns and 1.6 uA over 100 to 200 ns. But at the end of power-down the
kick fell before the precharge had lifted the plate, and the plate went 0.57 V below
ground, held there only by the new device's drain junction. The NOR now sees the end of
power-down through 45 kohm and 0.45 pF (about 25 ns), while a thick nfet on ref_off lifts
that input within a few ns at the start, and the NOR's pull-down is 3 um instead of 1 um.
The plate then stays within 2 mV of ground at the release, and over 90 to 190 ns after PD
the record reads 2.3 uA from VDDC and 2.0 uA from VDDB. The bursts themselves do not see
the change: the delayed input is steady while the reference runs. On 7435a47 the system
bench at tt (``signoff sim signoff/nipox.toml system --corner tt``) passes at code 13 with
4.31 uA, and the powerdown bench at ff_hot reads 3.04 uA. About 2 uA of the system figure
is a tail that decays to 0.6 uA by 250 ns after PD, half of it from VDDB; it has not been
run down.

Crossings on the extracted core
-------------------------------

``make crossings`` ran the trim bench on 9be961e at the nine crossings of
benches/crossings.toml, on the extracted core, beside other runs that shared the machine.
Four crossings finished there, and five ran past the bench's 40 minutes, so that record
was incomplete. The target ran again, whole, on 302d588 (flying capacitor, the same core
and bank), with nothing else on the machine; its figures:

+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| Crossing       | Code 0 (GHz) | Code 31 (GHz) | Trimmed code and error    | Drift     | Eff. (%)  | Start-up   |
|                |              |               |                           | (MHz)     |           | (ns)       |
+================+==============+===============+===========================+===========+===========+============+
| ss_cold_hv     | 2.5694       | 2.3240        | 16, 0.93 MHz              | 1.126     | 33.1      | 3.13       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| ss_hot_hv      | 2.4903       | 2.2395        | 6, 1.38 MHz               | 0.824     | 27.8      | 2.95       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| ff_cold_hv     | 2.6270       | 2.4486        | 31, 8.54 MHz, flagged     | 0.264     | 35.7      | 2.10       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| ff_cold_lv     | 2.6048       | 2.4297        | 29, 0.69 MHz              | 0.062     | 34.3      | 2.66       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| ff_hot_caphigh | 2.5141       | 2.2562        | 9, 2.18 MHz               | 1.467     | 28.1      | 3.51       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| ss_cold_caplow | 2.5909       | 2.4215        | 28, 2.38 MHz              | 0.029     | 32.6      | 5.04       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| ss_hot_caplow  | 2.4869       | 2.3136        | 8, 2.54 MHz               | 0.390     | 26.7      | 3.18       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| tt_hv          | 2.5537       | 2.3442        | 17, 3.00 MHz              | 0.582     | 31.1      | 2.67       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+
| tt_lv          | 2.5322       | 2.3261        | 14, 1.71 MHz              | 0.067     | 29.7      | 3.49       |
+----------------+--------------+---------------+---------------------------+-----------+-----------+------------+

Start-up is the worst of codes 0 and 31. Output power is at least 10.10 dBm (ss_hot_caplow).
Code 0 reaches 2.460 GHz at every crossing, with 27 MHz to spare at ss_hot with res and
cap low. Code 31 misses the 2.420 GHz own row at the three cold crossings with fast
devices or low capacitance (ff_cold_hv, ff_cold_lv and ss_cold_caplow), and at ff, -40 C
and the high supplies no code lies within 6 MHz. Cold raises the frequency by about
100 MHz against ff_hot at code 31, more than the bank's range has to spare, so the range
must grow or the temperature spread come down. The drift row's 0.25 MHz is missed at six
crossings, worst 1.47 MHz at ff_hot_caphigh, and the four crossings at the high supplies
are among them. A scratch 150 ns packet at code 15 at tt with VDDC 1.26 V and VDDB 1.98 V
(on 7435a47, not kept) reads 0.496 MHz. Its rail is 15 mV above its final value 3 ns after
the enable edge, because the flying capacitor's charge grows with VDDC, and is within 2 mV
of it from 26 ns on, while the frequency over 4 ns windows still wanders by about 0.3 MHz.
The cause is not yet found. Both misses are on the pending list.

Mismatch runs the trim bench with five fixed seeds on the extracted core:
``signoff sim benches/crossings.toml trim --corner tt --samples 5 -j 3`` on 302d588 and
``signoff sim benches/crossings.toml trim --corner ss_hot --samples 5 -j 3`` on 7435a47.

+-------------+-------+--------------+---------------+-------------+--------------+------------+
| Sample      | Code  | Code 0 (GHz) | Code 31 (GHz) | Error (MHz) | Drift (MHz)  | Eff. (%)   |
+=============+=======+==============+===============+=============+==============+============+
| tt 1        | 14    | 2.5370       | 2.3310        | 2.45        | 0.169        |            |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| tt 2        | 13    | 2.5263       | 2.3216        | 0.94        | 0.085        |            |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| tt 3        | 17    | 2.5574       | 2.3470        | 0.62        | 0.341        |            |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| tt 4        | 11    | 2.5108       | 2.3114        | 1.32        | 0.113        |            |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| tt 5        | 15    | 2.5426       | 2.3341        | 0.21        | 0.180        |            |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| ss_hot 1    | 0     | 2.4375       | 2.1993        | 2.61        | 0.671        | 27.5       |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| ss_hot 2    | 3     | 2.4640       | 2.2191        | 0.89        | 0.398        | 26.7       |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| ss_hot 3    | 1     | 2.4513       | 2.2102        | 3.76        | 0.361        | 27.3       |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| ss_hot 4    | 6     | 2.4885       | 2.2314        | 0.06        | 0.304        | 25.5       |
+-------------+-------+--------------+---------------+-------------+--------------+------------+
| ss_hot 5    | 4     | 2.4706       | 2.2209        | 0.78        | 0.282        | 26.4       |
+-------------+-------+--------------+---------------+-------------+--------------+------------+

Every sample trims within the 6 MHz row, worst 3.76 MHz (ss_hot 3), and the trim passes
all ten. Mismatch moves code 0 by a standard deviation of about 19 MHz at ss_hot, so two of
the five samples there miss the 2.460 GHz reach (2.4375 and 2.4513 GHz) and sample 1 cannot
reach 2.440 GHz at all. The drift row's 0.25 MHz is missed by every ss_hot sample and by
tt 3. With the cold fast crossings above, the spread of code 0 and code 31 over corners,
crossings and mismatch is wider than the bank's range, so both ends need a wider range or
a smaller spread. Both misses are on the pending list.

Long records
------------

``make settle`` on 364ef79 records one 1 us packet at each locked corner's trimmed code and
reads the frequency in windows from 25 ns to the end against its value over the last
window. The worst offset after 25 ns was 0.315 MHz at tt (code 15), 0.113 at ss_cold
(code 14), 0.321 at ss_hot (code 4) and 0.255 at ff_hot (code 14), each worst at 25 to
35 ns, against the 0.25 MHz target. ff_hot_lv ran past the bench's 90 minutes there while
other runs shared the machine; ``signoff sim signoff/nipox.toml settle --corner ff_hot_lv``
on 7435a47 gives 0.159 MHz (code 10, worst at 35 ns). The three misses are the tail of the rail's
recovery from the turn-on, which the 150 ns drift row (at most 0.232 MHz in the CI run on
5397cc1) does not see in full.

``make pushing`` on 364ef79 (150 ns packets at the trimmed code at both ends of each
supply) gives +0.280 MHz/mV on VDDC and -0.041 MHz/mV on VDDB at tt (code 15), and
+0.365 and -0.079 at ff_hot_lv (code 10). The 0.05 MHz/mV target is missed on VDDC at both
and on VDDB at the 1.62 V corner; the one attempt on VDDC so far, the varactor well moved to
VDDB, is in "Pushing from VDDC".

Routed cells other than the simulated ones
------------------------------------------

Yosys maps rtl/nipox_ctrl.sv to an and2_0, a clkinv_1, a dlxtp_1 and a nand2b_1 beside the
five code latches (the gate-level netlist of the logic bench), in place of the dlrtn_1,
nand2_8, clkinv_16 and inv_2 that circuits/nipox_ctrl.spice holds for drive. Routed from the
RTL, the block would not be the one that the macro benches simulate, and an and2 driving the
0.15 pF on core_on was already too slow at ss_cold ("Slow core enable at ss_cold"). The flow now starts from
rtl/nipox_ctrl_cells.sv, a structural netlist of the simulated cells, with every cell and net
set dont_touch and the clock tree left out (the clock is deleted before CTS and the
constraints are read again after it). The flow bench compares the routed netlist with that
file instance by instance, and tests/test_flow.py compares the file with the SPICE netlist.
``signoff sim signoff/nipox.toml flow`` routes nine cells with no difference.

Setup slack of zero at the code latch
-------------------------------------

The first flow run reported a worst setup slack of exactly 0.00 ns, on TRIM into the code
latches at the fast corner. TRIM arrives 2 ns before EN rises, while the latch is still
transparent, and OpenSTA reports a path that borrows within its limit with zero slack. The
report's borrowing section gives 47.80 ns borrowed of at most 49.91 ns, so the margin to the
closing edge is 2.11 ns. The worst path that does not borrow is EN to core_on at the slow
corner, with 0.45 ns against its 2 ns constraint. Nothing was changed, and the datasheet
gives both figures.

Logic bench blind to a burst that stopped early
-----------------------------------------------

The first co-simulation check judged each burst by its peak over the whole window and its
frequency. Its tests showed three holes: a burst that stopped 6 ns before EN fell passed, a
burst that never started raised an error from the frequency measurement instead of counting
as a failure, and a record cut short at 50 ns of 70 ns passed. Each burst is now judged by its
weakest 1 ns slice, a burst with no frequency counts as a failure, and a record that does not
reach the end of the sequence fails the bench. The flow bench's readers had smaller holes of
the same kind, found by the same tests: a tap cell written with an empty pin list, pins on a
continuation line of the kit's cell SPICE, and a report that is not text. All are mended.

Model frequency below the macro
-------------------------------

The first model bench held the core runs' bias pins at VGB 0.85 V and VCAS 1.47 V, the levels
that nipox_bias is designed to give at tt. Over the locked corners the compiled model then
ran up to 19.0 MHz from the whole macro at code 15 (ff_hot, 2.4505 against 2.4315 GHz), and
its output power up to 0.234 dB, because the macro's VCAS sits at 1.545 V there and VCAS moves
the running capacitance (``make plots`` on c8241d4). The core runs now hold the bias pins at the
levels that the macro's own burst reads at the same corner. ``signoff sim signoff/nipox.toml
model`` on d16702d at all five corners gives at most 0.072 dB, and the model now runs 3.0 to
8.1 MHz below the macro at every corner (8.1 at ff_hot_lv, 6.6 at ff_hot, where it was 19.0).
At ss_cold and ss_hot the offset grew, from 1.4 and 2.0 MHz, so the bias levels were not its
only cause.

What is left is the model running below the macro by about a trim step. The model follows its own
core fit within about 1 MHz (2.4338 GHz against a core run of 2.4348 GHz at tt on c8241d4), so
the offset lies between the core run, which drives the bank gates and code bits from ideal
sources and has no detector or bias blocks beside it, and the macro. Its cause has not been
found. The trim yield uses the model's curve shape scaled to each corner's code 0 and code 31
frequencies, so the offset does not enter it.

Against the trim bench's measured codes on c8241d4 the model's curve at each corner is within
13 MHz except at ss_hot, code 31, where it runs 21.2 MHz high. The bank is fitted from AC runs
with the core off, which give a span of 214 MHz from code 0 to 31 at ss_hot, while the running
macro spans 248 MHz there (207.5 MHz at tt, where the two agree within 1.5 MHz). The bank's
capacitance while the core runs has not been fitted.

Mismatch of one finger on multiplied devices
--------------------------------------------

The kit scales every device's mismatch by 1/sqrt(l w mult), and an instance's m leaves mult at
1. Each device written with m (switches, cascodes, footer, the rail's pass device, the mirrors)
therefore drew the mismatch of a single finger for the whole device, in the circuits and in the
finger-merged extraction alike. Every multiplied kit device now carries mult equal to m, and
layout/merge_fingers.py writes mult beside the merged count. tests/test_netlist.py checks both.
LVS of nipox_osc matches with mult added (`signoff run signoff/nipox_osc.toml` on 67b9400).

The fix narrows the spread less than expected. Code 0 at ss_hot in a 60 ns burst over the five
fixed seeds ran 2.4429 to 2.4816 GHz without mult and 2.4317 to 2.4818 GHz with it (scratch
decks of the whole macro on the extracted core of 67b9400, not kept). The low sample (seed 3)
holds the bias rail at 1.5709 V in standby against 1.4645 V in seed 1, and its running VCAS sits
105 mV above seed 1 for 44 MHz less. With the mismatch of nipox_ref's devices taken out (their
mult raised to 1e9, which moves nothing but the mismatch), seed 3's rail falls to 1.4965 V, and
with the mirrors of nipox_bias taken out as well to 1.5032 V, the nominal level. The rail's own
amplifier and reference devices move it by 1 mV. The spread of the end codes with mismatch is
thus set by the beta-multiplier's current, which the rail's reference resistor turns into
volts, and by the steep fall of the frequency with VCAS.

Temperature set after the corner header
---------------------------------------

The tempco bench writes its own .temp after the corner's header, which holds the corner's
temperature. An nfet_01v8 (w 5, l 0.15, 0.6 V on gate and drain) and a res_high_po (w 0.35,
l 10, 1 V) under the tt header followed by .temp 85 drew 5.31327 and 88.8517 uA, exactly what
they draw under a header written for 85 C alone, and 2.35225 and 91.6360 uA without the later
line. The later setting is the one that the models see.

Coil fault caught only by a whole trim
--------------------------------------

The planted coil fault (tank coil halves at twice their loss) was caught by the code-0 reach
row, which runs the whole production trim at five corners and took some 25 minutes of the CI
run. The bank bench now also reads, at each code's resonance, the share of the power driven
into the core-off drains that reaches the 50 ohm load. Its own row takes the worst code
against 43 %, the worst extracted efficiency target of 28 % over the 65 % that the efficiency
split gives the switch and cascode. At the five locked corners the extracted core reads 49.2 %
(ss_hot) to 55.3 % (ff_hot) and the coil fault 41.4 % (ss_hot) to 46.0 % (ff_hot), so the fault
fails the row at ss_hot (and passes it at ss_cold with 43.2 %) in a bench of seconds (`signoff
sim signoff/nipox.toml bank --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lv --samples 0` on 2051371,
with and without the patch). Note that the passive network delivers less than the 69 % that the split gives the tank,
output match and bank together. The switch and cascode make up for it, at about 56 % at tt.

The stress record was cut from 80 to 60 ns with the same sequence of EN, VTUNE and PD in a
shorter time. At ss_cold, code 0, VDDC 1.26 V and VDDB 1.98 V, the worst case of the rows, it
reads 1.8048 V thin and 2.8886 V thick against 1.8041 and 2.8886 V over 80 ns (`signoff sim
signoff/nipox.toml stress --corner ss_cold --at code=0 --at vdd=1.26 --at vddb=1.98` on
931518e, against the CI run on 3388e9d).

Frequency falling with temperature
----------------------------------

Code 15 at tt ran 2.4831, 2.4397 and 2.3931 GHz at -40, 27 and 85 C (tempco bench on 0c62d5f,
extracted core), 46.6 MHz from the 27 C value against the own row's 15 MHz, while the tank
with the core off drifts -39 ppm/C. The drift was split at tt, code 15, in scratch copies of
the tempco deck with ideal sources in place of VGB and VCAS, set to their 27 C values (core
alone) or to the bias block's own levels at each temperature.

.. list-table::
   :header-rows: 1

   * - Share of the drift from 27 C
     - At 85 C (MHz)
     - At -40 C (MHz)
   * - Core devices with the bias held
     - -28.9
     - +28.7
   * - VCAS level (the rail rose 54 mV from -40 to 85 C)
     - -10.4
     - +6.8
   * - VGB level
     - -2.2
     - +0.3
   * - Impedance of the VCAS node at RF
     - -5.1
     - +7.6

The levers at 27 C are -0.317 MHz/mV of VCAS and -0.330 MHz/mV of VGB. On the schematic core
with the bias held, M2 at 1.25 times its width lowers the frequency about three times as much
as M1 at 1.25 times, and both drift at about the same relative rate (-1.26 and -1.19 % from
27 to 85 C against -1.15 %). Removing the varactors takes 1.3 MHz off the drift, and the
centring devices and bank switches take nothing. The cascodes' capacitance, whose large-signal
value follows their threshold, therefore carries most of the core's share. A smaller M2 would
cost efficiency at ss_hot, where the margin is thinnest, so the cure is placed in the bias,
which needs no redraw.

The bias was changed in steps, each run with the tempco bench on the extracted core:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt (MHz)
     - ss_hot (MHz)
     - ss_hot, 85 C, code 15
   * - Rail falling about 1.1 mV/K (shorter reference resistor, feedback retuned)
     - 19.96
     - 25.70
     - 8.25 dBm, 20.9 %
   * - Same, with the hold switch three times wider and twice the decoupling
     - 18.35
     - 24.74
     - 8.27 dBm, 21.1 %
   * - Same, with VGB fed by a resistor from VDDB instead of a mirror of the reference
     - 9.86
     - 13.71
     - 8.11 dBm, 21.1 %
   * - Same, with the rail 40 mV higher
     - 8.44
     - 13.19
     - 8.47 dBm, 22.2 %
   * - New rail reference, hold path and VGB feed (kept)
     - 14.34
     - 11.88
     - 8.64 dBm, 22.7 %

The first four drove the rail's reference down to about 0.97 V, which left the error
amplifier's tail in triode (54 to 85 mV against about 110 mV of saturation voltage) and cut the
loop gain at ss_cold from 24.1 to 1.9 dB, so their figures rest on a rail that was no longer
regulated. A wider VGB replica moved VGB's slope by only -0.12 to -0.24 mV/K for a fall of 57 to
103 mV, and a VGB fed from the rail through 1.5 kohm pulled the rail down to 1.22 to 1.39 V.
Both were dropped.

In the kept design the reference diode is a gate-voltage multiplier (its gate on a tap of two
res_xhigh_po resistors), which lifts the reference to about 1.24 gate voltages and keeps the
tail near 0.2 V at every corner, and the reference resistor is shorter, so the rail falls with
temperature (1.4768, 1.4157 and 1.3706 V at -40, 27 and 85 C at tt). VGB is fed a near-constant
400 uA through 2.3 kohm from VDDB, so it falls with the replica's threshold (0.8683, 0.8445 and
0.8269 V). The hold switch in series with the VCAS decoupling is three times wider and the
decoupling doubled, because its resistance rises when hot and lowers the frequency. The pass
device at ss_cold, -40 C and VDDB 1.62 V keeps 0.096 V against a saturation voltage of 0.070 V.
The efficiency at ss_hot is the price: the trim bench at ss_hot reads 8.80 dBm and 23.9 %
against 9.62 dBm and 26.4 % before.

Drift at the high supplies
--------------------------

At tt with VDDC 1.26 V and VDDB 1.98 V the trimmed packet drifted 0.58 MHz, and at the
crossings up to 1.47 MHz. Two nodes settle after the turn-on. When the cascode switch closes the
rail dips 64 mV at 1.5 ns, and the kick then lifts it about 13 mV above its final level at 5 to
10 ns. The regulator can only source current, so the surplus drains slowly, and the rail is
still 1.6 mV low at 25 to 35 ns. The flying capacitor's charge is C (2 VDDC - rail), which is
why the tail follows VDDC: at VDDC 1.14 V the first excursion is -9 mV. The second node is the
mean of the M1 gates, 1.2 mV low at 25 to 30 ns with a time constant of about 7 ns across the
1.4 kohm gate resistors. With -0.30 MHz/mV on VCAS and -0.28 MHz/mV on the gate mean, the two
terms reproduce the frequency offset in every window at every corner tried. About 60 % of the
drift at tt with the high supplies comes from VCAS and 40 % from the gate mean.

.. list-table::
   :header-rows: 1

   * - Attempt (scratch packets, code 15 or the trimmed code)
     - tt, 1.26 / 1.98 V
     - tt, 1.14 / 1.98 V
     - ff_hot_caphigh
     - ss_cold_hv
   * - Four flying units of 35 um (9.6 pF)
     - -0.014
     - -0.400
     -
     -
   * - Rail decoupling halved, divider load doubled
     - 0.163
     -
     - 1.069
     -
   * - Divider load doubled
     -
     -
     - 1.194
     -
   * - Divider doubled, four flying units of 35 um
     -
     - 0.057
     - 0.628
     -
   * - Same, with the boost trimmed to restore the rail
     - 0.149
     -
     -
     - 0.264
   * - Four flying units of 33 um (8.5 pF), divider doubled, boost trimmed
     - 0.113
     -
     - 0.408
     - 0.223

The last row's figures are the trim bench at each crossing (`signoff sim benches/crossings.toml
trim --samples 0`) on the bias before the temperature change. The doubled divider (0.55 mA)
speeds the rail's recovery and adds about 0.28 mA to the standby current through its copy
(``make standby`` on ae8b153 reads 1.36 mA at tt against 1.07 mA on c8241d4). At ff_hot_caphigh 0.408 MHz remains, from the
gate-mean tail of about -3 mV at 25 to 30 ns, and halving the gate resistors in a scratch copy
gave 0.268 MHz. Between VDDC 1.14 and 1.26 V at tt the settled VCAS moves by 3 uV and the rail
by 14 uV, so the VDDC pushing of +0.28 MHz/mV sits in the core and not in the bias.

The two changes were then run together, on the drawn core with its drains balanced. The tempco
bench read 15.47 MHz at tt (13.48 at ss_hot, 14.76 at ff_hot), the trim bench at ss_hot drifted
0.340 MHz, and ff_hot_caphigh 0.728 MHz: the lower VCAS at the hot corners made the gate-mean
tail larger. Two more changes followed. The M1 gate resistors were halved in length (about
0.9 kohm, 20 times the gate reactance), which costs some 0.7 mW in their loss and shortens the
gate-mean tail. VGB's feed resistor became n+ diffusion (res_generic_nd, w 2, l 38), whose
resistance rises 1.4e-3/K, so the feed falls when hot: VGB at tt moves from 0.8683, 0.8445 and
0.8269 V to 0.8762, 0.8474 and 0.8256 V at -40, 27 and 85 C (standby operating points). With
both, the tempco bench reads 13.84 MHz at tt, 12.27 at ss_hot and 12.77 at ff_hot, and
ff_hot_caphigh drifts 0.272 MHz (scratch runs of `signoff sim` on the working tree that became
f53b219, with the flying capacitor still at 8.5 pF).

Pushing on VDDC
---------------

VDDC pushes code 15 at tt by +0.28 MHz/mV against the own row's 0.05 MHz/mV. The settled bias
nodes hardly move with VDDC (above), so the pushing sits in the core. The cascode's
capacitance follows where the drain swing, which scales with VDDC, meets VCAS, which follows
VDDB. A bias that follows VDDC can offset it, and three such steps were run with the pushing
bench at tt on the extracted core (scratch copies, not kept):

.. list-table::
   :header-rows: 1

   * - Attempt
     - VDDC (MHz/mV)
     - VDDB (MHz/mV)
     - Cost
   * - Rail falling with temperature, VGB fed from VDDB (the temperature cure alone)
     - 0.252
     - 0.033
     -
   * - VGB fed from VDDC through about 0.7 kohm instead of VDDB
     - 0.127
     - 0.006
     - tempco not run
   * - Rail reference fed from VDDC through about 12 kohm, so the rail follows VDDC by 0.63
     - 0.067
     - 0.019
     - tempco at tt 20.9 MHz against 13.8

With the temperature cure and the 8.5 pF flying capacitor, the trim bench at the locked corners
(on the working tree of f53b219 with the flying capacitor at 8.5 pF) drifted 0.487 MHz at
ss_cold and 0.494 MHz at ff_hot_lv, both at VDDC 1.14 V and VDDB 1.62 V, where a shortfall of
the kick refills slowly. The flying capacitor was then set by 150 ns packets at each corner's
trimmed code (scratch decks on the extracted core, drift in MHz, 25 to 40 ns against 130 to
150 ns):

.. list-table::
   :header-rows: 1

   * - Flying capacitor
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_lv
     - ff_hot_caphigh
   * - 8.5 pF
     -
     - +0.487 (trim bench)
     - +0.070 (trim bench)
     -
     - -0.509
     - +0.251
   * - 9.6 pF
     -
     - +0.423
     -
     -
     - -0.435
     -
   * - 12.2 pF
     - +0.114
     - +0.126
     -
     - +0.026
     - -0.250
     - +1.344
   * - 12.5 pF (kept)
     -
     -
     - +0.224
     -
     - -0.230
     -
   * - 13.0 pF
     - +0.189
     - +0.031
     - +0.245
     - +0.093
     - -0.191
     - +1.648
   * - 14.7 pF
     -
     - -0.225
     -
     -
     - -0.032
     -

No size holds both ss_hot and ff_hot_lv, which share their supplies, with much margin, and the
crossing with fast devices and high passives at 1.26 V needs a much smaller one. The flying
capacitor is 12.5 pF, between the two, which leaves 0.026 and 0.020 MHz of margin at ss_hot and
ff_hot_lv, and ff_hot_caphigh stays in signoff/pending. A charge that
does not follow VDDC, or a regulator that can also sink, would remove the trade.

Crossings and mismatch after the temperature cure
-------------------------------------------------

The trim half of `make crossings` was run on f53b219. The temperature cure
takes most of the drift out, but it also widens the process spread at 27 C: the rail sits at
1.4533 V at ss and 1.3859 V at ff, so at -0.3 MHz/mV the fast parts run about 20 MHz higher
than the slow ones beyond what the devices give. The fast corners now trim near the top of the
bank (ff_hot at code 27, ff_hot_lv at 24 in the locked-corner runs), and the cold fast
crossings run out of range.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code, error (MHz)
     - Code 0 / 31 (GHz)
     - Drift (MHz)
   * - ff, -40 C, 1.26 / 1.98 V
     - 31, 10.39, flagged
     - 2.6240 / 2.4504
     - 0.050
   * - ff, -40 C, 1.14 / 1.62 V
     - 30, 1.85
     - 2.6010 / 2.4328
     - 0.112
   * - ss, -40 C, res and cap low
     - 28, 1.02
     - 2.5863 / 2.4235
     - 0.031
   * - ss, 85 C, res and cap low
     - 21, 2.52
     - 2.5554 / 2.3793
     - 0.183
   * - ff, 85 C, res and cap high
     - 15, 1.46
     - 2.5749 / 2.2918
     - 1.481
   * - tt, 1.14 / 1.62 V
     - 18, 1.80
     - 2.5621 / 2.3553
     - 0.035
   * - tt, 1.26 / 1.98 V
     - 21, 3.45
     - 2.5838 / 2.3679
     - 0.336
   * - ss, -40 C, 1.26 / 1.98 V
     - 15, 2.36
     - 2.5556 / 2.3186
     - 0.240
   * - ss, 85 C, 1.26 / 1.98 V
     - 12, 1.23
     - 2.5437 / 2.2676
     - 0.943

The start-up half of ``make crossings`` (on be0f90e) reads at most 4.82 ns, at ss, -40 C, res and
cap low and code 31, against 25 ns.

Against the older design (make crossings on 302d588) code 31 at ff, -40 C and the high supplies
moved from 2.4486 to 2.4504 GHz.

``make mismatch`` ran whole on 21d37ec (the circuits of f53b219), five fixed seeds at each of
tt, ss_hot and ff_cold_hv:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Code 0 / 31 (GHz)
     - Error (MHz)
     - Drift (MHz)
     - Eff. (%)
   * - tt 1 to 5
     - 17 to 20
     - 2.5557 to 2.5780 / 2.3517 to 2.3626
     - 0.43 to 2.79
     - 0.051 to 0.205
     - 29.0 to 30.3
   * - ss_hot 1
     - 9
     - 2.5141 / 2.2584
     - 3.40
     - 0.214
     - 24.7
   * - ss_hot 2
     - 10
     - 2.5223 / 2.2599
     - 1.88
     - 0.222
     - 23.9
   * - ss_hot 3
     - 9
     - 2.5085 / 2.2567
     - 1.24
     - 0.165
     - 24.9
   * - ss_hot 4
     - 10
     - 2.5173 / 2.2551
     - 3.18
     - 0.214
     - 24.1
   * - ss_hot 5
     - 11
     - 2.5291 / 2.2580
     - 2.11
     - 0.276
     - 23.1
   * - ff_cold_hv 1
     - 31
     - 2.6132 / 2.4427
     - 2.69
     - 0.021
     - 36.2
   * - ff_cold_hv 2
     - 31, flagged
     - 2.6217 / 2.4488
     - 8.80
     - 0.041
     - 36.0
   * - ff_cold_hv 3
     - 31
     - 2.6067 / 2.4381
     - 1.93
     - 0.001
     - 36.3
   * - ff_cold_hv 4
     - 31
     - 2.6162 / 2.4441
     - 4.10
     - 0.033
     - 36.1
   * - ff_cold_hv 5
     - 31, flagged
     - 2.6308 / 2.4545
     - 14.46
     - 0.087
     - 35.7

Mismatch now spreads code 0 at ss_hot by a standard deviation of 7.9 MHz, against about
19 MHz on 302d588, and every ss_hot and tt sample reaches both ends with room (code 0 at least
2.5085 GHz, code 31 at most 2.3626 GHz). Every ff_cold_hv sample trims to code 31 and misses
the 2.417 GHz end by 21 to 37 MHz, and two of them miss the 6 MHz trim row and are flagged. The
drift row is missed only by ss_hot sample 5 (0.276 MHz). The next step for the reach is a rail
whose level does not follow the process, with the same temperature slope, so that the fast
parts come back to mid code.

CI time of the sign-off benches
-------------------------------

The sign-off run on 6827749 spent about 15,200 single-thread seconds in its spec stage (2124 s
on 8 cores), mostly in the trim bench (5000 s, five serial bursts a corner), stress (2640 s),
burst (2020 s) and start-up (1745 s). About two thirds of each transient step is device
evaluation, so the time follows the simulated length. The benches were changed without
changing what is judged:

- The start-up bench is a command bench that runs the tester's burst at code 0 or 31, the deck
  that the trim bench runs at its end codes. For one landing identical decks shared one run
  through a folder of earlier results. That reuse is gone, because a change to a file that a
  deck loads by other means would have read old results, and each bench now simulates its own
  decks in its own folder.
- The trim bench runs code 0 and code 31 together, then the interpolated code as its 150 ns
  packet beside both neighbours. The first 60 ns of a packet are the burst's simulation, so the
  same figures are read from it.
- The tempco bench runs its three temperatures together, and the pushing bench its four
  supply ends, at most three ngspice runs at once inside a bench.
- The stress record holds each VTUNE level for 4 ns instead of 7 to 9 ns (47 ns in all). In a
  60 ns record at ss_cold every level's peak came within 4 ns of its step.
- The burst bench keeps EN high for 263 ns after the power-down pulse instead of 1.16 us. The
  output stays at the noise floor over the longer record at every locked corner.
- The bank AC sweep covers 2.3 to 3.2 GHz on the same 2.5 MHz grid, which holds every
  resonance seen (2.53 to 2.97 GHz).

Against the CI run on 6827749, at the corner where each row binds (`signoff sim signoff/nipox.toml
BENCH --corner ...` on the working tree before the change was committed): the trim bench at
tt read the same code, power, efficiency, error, code 0 and 31, step and drift in 374 s against
990 s, and an earlier form of it (one neighbour) the same at ss_hot; start-up at
ff_hot_lv code 31 5.5985 ns against 5.5984 ns; stress at ss_cold, code 0, 1.26 and 1.98 V
1.8947 V thin and 2.9539 V thick, unchanged; the burst bench at tt, tempco at tt, pushing at tt
and the bank and model benches unchanged. The stress run fell from 133 to 85 s, the burst run
from 399 to 176 s, tempco at tt from 329 to 101 s of wall time and pushing from 424 to 204 s.

The CI run on 9ce93dc took 2958 s in all, with 2323 s in the spec stage and 315 s in the
faults, against 2390 s on 39866fc. The start-up bench now simulates its own bursts (about
2650 s of single-thread time over its ten runs), and the schematic stress rows add twenty runs
(about 2380 s). The five longest benches were trim, start-up, schematic stress, stress and
tempco. The run is over the 45-minute aim, and the next saving must come from shorter records.

Reach at the cold fast crossings
--------------------------------

Code 31 at ff, -40 C and the high supplies ran 2.4504 GHz against the 2.417 GHz row, while
code 0 at ss_hot ran 2.524 GHz. The bank's range was split in differential capacitance, read
with a test capacitor across the drains of the core-off tank at each corner (scratch AC decks
on the extracted core of 21d37ec).

.. list-table::
   :header-rows: 1

   * - Range, code 0 to 31 (fF)
     - ss_hot
     - ff_cold_hv
   * - Core-off tank
     - 306.3
     - 220.5
   * - Core-off tank with the other corner's capacitor corner
     - 207.5
     - 329.6
   * - Running core
     - 343.8
     - 193.8

The crossing pairs fast devices with the MIM capacitors low. The bank unit's 3.3 um plate is
23.8 fF typical, 28.0 fF high and 20.0 fF low, and that accounts for 86 of the 150 fF that the
cold fast crossing lacks. The running core's own change from code 0 to code 31 (+33 fF at ss_hot,
-27 fF at ff_cold_hv) gives the rest. The varactor (6.8 and 0.9 fF) and the off switches'
large-signal excess (2.8 fF at both) are small. The rail is not the cause either: held at
1.40 V at both corners it makes the reach worse, because at these two corners the cold rail at
ff sits 31 mV above the hot rail at ss.

.. list-table::
   :header-rows: 1

   * - Attempt (60 ns bursts, extracted core unless named)
     - ff_cold_hv, code 31 (GHz)
     - ss_hot, code 0 (GHz)
     - ss_hot step (MHz)
   * - Design of 21d37ec
     - 2.4504
     - 2.5241
     - 8.14
   * - VCAS at ff_cold_hv raised 66 mV to the ss level (ideal source)
     - about 2.432
     - 2.5241
     -
   * - Plates 3.6 um (scratch copy of the extraction)
     - 2.4073
     - 2.5196
     - 9.76
   * - Plates 3.5 um, centring devices 4 um (scratch copy of the extraction)
     - 2.4122
     - 2.5109
     - 9.07
   * - Same, drawn and extracted (kept)
     - 2.4105
     -
     -

The 3.6 um plates leave only 0.24 MHz of the 10 MHz step row, so the kept bank has 3.5 um
plates, with the centring devices at 4 um taking code 0 down where it has room. In the scratch
trim at ss_hot it read code 8, 8.785 dBm, 23.78 %, 1.33 MHz and 0.241 MHz of drift, against
code 10, 8.787 dBm and 23.82 % before. On the drawn core code 31 runs 2.3939 GHz at ff, -40 C and
the low supplies, and 2.3854 GHz at ss, -40 C with res and cap low.

A plate that does not follow the MIM corner would remove the cause. Thick-oxide pfet gate
capacitors in accumulation measure 28.0 to 28.5 fF at every corner, and used as the bank's
plates on the schematic (not drawn) they moved code 31 at ff_cold_hv 117 MHz down and left
ss_hot within 12 MHz. Their well sits on the switch node, and the kit does not model its
junction to the substrate, so they were not used.

Thin oxide on the schematic core
--------------------------------

The specification holds thin oxide to 1.95 V on the schematic as well as on the extraction,
but the stress bench ran only on the extracted core. Run with nipox_osc from its schematic
(the bench stress_schematic, ``signoff sim signoff/nipox.toml stress_schematic --corner ss_cold
--at vdd=1.26 --at vddb=1.98 --at code=0`` on bb567c6, where the schematic had no wire loads),
the switches M1 reached 2.0703 V from gate to source at ss_cold, code 0, VDDC 1.26 V and VDDB
1.98 V, against 1.887 V on the extraction. Thick oxide read 3.1509 V.

The cause was the missing wiring. Once the core was drawn, its schematic lost its estimated
wire loads, and the drawn drain wiring became part of the tank. The schematic therefore ran
near 3.0 GHz at code 0 instead of about 2.5 GHz, and the M1 gates, fed from the opposite drain
through the 1.2 pF feedback capacitors, swung further.

The schematic is now simulated with the wiring of the drawn core. ``layout/wire_loads.py``
reads the extraction and writes circuits/nipox_osc_wires.spice, one subcircuit of the
capacitance between the schematic's nets. Couplings under 2 fF go to VSS at both ends, and the
pieces on the bank units' inner plates (about 44 fF on each drain) are left out, which errs
toward a faster tank and a larger swing. ``make wires`` refreshes the file, and the sign-off
run fails when it differs from the one written from the current layout. The schematic core
itself is unchanged, so the layout, its DRC and LVS, and every extracted figure stand.

With the wire loads, at VDDC 1.26 V, VDDB 1.62 and 1.98 V and codes 0 and 31
(``signoff sim signoff/nipox.toml stress_schematic -j 8`` on a844f64),
the worst figure at each locked corner is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Thin oxide (V)
     - Where
     - Thick oxide (V)
   * - tt
     - 1.7150
     - code 0, VDDB 1.98 V
     - 2.8337
   * - ss_cold
     - 1.9097
     - code 0, VDDB 1.98 V
     - 2.9786
   * - ss_hot
     - 1.6575
     - code 0, VDDB 1.98 V
     - 2.6561
   * - ff_hot and ff_hot_lv
     - 1.6274
     - code 31, VDDB 1.98 V
     - 2.7115

The schematic reads 23 mV above the extraction's 1.887 V at ss_cold (CI run on 39866fc). The same runs at the crossings
at 1.26 V (a scratch configuration of ``benches/crossings.toml`` with both stress benches) held
on both views: 1.8305 and 1.8111 V at ss, -40 C with res and cap low, 1.7749 and 1.7587 V at
ff, -40 C, and 1.5973 and 1.5969 V at ff, 85 C with res and cap high, schematic first.
