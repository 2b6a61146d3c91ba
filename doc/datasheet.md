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

The oscillator core and bank (nipox_osc) are drawn and extracted. The coils are lumped with a Q
of 10 and sit outside the drawn core, and the reference, bias, detector and logic blocks are
schematic netlists.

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
the bank holds the code that TRIM carried then and cannot move during the burst. The burst ends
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
| TRIM setup before EN rises | 2 ns minimum | the flow's constraint, met with 2.11 ns to spare at the fast corner (flow run A) |
| TRIM hold after EN rises | 2 ns minimum | the code latch closes when core_on rises, 1.73 ns after EN on transistors at ss, -40 C, 1.14 V (run G) |
| PD released before EN rises | 1 us minimum | the reference starts within 5.7 ns (ss_cold, run D), and the 8.3 pF VCAS hold plate refills through 50 kohm, a time constant of 415 ns; the wake time from PD has not been measured yet |
| EN rising to envelope within 1 dB | 5.43 ns maximum | ss_cold, code 31, extracted core (CI run on 5397cc1), limit 25 ns |
| EN rising to core_on | 1.55 ns in the flow at 1.28 V, 1.73 ns on transistors at 1.14 V | slow Liberty, 5 % derate (flow run A), and ss, -40 C (run G); the constraint is 2 ns |
| EN falling to oscillation stopped | 0.99 ns | the model in the logic bench (run B), to 5 % of the amplitude |
| PD rising to core_on and ref_on falling | 2.52 ns and 0.55 ns | slow Liberty, against the flow's 5 ns constraint (report_checks on the routed database of flow run A) |

The flow times the logic at the kit's slow Liberty for 1.28 V, the nearest to the lowest core
supply of 1.14 V. The gap is covered on transistors, where the macro benches simulate every
logic cell from the kit's cell netlists at 1.14 V (ss_cold, ss_hot and ff_hot_lv). There EN to
core_on into the 0.15 pF of the footer taper takes 1.73 ns at ss and -40 C (run G), against
1.55 ns in the slow Liberty, and the start-up figure of 5.43 ns at ss_cold includes it.

## Electrical characteristics

Figures are worst over the locked corners unless a corner is named. The corners are tt (VDDC
1.20 V, VDDB 1.80 V, 27 C), ss_cold (1.14 V, 1.62 V, -40 C), ss_hot (1.14 V, 1.62 V, 85 C),
ff_hot (1.26 V, 1.98 V, 85 C) and ff_hot_lv (1.14 V, 1.62 V, 85 C), with high resistance and
capacitance at ss and low at ff. Extracted means the whole macro with nipox_osc from its
extraction and every other block as a schematic netlist. The runs are listed after the table.

| Figure | Value | Limit | Corner | Source | Run |
|---|---|---|---|---|---|
| Carrier frequency after trim, error | 2.78 MHz | at most 6 MHz | ff_hot, code 14 | extracted | CI 5397cc1 |
| Output power into 50 ohms after trim | 9.62 dBm | at least 7 dBm | ss_hot, code 4 | extracted | CI 5397cc1 |
| Drain efficiency after trim | 26.4 % | at least 22 % (stretch 35 %) | ss_hot, code 4 | extracted | CI 5397cc1 |
| Enabled DC power | 42.2 mW | at most 60 mW at tt | tt | extracted | CI 5397cc1 |
| Start-up, EN to envelope within 1 dB | 5.43 ns | at most 25 ns | ss_cold, code 31 | extracted | CI 5397cc1 |
| Thin-oxide stress at VDDC 1.26 V | 1.804 V | at most 1.95 V | ss_cold, code 0, VDDB 1.98 V | extracted | CI 5397cc1 |
| Thick-oxide stress at VDDC 1.26 V | 2.889 V | at most 5.5 V | ss_cold, code 0, VDDB 1.98 V | extracted | CI 5397cc1 |
| Power-down current | 3.04 uA | at most 5 uA at ff_hot | ff_hot | extracted | run E |
| Standby current, EN and PD low | 1.07 mA (70.6 uA VDDC, 1.00 mA VDDB) | none | tt | extracted | run C |
| Standby current, worst | 1.64 mA (144 uA VDDC, 1.50 mA VDDB) | none | ff_hot | extracted | run C |
| Code 0, slowest part | 2.469 GHz | own row, at least 2.460 GHz | ss_hot | extracted | CI 5397cc1 |
| Code 31, fastest part | 2.342 GHz | own row, at most 2.420 GHz | ff_hot | extracted | CI 5397cc1 |
| Trim step beside the trimmed code | 7.75 MHz | own row, at most 10 MHz | ss_hot, codes 3 and 4 | extracted | CI 5397cc1 |
| Drift over a 150 ns packet (25-40 ns against 130-150 ns) | 0.232 MHz | own row, at most 0.25 MHz | ff_hot, code 14 | extracted | CI 5397cc1 |
| Drift over a 1 us packet, from 25 ns | 0.321 MHz | target 0.25 MHz, not met | ss_hot, code 4 | extracted | `make settle` on 364ef79 |
| Pushing on VDDC | +0.365 MHz/mV (+0.280 at tt) | target 0.05 MHz/mV, not met | ff_hot_lv, code 10 | extracted | `make pushing` on 364ef79 |
| Pushing on VDDB | -0.079 MHz/mV (-0.041 at tt) | target 0.05 MHz/mV, not met at 1.62 V | ff_hot_lv, code 10 | extracted | `make pushing` on 364ef79 |
| FSK deviation, VTUNE 0.3 V and 1.5 V | +4.53 MHz and -7.47 MHz | design target at least 1 MHz each way | tt, code 13 | extracted | run F |
| Repeat burst, code 0 again 20 ns after code 31 | -0.84 MHz | within 2 MHz | ff_hot_lv | extracted | CI 5397cc1 |
| Rail loop phase margin, divider on and off | 63.8 and 56.0 deg | own rows, at least 45 deg | ff_hot | extracted | CI 5397cc1 |
| Reference start after PD falls | 5.7 ns, IREF 11.3 uA | starts | ss_cold | schematic | run D |
| Phase noise at 1 MHz, Leeson estimate | -119.9 dBc/Hz | stretch, at most -112 dBc/Hz | ff_hot_lv | extracted | CI 5397cc1 |
| Trim yield, parts within 6 MHz | 100 % of 1000, worst 2.55 MHz | at most 6 MHz | five corners with bank mismatch | model | run H |
| Model against transistors, output power | 0.072 dB | at most 0.7 dB | tt, code 15, 1.20 V | model and extracted | run I |
| Drawn core area (nipox_osc) | 60,861 um2 | none | | layout | CI 5397cc1 |

