# nipox datasheet

nipox is a 2.440 GHz class-E power oscillator for SKY130, delivered as a hard macro. It is the
whole radio output of a duty-cycled, constant-envelope FSK transmitter in the 2.4 GHz ISM band.
A differential pair of nfet_01v8 switches under nfet_g5v0d10v5 cascodes drives a centre-tapped
tank and a 50 ohm differential port, and cross feedback capacitors close the amplifier into an
oscillator. A 5-bit MIM bank trims the frequency once at the tester, a pfet_01v8 varactor takes
the FSK baseband on VTUNE, and a beta-multiplier reference sets the bias. A diode peak detector
gives the tester the output amplitude on VPK.

```
 EN PD TRIM[4:0]           VDDB                         VDDC (tank centre tap)
      |                     |                             |
 +----v------+  ref_on  +---v--------+  iref  +-----------+  +--------------+
 | nipox_ctrl|--------->| nipox_bias |<-------| nipox_ref |  | nipox_coils  |
 | (VDDC)    |  core_on | shifters,  |        +-----------+  | tank LT,     |
 |           |--------->| VGB, VCAS  |                       | output LO    |
 +-----+-----+  c[4:0]  +-----+------+                       +--+-------+---+
       |                      | VGB VCAS G[4:0]                 |DP/DN  |RFP/RFN
       |  core_on, c[4:0] +---v------------------------------+  |       +--> 50 ohm port
       +----------------->| nipox_osc: switches, cascodes,   |<-+       |
                          | feedback, varactors, bank        |      nipox_pkdet --> VPK
                 VTUNE -->+----------------------------------+
```

The oscillator core and bank (nipox_osc) are drawn and extracted, and its schematic is simulated
with the wire loads written from that extraction. The coils are lumped with a Q of 10 and sit
outside the drawn core, and the reference, bias, detector and logic blocks are schematic
netlists.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDC | supply | 1.14 to 1.26 V | core supply, tank centre tap and logic |
| VDDB | supply | 1.62 to 1.98 V | reference, bias and bank gate drive |
| VSS | supply | 0 V | ground |
| EN | input | VDDC CMOS | burst enable, active high |
| PD | input | VDDC CMOS | power-down, active high, overrides EN |
| TRIM[4:0] | input | VDDC CMOS | trim code, followed while the core is off |
| VTUNE | input | 0.3 to 1.5 V | FSK baseband, mid-range 0.9 V |
| RFP, RFN | output | RF | differential output into 50 ohms |
| VPK | output | 0 to VDDC | peak-detector voltage for the tester |

## Operation

| PD | EN | State | Reference and VGB | Footer and VCAS | Code latch |
|---|---|---|---|---|---|
| 1 | x | power-down | off | off | follows TRIM, arming cleared |
| 0 | 0 | standby | on | off | follows TRIM |
| 0 | rising edge | transmit | on | on | holds |
| 0 | 1 without a new edge | standby | on | off | follows TRIM |

A burst starts on a rising edge of EN while PD is low. The code latch closes on that edge, so
TRIM cannot move the bank during the burst. The bank follows the latch through level shifters,
so TRIM must be stable for the setup time in the timing table for the bank to have settled
when the burst starts. The burst ends
when EN falls or PD rises. A part whose PD is released with EN already high stays quiet until
EN has been low and rises again, so it never transmits at an unsettled code. VTUNE moves the
frequency during a burst for FSK. In standby the reference and the switch gate bias keep
running, so a burst starts from settled bias.

Production trim uses only what a tester sees. It measures the RF frequency at codes 0 and 31,
interpolates a code, measures it, steps one code where that lands closer, and flags a part
that is out of range or whose VPK shows no burst. The code is then held on TRIM by the system.

## Timing

