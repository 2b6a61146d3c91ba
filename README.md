# nipox

nipox is a 2.440 GHz class-E power oscillator for SKY130, built as a hard macro that is the whole
radio output of a duty-cycled FSK transmitter. A differential pair of nfet_01v8 switches under
nfet_g5v0d10v5 cascodes drives a centre-tapped tank and a 50 ohm differential port directly. Cross
feedback capacitors close it into an oscillator. A 5-bit MIM bank trims the frequency in
production, a pfet_01v8 varactor takes the FSK baseband, and a beta-multiplier reference sets the
bias. Enable switches only the footer and the cascode gate, so a burst starts from settled bias.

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

The datasheet, doc/datasheet.md, gives the pins, timing and every figure with its corner,
source and run, with the plots of the main curves.

## Results

nipox_osc is drawn by layout/nipox_osc.py (60,861 um2, DRC clean in KLayout and Magic, LVS
matched, `signoff run signoff/nipox_osc.toml`). Every figure below is from the whole macro
with nipox_osc simulated from its extraction, all other blocks as schematic netlists. The
sign-off tool labels such rows "on the schematic" because the other blocks are not drawn.
Unless a row names another run, the figures come from `signoff run signoff/nipox.toml` in
`.ci/run` on a clean clone of commit 5397cc1, and the Bench column names the bench of each.
Each can be made alone with `signoff sim signoff/nipox.toml BENCH --corner CORNER`. The
power-down path of the flying capacitor changed after that run (design notes, "Power-down
after a burst"); the change acts only at the power-down edges, and the two rows it touches
name their own runs. The schematic column gives the last figure on the schematic, from the
commit named, whose fixed tank capacitance took the place that the drawn wiring takes now.

| Figure | Worst, extracted core | Where | Schematic | Limit | Bench |
|---|---|---|---|---|---|
| Output power after trim (dBm) | 9.62 | ss_hot, code 4 | 9.48 at ss_hot (306a9fe) | at least 7 | trim |
| Drain efficiency after trim (%) | 26.4 | ss_hot, code 4 | 24.9 at ss_hot (306a9fe) | at least 22 (stretch 35) | trim |
| Frequency error after trim (MHz) | 2.78 | ff_hot, code 14 | 2.48 at tt (306a9fe) | at most 6 | trim |
| Code 0, slowest (GHz) | 2.469 | ss_hot | 2.480 at ss_hot (306a9fe) | own row, at least 2.460 | trim |
| Code 31, fastest (GHz) | 2.342 | ff_hot | 2.343 at tt (306a9fe) | own row, at most 2.420 | trim |
| Step beside the trimmed code (MHz) | 7.75 | ss_hot, codes 3 and 4 | 7.65 at ss_hot (306a9fe) | own row, at most 10 | trim |
| Drift, 25-40 ns against 130-150 ns (MHz) | 0.232 | ff_hot, code 14 | 0.748 at ff_hot_lv (306a9fe) | own row, at most 0.25 | trim |
| Enabled DC power (mW) | 42.2 | tt | 43.8 at tt (306a9fe) | at most 60 at tt | trim |
| Start-up, enable to 1 dB (ns) | 5.43 | ss_cold, code 31 | | at most 25 | startup |
| Thin-oxide stress (V) | 1.804 | ss_cold, code 0, VDDC 1.26 V, VDDB 1.98 V | 1.863 at ss_cold, code 0, VDDB 1.98 V (1f278e2) | at most 1.95 | stress |
| Thick-oxide stress (V) | 2.889 | ss_cold, code 0, VDDC 1.26 V, VDDB 1.98 V | | at most 5.5 | stress |
| Power-down current (uA) | 3.04 | ff_hot (`signoff sim signoff/nipox.toml powerdown --corner ff_hot` on 7435a47) | 2.56 at ff_hot (306a9fe) | at most 5 at ff_hot | powerdown |
| Rail loop phase margin, divider on / off (deg) | 63.8 / 56.0 | ff_hot | | own rows, at least 45 | rail_loop |
| Reference start-up | starts, IREF 11.3 uA | ss_cold | | starts | refstart |
| Burst function, code 0 again 20 ns after code 31 (MHz) | 1, -0.84 | ff_hot_lv | | 1, within 2 MHz | burst |
| Whole-macro system record | 1; 4.31 uA 90 to 190 ns after PD | tt, code 13 (`signoff sim signoff/nipox.toml system --corner tt` on 7435a47) | | 1 at tt | system |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -119.9 | ff_hot_lv | | stretch, at most -112 | pnoise |
| Model against transistors, output power (dB) | 0.072 | tt, code 15, 1.20 V (`signoff sim signoff/nipox.toml model --corner tt` on d16702d) | | at most 0.7 | model |
| Failures of the logic benches | 0 | RTL, gates, cells and the model (`signoff sim signoff/nipox.toml logic` on c8241d4) | | 0 | logic |
| Routing violations; setup and hold slack (ns) | 0; 0.00 and 0.27 | slow and fast Liberty, 5 % derate (`signoff sim signoff/nipox.toml flow` on c8241d4) | | 0; at least 0 | flow |
| Standby current, EN and PD low (mA) | 1.64 (1.07 at tt) | ff_hot (`make standby` on c8241d4) | | none | standby |
| Trim yield within 6 MHz, 1000 model parts | 100 %, worst 2.55 MHz | five corners with bank mismatch (`make trim-yield` on 1013503) | | | model |

Per corner, on the extracted core (same run on 5397cc1):

| Corner | Code | Error (MHz) | Power (dBm) | Efficiency (%) | Code 0 / 31 (GHz) | Step (MHz) | Drift (MHz) | VPK idle / rise (V) | Start-up (ns) | Repeat burst (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 0.31 | 10.91 | 30.6 | 2.542 / 2.334 | 6.72 | 0.205 | 0.206 / 0.214 | 2.96 | +0.64 |
| ss_cold | 14 | 1.17 | 10.34 | 31.8 | 2.548 / 2.310 | 7.65 | 0.005 | 0.135 / 0.233 | 5.43 | +0.20 |
| ss_hot | 4 | 2.27 | 9.62 | 26.4 | 2.469 / 2.221 | 7.75 | 0.232 | 0.209 / 0.166 | 3.86 | +0.29 |
| ff_hot | 14 | 2.78 | 11.46 | 28.9 | 2.517 / 2.342 | 5.67 | 0.232 | 0.287 / 0.193 | 2.72 | -0.35 |
| ff_hot_lv | 10 | 1.01 | 10.26 | 27.3 | 2.498 / 2.322 | 5.71 | 0.133 | 0.261 / 0.152 | 3.49 | -0.84 |

The repeat burst is a code-0 burst 20 ns after a code-31 burst, against the first code-0
burst. The efficiency target of 28 % is missed at ss_hot and ff_hot_lv, and the stretch of
35 % at every corner; the attempts are in the design notes. At tt the system record's
varactor moves a trimmed burst by +4.53 MHz at VTUNE 0.3 V and -7.47 MHz at 1.5 V (the system
run on 7435a47).

The drift row holds a 150 ns packet. Over a 1 us packet, `make settle` on 364ef79 (the same
core and rail, before the power-down changes) finds the frequency after 25 ns within 0.315
MHz (tt, code 15), 0.113 (ss_cold), 0.321 (ss_hot) and 0.255 (ff_hot) of its value at 1 us,
against the 0.25 MHz target, and the same bench on 7435a47 gives 0.159 MHz at ff_hot_lv
(code 10).

Pushing, `make pushing` on 364ef79 (150 ns packets at the trimmed code at both ends of each
supply): +0.280 MHz/mV on VDDC and -0.041 MHz/mV on VDDB at tt (code 15), +0.365 and -0.079
at ff_hot_lv (code 10). The 0.05 MHz/mV target is missed on VDDC at both and on VDDB at the
1.62 V corner.

The phase noise is a Leeson estimate from `.noise` of the core linearised at its operating
point and the loaded Q of the tank with the core off, at code 0, because the kit gives an
on-state thick bank switch negative thermal noise. Long records, the crossings of the
corners and the mismatch runs are in doc/design_notes.rst with the commands that made them.
Outside the locked corners, code 31 misses 2.420 GHz at the cold crossings with fast devices
or low capacitance, code 0 misses 2.460 GHz in two of five mismatch samples at ss_hot, and
the drift row is missed at six crossings and under mismatch. These stand in
`signoff/pending` with their figures.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDC | supply | 1.14 to 1.26 V | core supply, tank centre tap, logic |
| VDDB | supply | 1.62 to 1.98 V | reference, bias and bank gate drive |
| VSS | supply | 0 V | ground |
| EN | input | VDDC CMOS | burst enable, active high |
| PD | input | VDDC CMOS | power-down, active high, overrides EN |
| TRIM[4:0] | input | VDDC CMOS | trim code, followed while the core is off |
| VTUNE | input | 0.3 to 1.5 V | FSK baseband, mid-range 0.9 V |
| RFP, RFN | output | RF | differential output into 50 ohms |
| VPK | output | 0 to VDDC | peak-detector voltage for the tester |

A burst needs a rising edge on EN after PD has fallen, so a part released from power-down with EN
high stays quiet until EN falls and rises again. TRIM must be stable before EN rises.

## Running it

Two commands do all the set-up on a fresh machine with the SKY130 PDK under PDK_ROOT, ngspice,
Icarus Verilog, Yosys, OpenVAF, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout
with its Python module, Magic, Netgen and the `signoff` command on the path:

```
make demo    # the whole macro trimmed and bursting at tt: code, frequency, power and efficiency
make test    # the layout and its extraction, the pytest suite, then both sign-off runs
```

Other targets: `make model` compiles the Verilog-A model, `make flow` routes the control logic,
`make trim-yield` trims 1000 model parts, `make standby` records the standby current, and `make
plots` runs the benches behind the datasheet's plots and draws them. `make settle`, `make
pushing`, `make crossings` and `make mismatch` make the long records of the design notes.

`signoff` is the sign-off command that the project needs. It is not part of the repository. Only
its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the
pending list in `signoff/pending`, which `make test` prints before the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level `nipox.spice` |
| rtl/ | the control logic in SystemVerilog, and the same logic cell for cell for the flow |
| model/ | the Verilog-A model of the oscillator |
| flow/ | the OpenROAD flow configuration and constraints of the control logic |
| benches/ | ngspice decks, the command benches and the logic testbenches |
| layout/ | the klayout.db script that draws nipox_osc, the script that renders its picture, and the finger merge of its extraction |
| nipox/ | the production trim procedure, the waveform measurements and the model's equations and fits |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the pytest suite, its cases and the planted faults |
| doc/ | the datasheet and its plots with their script, the design review table, the design notes and the picture of the nipox_osc layout |
