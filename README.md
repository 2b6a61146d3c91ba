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

nipox_osc is drawn by layout/nipox_osc.py (60,547 um2, DRC clean in KLayout and Magic, LVS
matched, drains within 0.11 % of each other, `signoff run signoff/nipox_osc.toml`). Every figure
below is from the whole macro with nipox_osc simulated from its extraction, all other blocks as
schematic netlists, except the schematic stress rows. There nipox_osc is its schematic with the
wire loads that `make wires` writes from the extraction into circuits/nipox_osc_wires.spice.
The sign-off tool labels such rows "on the schematic" because the other blocks are not drawn.
Unless a row names another run, the figures come from `signoff run signoff/nipox.toml` in
`.ci/run` on a clean clone of commit 39866fc, and the Bench column names the bench of each. Each can be made alone with `signoff sim signoff/nipox.toml BENCH --corner
CORNER`.

| Figure | Worst, extracted core | Where | Limit | Bench |
|---|---|---|---|---|
| Output power after trim (dBm) | 8.78 | ss_hot, code 8 | at least 7 | trim |
| Drain efficiency after trim (%) | 23.8 | ss_hot, code 8 | at least 22 (stretch 35) | trim |
| Frequency error after trim (MHz) | 2.95 | ss_cold, code 10 | at most 6 | trim |
| Code 0, slowest (GHz) | 2.510 | ss_hot | own row, at least 2.460 | trim |
| Code 31, fastest (GHz) | 2.372 | ff_hot | own row, at most 2.420 | trim |
| Step beside the trimmed code (MHz) | 9.10 | ss_hot, codes 8 and 9 | own row, at most 10 | trim |
| Drift, 25-40 ns against 130-150 ns (MHz) | 0.241 | ss_hot, code 8 | own row, at most 0.25 | trim |
| Enabled DC power (mW) | 41.6 | tt | at most 60 at tt | trim |
| Frequency at code 15, -40 and 85 C against 27 C (MHz) | 14.81 | tt (ss_hot 13.72, ff_hot 13.46) | own row, at most 15 | tempco |
| Pushing at code 15, VDDC / VDDB (MHz/mV) | +0.245 / -0.041 | tt; VDDC not met | own rows, at most 0.05 | pushing |
| Start-up, enable to 1 dB (ns) | 5.93 | ff_hot_lv, code 31 | at most 25 | startup |
| Thin-oxide stress (V) | 1.887 | ss_cold, code 0, VDDC 1.26 V, VDDB 1.98 V | at most 1.95 | stress |
| Thick-oxide stress (V) | 2.942 | ss_cold, code 0, VDDC 1.26 V, VDDB 1.98 V | at most 5.5 | stress |
| Thin / thick-oxide stress, schematic core (V) | 1.910 / 2.979 | ss_cold, code 0, VDDC 1.26 V, VDDB 1.98 V; `signoff sim` on a844f64 | own rows, at most 1.95 / 5.5 | stress_schematic |
| Power-down current (uA) | 3.04 | ff_hot | at most 5 at ff_hot | powerdown |
| Delivered share, core off, worst code (%) | 48.0 | ss_hot | own row, at least 43 | bank |
| Rail loop phase margin, divider on / off (deg) | 60.6 / 54.3 | ff_hot | own rows, at least 45 | rail_loop |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -120.4 | ff_hot_lv | stretch, at most -112 | pnoise |
| Model against transistors, output power (dB) | 0.096 | tt, code 15, 1.20 V | at most 0.7 | model |
| Failures of the logic benches | 0 | RTL, gates, cells and the model | 0 | logic |
| Routing violations; setup and hold slack (ns) | 0; 0.00 and 0.27 | slow and fast Liberty, 5 % derate | 0; at least 0 | flow |

The bank's plates grew from 3.3 to 3.5 um and the centring devices from 1 to 4 um in 39866fc, so
that code 31 reaches 2.417 GHz at the cold fast crossings with the MIM corner low (2.4105 GHz at
ff, -40 C, 1.26 and 1.98 V on the drawn core, a scratch burst). `make crossings`, `make
mismatch` and `make tempco` were last run on the bank before it (f53b219 and 21d37ec), where a
part trimmed once at 27 C stayed between 2.4222 and 2.4558 GHz at tt, ss_hot and ff_hot from -40
to 85 C. Those runs, VDDC pushing (0.245 MHz/mV) and the drift at three crossings and one
mismatch sample stand in `signoff/pending` with their figures, and the attempts are in
doc/design_notes.rst.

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
high stays quiet until EN falls and rises again. TRIM must be stable 18 ns before EN rises
(datasheet, Timing).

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
plots` runs the benches behind the datasheet's plots and draws them. `make tempco` trims at 27 C and runs the chosen code at -40 and 85 C. `make settle`, `make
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