| Parameter | Value | Note |
|---|---|---|
| TRIM setup before EN rises | 18 ns minimum | the bank gates follow the code latch through the level shifters, so the carrier takes the new code from the enable edge only with this setup, on transistors at ss, -40 C, 1.14 V (run N) |
| TRIM hold after EN rises | 2 ns minimum | the code latch closes when core_on rises, 1.73 ns after EN on transistors at ss, -40 C, 1.14 V (run G) |
| PD released before EN rises | 1 us minimum | the reference starts within 5.7 ns (ss_cold, run D, before the bias change of f53b219), and the 16.6 pF VCAS hold plate refills through 50 kohm, a time constant of about 830 ns; the wake time from PD has not been measured yet |
| EN rising to envelope within 1 dB | 5.60 ns maximum | ff_hot_lv, code 31, extracted core (CI run on 6827749), limit 25 ns |
| EN rising to core_on | 1.55 ns in the flow at 1.28 V, 1.73 ns on transistors at 1.14 V | slow Liberty, 5 % derate (flow run A), and ss, -40 C (run G); the constraint is 2 ns |
| EN falling or PD rising to oscillation stopped | 6.48 ns maximum | ss_cold; 2.57 ns at tt, 3.13 ns at ss_hot, 1.93 ns at ff_hot and 2.13 ns at ff_hot_lv. The longest of two EN falls and one PD rise in the burst bench, from the pin's 50 % crossing to the last half-cycle above 10 % of the burst's amplitude, extracted core (run M) |
| PD rising to core_on and ref_on falling | 2.52 ns and 0.55 ns | slow Liberty, against the flow's 5 ns constraint (report_checks on the routed database of flow run A) |

The flow times the logic at the kit's slow Liberty for 1.28 V, the nearest to the lowest core
supply of 1.14 V, and holds TRIM to a 2 ns setup there. That constraint covers the code latch
alone at 1.28 V. The macro benches simulate every logic cell from the kit's cell netlists at
1.14 V (ss_cold, ss_hot and ff_hot_lv), which shows the logic's function and its EN to core_on
delay at that supply. There EN to core_on into the 0.15 pF of the footer taper takes 1.73 ns at
ss and -40 C (run G), against 1.55 ns in the slow Liberty, and the start-up figures at ss_cold
(4.76 and 5.02 ns at codes 0 and 31, CI 39866fc) include it.

The TRIM setup is set by the bank, not by the latch. In run N TRIM moved from code 21 to code 10
at ss, -40 C, 1.14 V and 1.62 V. The latch captured the new code when TRIM moved as late as
1.0 ns before EN, but a bank gate passes half of VDDB through its level shifter 14 ns or more after
TRIM moves. Over 10 to 25 ns after EN the carrier then ran 39.5 MHz above its value over 25 to
40 ns with a 2.5 ns setup, 7.1 MHz above with 10 ns and 1.0 MHz above with 18 ns, against
0.8 MHz with the code held from the start. From 25 ns on, a code changed before the burst ran
1.2 to 1.4 MHz below the same code held static (2.4357 to 2.4359 GHz against 2.4371 GHz), so a
part is best trimmed and run with TRIM held static across bursts.

## Electrical characteristics

Figures are worst over the locked corners unless a corner is named. The corners are tt (VDDC
1.20 V, VDDB 1.80 V, 27 C), ss_cold (1.14 V, 1.62 V, -40 C), ss_hot (1.14 V, 1.62 V, 85 C),
ff_hot (1.26 V, 1.98 V, 85 C) and ff_hot_lv (1.14 V, 1.62 V, 85 C), with high resistance and
capacitance at ss and low at ff. Every figure is taken with VDDC and VDDB held at the pins by
ideal sources, and because VDDC carries the tank's centre-tap current, the carrier follows the
impedance of its supply. Extracted means the whole macro with nipox_osc from its
extraction and every other block as a schematic netlist. Schematic with wire loads means the
same with nipox_osc from its schematic and the capacitance of its drawn wiring. The runs are
listed after the table.