The phase-noise figure is an estimate from `.noise` of the core linearised at its operating
point and a Leeson fit on the loaded Q of the tank, taken at code 0 because the kit gives an
on-state thick bank switch negative thermal noise.

| Run | Command | Made on |
|---|---|---|
| CI 5397cc1 | `.ci/run` on a clean clone (`signoff run signoff/nipox.toml` and `signoff/nipox_osc.toml`) | commit 5397cc1 |
| A | `signoff sim signoff/nipox.toml flow` | commit c8241d4 |
| B | `signoff sim signoff/nipox.toml logic` | commit c8241d4 |
| C | `make standby` | commit c8241d4 |
| D | `signoff sim signoff/nipox.toml refstart --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lv` | commit c8241d4 |
| E | `signoff sim signoff/nipox.toml powerdown --corner ff_hot` | commit 7435a47 |
| F | `signoff sim signoff/nipox.toml system --corner tt` | commit 7435a47 |
| G | a scratch deck of nipox_ctrl on the kit's cell netlists, 0.15 pF on core_on and an ideal EN edge of 0.1 ns, not kept | circuits of c8241d4 |
| H | `make trim-yield` | commit 1013503 |
| I | `signoff sim signoff/nipox.toml` with the model and trim benches at every corner and the start-up bench at tt and ss_cold at code 31, drawn by doc/plots.py | model bench on d16702d, start-up and trim on c8241d4 |

The circuits that these runs simulate are unchanged from 7435a47 to the commits named.

## Per corner

Trim bench on the extracted core, CI run on 5397cc1:

| Corner | Code | Error (MHz) | Power (dBm) | Efficiency (%) | Code 0 / 31 (GHz) | Step (MHz) | Drift (MHz) | Start-up (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 0.31 | 10.91 | 30.6 | 2.542 / 2.334 | 6.72 | 0.205 | 2.96 |
| ss_cold | 14 | 1.17 | 10.34 | 31.8 | 2.548 / 2.310 | 7.65 | 0.005 | 5.43 |
| ss_hot | 4 | 2.27 | 9.62 | 26.4 | 2.469 / 2.221 | 7.75 | 0.232 | 3.86 |
| ff_hot | 14 | 2.78 | 11.46 | 28.9 | 2.517 / 2.342 | 5.67 | 0.232 | 2.72 |
| ff_hot_lv | 10 | 1.01 | 10.26 | 27.3 | 2.498 / 2.322 | 5.71 | 0.133 | 3.49 |

![Start-up envelope](startup.png)

Start-up at code 31, the slowest code, at tt and ss_cold, on the extracted core (run I).

![Frequency against trim code](frequency_code.png)

Frequency against code from the model fit at each corner, with the codes that the trim bench
measured marked (run I).

![Frequency against VTUNE](frequency_vtune.png)

Frequency shift against VTUNE at code 15 from the model's varactor fit, evaluated at the VTUNE
points of the AC runs of the macro with the core off that it is fitted to (run I).

![Output power and efficiency against VDDC](power_vddc.png)

Output power and drain efficiency of the core and coils at code 15 against VDDC, with the bias
pins held where the macro puts them (run I).

The plots are drawn by doc/plots.py from the run folders of run I. `make plots` makes all of
them in one go.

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

At every locked corner, at the corner's VDDC, from `signoff sim signoff/nipox.toml model` on d16702d (run I):

| Corner | Amplitude at 1.20 V (V) | Slope (V/V) | Core capacitance (fF) | Model and macro, code 15 (GHz) | Model and macro, output power (dBm) | Power error (dB) |
|---|---|---|---|---|---|---|
| tt | 1.102 | 0.934 | 343 | 2.4345 and 2.4397 | 10.84 and 10.91 | 0.072 |
| ss_cold | 1.087 | 0.900 | 266 | 2.4282 and 2.4312 | 10.27 and 10.34 | 0.065 |
| ss_hot | 0.984 | 0.855 | 370 | 2.3457 and 2.3514 | 9.39 and 9.43 | 0.048 |
| ff_hot | 1.116 | 1.001 | 461 | 2.4249 and 2.4315 | 11.40 and 11.46 | 0.057 |
| ff_hot_lv | 1.083 | 0.971 | 422 | 2.4043 and 2.4125 | 10.20 and 10.25 | 0.048 |

The row holds at tt only, against 0.7 dB. At code 15 the model runs 3.0 to 8.1 MHz below the
macro, about one trim step, and its core fit comes from a run of the core and coils alone with
ideal code drives. Against the codes that the trim bench measured (run I), the model's curve is
within 13 MHz at every corner except ss_hot at code 31, where it runs 21.2 MHz high. There the
running macro spans 248 MHz from code 0 to 31, against the model's 214 MHz, which comes from AC
runs with the core off. The model's frequency is therefore good to about two trim steps, and a
system simulation that needs the carrier closer must take it from the trim bench. The fitted curve shape is what the trim yield uses, scaled to each corner's
measured code 0 and code 31, so the offset does not enter it. The logic bench shows the
compiled model's frequency within 0.23 MHz of the model's equations in Python (run B).

The model's start-up is not fitted. Its turn-on kick brings the envelope within 1 dB of final
0.85 ns after EN at tt and code 15, against 2.87 ns for the macro in the same bench (the model
bench's records in the CI run on 65cb3a5), so start-up and the datasheet's timing are taken
from the transistor benches, never from the model.

Production trim was run on 1000 model parts (`make trim-yield`, run H), 200 at each locked
corner, with each part's code-to-frequency steps spread by the standard deviation of the bank
bench's 30 mismatch samples at tt. Every part trimmed within 6 MHz, the worst at 2.55 MHz at
ff_hot_lv, and none was flagged. The parts are evaluated on the model's frequency equation in
Python, not in ngspice.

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
within its limit. The TRIM paths arrive 2 ns before EN rises, while the code latch is still
transparent, so they borrow, and their margin to the latch's closing edge is the 2.11 ns
left of the borrowing limit.

The logic bench runs the pin sequences (PD released with EN high and low, EN edges, TRIM
changed between and during bursts) on the RTL, on the netlist that Yosys writes and on the
cell netlist in Icarus, each against a reference model in the testbench, a reset test that
fails on any unknown output after PD, and the same sequence through ngspice's d_cosim with the
RTL driving the Verilog-A model at 1.20 V.

## Layout

![nipox_osc layout](nipox_osc.png)

nipox_osc is drawn by layout/nipox_osc.py as one symmetric cell of 60,861 um2, DRC clean in
KLayout and Magic and LVS matched (`signoff run signoff/nipox_osc.toml`).

## Unmet figures

These stand in signoff/pending with their best figures.

| Figure | Best figure | Limit |
|---|---|---|
| Code 31 at the cold crossings with fast devices or low capacitance | 2.4486 GHz at ff, -40 C, VDDC 1.26 V, VDDB 1.98 V, trimmed to 8.54 MHz and flagged | at most 2.420 GHz |
| Drift at the crossings | 1.467 MHz at ff, 85 C, high resistance and capacitance | at most 0.25 MHz |
| Code 0 with mismatch at ss_hot | 2.4375 GHz in one of five samples, trimmed to 2.61 MHz at code 0 | at least 2.460 GHz |
| Drift with mismatch | 0.671 MHz at ss_hot | at most 0.25 MHz |

The crossings are run with `make crossings` and the mismatch samples with `make mismatch`. The
trim yield above takes the bank's mismatch of its steps and the spread over the locked
corners. It leaves out the absolute offset that mismatch gives the whole curve at ss_hot, so
the part of the mismatch row that falls outside the bank's range is not in it.