| Figure | Value | Limit | Corner | Source | Run |
|---|---|---|---|---|---|
| Carrier frequency after trim, error | 2.95 MHz | at most 6 MHz | ss_cold, code 10 | extracted | CI 39866fc |
| Output power into 50 ohms after trim | 8.78 dBm | at least 7 dBm | ss_hot, code 8 | extracted | CI 39866fc |
| Drain efficiency after trim | 23.8 % | at least 22 % (stretch 35 %) | ss_hot, code 8 | extracted | CI 39866fc |
| Enabled DC power | 41.6 mW | at most 60 mW at tt | tt | extracted | CI 39866fc |
| Start-up, EN to envelope within 1 dB | 5.93 ns | at most 25 ns | ff_hot_lv, code 31 | extracted | CI 39866fc |
| Thin-oxide stress at VDDC 1.26 V | 1.887 V | at most 1.95 V | ss_cold, code 0, VDDB 1.98 V | extracted | CI 39866fc |
| Thick-oxide stress at VDDC 1.26 V | 2.942 V | at most 5.5 V | ss_cold, code 0, VDDB 1.98 V | extracted | CI 39866fc |
| Thin-oxide stress at VDDC 1.26 V | 1.910 V | at most 1.95 V | ss_cold, code 0, VDDB 1.98 V | schematic with wire loads | L |
| Thick-oxide stress at VDDC 1.26 V | 2.979 V | at most 5.5 V | ss_cold, code 0, VDDB 1.98 V | schematic with wire loads | L |
| Power-down current | 3.04 uA | at most 5 uA at ff_hot | ff_hot | extracted | CI 39866fc |
| Standby current, EN and PD low | 1.36 mA at tt (70.6 uA VDDC, 1.29 mA VDDB); 1.08 mA ss_cold, 1.14 mA ss_hot, 1.77 mA ff_hot, 1.53 mA ff_hot_lv | none | every locked corner | extracted | run C |
| Code 0, slowest part | 2.510 GHz | own row, at least 2.460 GHz | ss_hot | extracted | CI 39866fc |
| Code 31, fastest part | 2.372 GHz | own row, at most 2.420 GHz | ff_hot | extracted | CI 39866fc |
| Trim step beside the trimmed code | 9.10 MHz | own row, at most 10 MHz | ss_hot, codes 8 and 9 | extracted | CI 39866fc |
| Drift over a 150 ns packet (25-40 ns against 130-150 ns) | 0.241 MHz | own row, at most 0.25 MHz | ss_hot, code 8 | extracted | CI 39866fc |
| Frequency at code 15, -40 and 85 C against 27 C | 14.81 MHz (-80 ppm/C) | own row, at most 15 MHz | tt (ss_hot 13.72, ff_hot 13.46) | extracted | CI 39866fc |
| Frequency after one trim at 27 C, -40 and 85 C against 27 C | 18.3 MHz (+15.3 and -18.3 MHz) | design target 15 MHz, not met at ff_hot | ff_hot, code 30 | extracted | run J |
| Pushing on VDDC at code 15 | 0.245 MHz/mV | own row, at most 0.05 MHz/mV, not met | tt | extracted | CI 39866fc |
| Pushing on VDDB at code 15 | -0.041 MHz/mV | own row, at most 0.05 MHz/mV | tt | extracted | CI 39866fc |
| Share of the drain power delivered to 50 ohms, core off, worst code | 48.0 % | own row, at least 43 % | ss_hot | extracted | CI 39866fc |
| FSK deviation, VTUNE 0.3 V and 1.5 V against 0.9 V | over 1 MHz each way, no minimum given | design target at least 1 MHz each way | every locked corner, code 0 | extracted | CI 39866fc |
| Repeat burst, code 0 again 20 ns after code 31 | +1.85 MHz | within 2 MHz | ss_cold | extracted | CI 39866fc |
| Rail loop phase margin, divider on and off | 60.6 and 54.3 deg | own rows, at least 45 deg | ff_hot | extracted | CI 39866fc |
| Reference start after PD falls | 5.7 ns, IREF 11.3 uA, before the bias change | starts | ss_cold | schematic | run D |
| Phase noise at 1 MHz, Leeson estimate | -120.4 dBc/Hz | stretch, at most -112 dBc/Hz | ff_hot_lv | extracted | CI 39866fc |
| Trim yield, parts within 6 MHz | 100 % of 1000, worst 3.15 MHz | at most 6 MHz | five corners with bank mismatch | model | run H |
| Model against transistors, output power | 0.096 dB | at most 0.7 dB | tt, code 15, 1.20 V | model and extracted | CI 39866fc |
| Drawn core area (nipox_osc) | 60,547 um2 | none | | layout | CI 39866fc |

The burst bench checks the FSK deviation by reading each shifted carrier 4 to 11 ns after its
VTUNE step, against a mid-range reference taken 11 to 19 ns after EN, while the varactor and
the carrier still settle. Its readings depend on those windows and on the time step, so the
row gives the design target that every locked corner meets and no minimum.

The phase-noise figure is an estimate from `.noise` of the core linearised at its operating
point and a Leeson fit on the loaded Q of the tank, taken at code 0 because the kit gives an
on-state thick bank switch negative thermal noise.

| Run | Command | Made on |
|---|---|---|
| CI 39866fc | `.ci/run` on a clean clone (`signoff run signoff/nipox.toml` and `signoff/nipox_osc.toml`), 2390 s | commit 39866fc |
| CI 6827749 | `.ci/run` on a clean clone (`signoff run signoff/nipox.toml` and `signoff/nipox_osc.toml`) | commit 6827749, the bank before 39866fc |
| A | `signoff sim signoff/nipox.toml flow` | commit c8241d4 |
| B | `signoff sim signoff/nipox.toml logic` | commit c8241d4 |
| C | `make standby` | commit ae8b153 |
| D | `signoff sim signoff/nipox.toml refstart --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lv` | commit c8241d4 |
| E | `signoff sim signoff/nipox.toml powerdown --corner ff_hot` | commit 7435a47 |
| F | `signoff sim signoff/nipox.toml system --corner tt` | commit 7435a47 |
| G | a scratch deck of nipox_ctrl on the kit's cell netlists, 0.15 pF on core_on and an ideal EN edge of 0.1 ns, not kept | circuits of c8241d4 |
| H | `make trim-yield` | commit 824f765 |
| I | doc/plots.py on the run folders of the CI run on 6827749 (trim at every locked corner, start-up at code 31 at tt and ss_cold, model at tt) and of run K (model at the other corners) | commit 824f765 |
| J | `make tempco` (trim at 27 C, then the chosen code at -40 and 85 C, at tt, ss_hot and ff_hot) | commit f53b219 |
| K | `signoff sim signoff/nipox.toml model --corner ss_cold,ss_hot,ff_hot,ff_hot_lv` | commit f53b219 |
| L | `signoff sim signoff/nipox.toml stress_schematic -j 8` (VDDC 1.26 V, VDDB 1.62 and 1.98 V, codes 0 and 31, every locked corner) | commit a844f64 |
| M | `signoff sim signoff/nipox.toml burst -j 4` (every locked corner) | commit c0cf9bf |
| N | scratch command benches on `nipox.sim.macro_deck` at ss_cold, not kept: TRIM from code 21 to 10 at 1.0 to 4.0 ns before EN with the latch and bank gates read 21 ns after EN (2 and 10 ps steps), and 60 ns bursts with TRIM moved 2.5, 10 and 18 ns before EN or held at code 10, 2 ps step | circuits of c0cf9bf |

Runs A to G were made before the bias change of f53b219 and are kept where no newer run exists. The circuits of f53b219 and 6827749 are the same.

## Per corner

Trim and start-up benches on the extracted core, CI run on 39866fc:

| Corner | Code | Error (MHz) | Power (dBm) | Efficiency (%) | Code 0 / 31 (GHz) | Step (MHz) | Drift (MHz) | Start-up, code 0 / 31 (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 0.05 | 10.63 | 29.4 | 2.557 / 2.316 | 7.59 | 0.157 | 2.82 / 3.18 |
| ss_cold | 10 | 2.95 | 10.63 | 32.4 | 2.521 / 2.265 | 8.25 | 0.052 | 4.76 / 5.02 |
| ss_hot | 8 | 2.52 | 8.78 | 23.8 | 2.510 / 2.205 | 9.10 | 0.241 | 4.10 / 5.27 |
| ff_hot | 21 | 2.39 | 10.59 | 26.4 | 2.590 / 2.372 | 7.02 | 0.058 | 3.28 / 3.96 |
| ff_hot_lv | 19 | 1.07 | 9.34 | 24.8 | 2.570 / 2.357 | 6.85 | 0.219 | 4.49 / 5.93 |

The plots below, the model table and the trim yield were made on the bank before 39866fc
(3.3 um plates), whose per-corner figures are in the CI run on 6827749.

![Start-up envelope](startup.png)

Start-up at code 31, the slowest code, at tt and ss_cold, on the extracted core (CI run on 6827749, drawn in run I).

![Frequency against trim code](frequency_code.png)

Frequency against code from the model fit at each corner, with the codes that the trim bench
measured marked (run I).

![Frequency against VTUNE](frequency_vtune.png)

Frequency shift against VTUNE at code 15 from the model's varactor fit, evaluated at the VTUNE
points of the AC runs of the macro with the core off that it is fitted to (run I).

![Output power and efficiency against VDDC](power_vddc.png)

Output power and drain efficiency of the core and coils at code 15 against VDDC, with the bias
pins held where the macro puts them (run I).

![Frequency against temperature](frequency_temperature.png)

Frequency against temperature at tt, ss_hot and ff_hot, each at its own supplies: dashed at the
fixed code 15 (the tempco row, CI run on 6827749), solid for a part trimmed once at 27 C and run
at the chosen code (run J). The dotted lines are the 2.400 and 2.4835 GHz band edges and the
2.440 GHz target. Trimmed at 27 C, the three corners stay between 2.4222 and 2.4558 GHz from -40
to 85 C (codes 19, 12 and 30).

The plots are drawn by doc/plots.py from the run folders named under each (run I). `make plots`
makes all of them in one go from fresh runs.

## Behavioural model

model/nipox_osc.va is a parallel LC tank with a limiting negative conductance, written with
ddt only, for system simulation and for records too long for transistors. Its ports are
`nipox_osc_model(rfp, rfn, en, c0, c1, c2, c3, c4, vtune, vddc, vss)`, with en and the code
bits at VDDC logic levels. The capacitance is the fixed tank, one capacitance for each bank
bit, a tanh step for the varactor about its inversion edge, and the running core's share,
which follows VDDC. The conductance limits on the tank's stored energy, so the amplitude
settles at a value that rises linearly with VDDC and the running frequency is the LC
resonance. `make model` compiles it with OpenVAF into build/model.

The model bench fits it at each corner from block simulations at that corner: the bank's
frequency against code and the varactor's against VTUNE from AC runs of the macro with the
core off, and the core's frequency and output power at VDDC of 1.14, 1.20 and 1.26 V. At tt
it then runs the compiled model and the whole macro at code 15 and 1.20 V.

At every locked corner, at the corner's VDDC, from the model bench in the CI run on 6827749 (tt)
and run K (the other corners):

| Corner | Amplitude at 1.20 V (V) | Slope (V/V) | Core capacitance (fF) | Model and macro, code 15 (GHz) | Model and macro, output power (dBm) | Power error (dB) |
|---|---|---|---|---|---|---|
| tt | 1.065 | 0.869 | 315 | 2.4599 and 2.4688 | 10.54 and 10.65 | 0.107 |
| ss_cold | 1.117 | 0.914 | 281 | 2.4177 and 2.4233 | 10.52 and 10.63 | 0.107 |
| ss_hot | 0.889 | 0.731 | 325 | 2.3869 and 2.4023 | 8.53 and 8.63 | 0.096 |
| ff_hot | 1.018 | 0.865 | 358 | 2.5023 and 2.5134 | 10.58 and 10.67 | 0.092 |
| ff_hot_lv | 0.982 | 0.860 | 340 | 2.4802 and 2.4961 | 9.37 and 9.47 | 0.097 |

The row holds at tt only, against 0.7 dB. At code 15 the model runs 5.7 to 15.9 MHz below the
macro, one to two trim steps, and its core fit comes from a run of the core and coils alone with
ideal code drives. Against the codes that the trim bench measured (CI run on 6827749), the
model's curve is within 11.4 MHz at tt, ss_cold and ff_hot and within 16.6 MHz at ff_hot_lv. At
ss_hot it runs 20.2 MHz low at code 0 and 18.9 MHz high at code 31, because the running macro
spans 264 MHz from code 0 to 31 there against the model's 225 MHz, which comes from AC runs with
the core off. The model's frequency is therefore good to about two trim steps, and a system
simulation that needs the carrier closer must take it from the trim bench. The fitted curve shape is what the trim yield uses, scaled to each corner's
measured code 0 and code 31, so the offset does not enter it. The logic bench shows the
compiled model's frequency within 0.23 MHz of the model's equations in Python (run B).

The model's start-up is not fitted. Its turn-on kick brings the envelope within 1 dB of final
0.85 ns after EN at tt and code 15, against 2.87 ns for the macro in the same bench (the model
bench's records in the CI run on 65cb3a5), so start-up and the datasheet's timing are taken
from the transistor benches, never from the model.

Production trim was run on 1000 model parts (`make trim-yield`, run H), 200 at each locked
corner, on the model fit at tt and each corner's code 0 and code 31 from the CI run on 6827749,
with each part's code-to-frequency steps spread by the standard deviation of that run's 30 bank
mismatch samples at tt. Every part trimmed within 6 MHz, the worst at 3.15 MHz at tt, and none
was flagged. The parts are evaluated on the model's frequency equation in Python, not in
ngspice.

## Control logic

nipox_ctrl holds an arming latch and the code latch in nine kit cells, sized for the analog
loads (rtl/nipox_ctrl.sv, and cell for cell rtl/nipox_ctrl_cells.sv). The kit's stock OpenROAD
flow on sky130hd places and routes the cell netlist with the resizer kept off it, at the slow
(ss, -40 C, 1.28 V) and fast (ff, -40 C, 1.56 V) Liberty with a 5 % derate (`make flow`).

| Figure | Value | Limit | Run |
|---|---|---|---|
| Routing and DRC violations | 0 | 0 | A |
| Worst setup slack | 0.00 ns, a latch that borrows 47.80 of 49.91 ns | at least 0 | A |
| Worst setup slack without borrowing, EN to core_on | 0.45 ns, slow | | A |
| Worst hold slack | 0.27 ns, fast | at least 0 | A |
| Routed cells against the simulated cells | 9 and 9, no difference | equal | A |
| Failures of the logic benches (RTL, gates, cells and the model) | 0 | 0 | B |

OpenSTA reports a setup slack of 0 for a path into a transparent latch that borrows time
within its limit. Under the flow's 2 ns constraint the TRIM paths arrive while the code latch
is still transparent, so they borrow, and their margin to the latch's closing edge at 1.28 V is
the 2.11 ns left of the borrowing limit. That margin covers the latch only, and the datasheet's
TRIM setup of 18 ns comes from the transistor runs at 1.14 V (Timing).

The logic bench runs the pin sequences (PD released with EN high and low, EN edges, TRIM
changed between and during bursts) on the RTL, on the netlist that Yosys writes and on the
cell netlist in Icarus, each against a reference model in the testbench, a reset test that
fails on any unknown output after PD, and the same sequence through ngspice's d_cosim with the
RTL driving the Verilog-A model at 1.20 V.

## Layout

![nipox_osc layout](nipox_osc.png)

nipox_osc is drawn by layout/nipox_osc.py as one symmetric cell of 60,460 um2, DRC clean in
KLayout and Magic and LVS matched (`signoff run signoff/nipox_osc.toml`). DP and DN run as
mirror images through the bank, and `make extract` prints their extracted capacitance and
fails when the two differ by more than 1 %. On f53b219 they are 653.00 and 653.74 fF.

## Unmet figures

These stand in signoff/pending with their best figures.

| Figure | Best figure | Limit |
|---|---|---|
| Pushing on VDDC at code 15, tt | 0.250 MHz/mV | own row, at most 0.05 MHz/mV |
| Code 31 at the cold crossings | 2.4504 GHz at ff, -40 C, VDDC 1.26 V, VDDB 1.98 V, trimmed to 10.39 MHz and flagged; 2.4328 GHz at ff, -40 C, low supplies; 2.4235 GHz at ss, -40 C, res and cap low | at most 2.417 GHz at the crossings |
| Drift at the crossings | 1.481 MHz at ff, 85 C, res and cap high; 0.943 MHz at ss, 85 C, high supplies; 0.336 MHz at tt, high supplies | at most 0.25 MHz |
| Drift with mismatch | 0.276 MHz in ss_hot sample 5, the other fourteen samples at most 0.222 MHz | at most 0.25 MHz |
| Code 31 with mismatch | 2.4381 to 2.4545 GHz in the five ff_cold_hv samples, two flagged (8.80 and 14.46 MHz); met at tt and ss_hot | at most 2.417 GHz |

The crossings are run with `make crossings` and the mismatch samples with `make mismatch`, here
the trim half of `make crossings` on f53b219 and `make mismatch` on 21d37ec (the same circuits). The trim yield above takes the bank's mismatch of its steps and the spread over the
locked corners, from the CI run on 6827749 (run H).
