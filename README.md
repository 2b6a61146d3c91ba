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

## Results

nipox_osc is drawn by layout/nipox_osc.py (60,861 um2, DRC clean in KLayout and Magic, LVS
matched, `signoff run signoff/nipox_osc.toml`). Every figure below is from the whole macro
with nipox_osc simulated from its extraction, all other blocks as schematic netlists. The
sign-off tool labels such rows "on the schematic" because the other blocks are not drawn.
The figures come from `signoff run signoff/nipox.toml` in `.ci/run` on a clean clone of
commit 9be961e, and the Bench column names the bench of each. Each can be made alone with
`signoff sim signoff/nipox.toml BENCH --corner CORNER`. The schematic column gives the last
figure on the schematic, from the commit named, whose fixed tank capacitance took the place
that the drawn wiring takes now.

| Figure | Worst, extracted core | Where | Schematic | Limit | Bench |
|---|---|---|---|---|---|
| Output power after trim (dBm) | 9.60 | ss_hot, code 5 | 9.48 at ss_hot (306a9fe) | at least 7 | trim |
| Drain efficiency after trim (%) | 26.2 | ss_hot, code 5 | 24.9 at ss_hot (306a9fe) | at least 22 (stretch 35) | trim |
| Frequency error after trim (MHz) | 2.53 | tt, code 16 | 2.48 at tt (306a9fe) | at most 6 | trim |
| Code 0, slowest (GHz) | 2.479 | ss_hot | 2.480 at ss_hot (306a9fe) | own row, at least 2.460 | trim |
| Code 31, fastest (GHz) | 2.347 | ff_hot | 2.343 at tt (306a9fe) | own row, at most 2.420 | trim |
| Step beside the trimmed code (MHz) | 7.67 | ss_hot, codes 5 and 6 | 7.65 at ss_hot (306a9fe) | own row, at most 10 | trim |
| Drift, 25-40 ns against 130-150 ns (MHz) | 0.538 | ss_cold, code 15 | 0.748 at ff_hot_lv (306a9fe) | own row, at most 0.25 (pending) | trim |
| Enabled DC power (mW) | 42.3 | tt | 43.8 at tt (306a9fe) | at most 60 at tt | trim |
| Start-up, enable to 1 dB (ns) | 6.13 | ss_cold, code 31 | | at most 25 | startup |
| Thin-oxide stress (V) | 1.815 | ss_cold, code 0, VDDC 1.26 V, VDDB 1.98 V | 1.863 at ss_cold, code 0, VDDB 1.98 V (1f278e2) | at most 1.95 | stress |
| Thick-oxide stress (V) | 2.911 | ss_cold, code 0, VDDC 1.26 V, VDDB 1.98 V | | at most 5.5 | stress |
| Power-down current (uA) | 3.06 | ff_hot | 2.56 at ff_hot (306a9fe) | at most 5 at ff_hot | powerdown |
| Rail loop phase margin, divider on / off (deg) | 58.2 / 57.5 | ff_hot | | own rows, at least 45 | rail_loop |
| Reference start-up | starts, IREF 11.3 uA | ss_cold | | starts | refstart |
| Burst function | 0 | ss_cold and ff_hot_lv | | 1 (pending) | burst |
| Whole-macro system record | 0 | tt | | 1 at tt | system |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -119.9 | ff_hot_lv | | stretch, at most -112 | pnoise |

Per corner, on the extracted core (same run):

| Corner | Code | Error (MHz) | Power (dBm) | Efficiency (%) | Code 0 / 31 (GHz) | Step (MHz) | Drift (MHz) | VPK idle / rise (V) | Start-up (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 2.53 | 10.90 | 30.4 | 2.549 / 2.343 | 6.63 | 0.043 | 0.206 / 0.213 | 3.69 |
| ss_cold | 15 | 0.87 | 10.34 | 31.6 | 2.554 / 2.320 | 7.33 | 0.538 | 0.135 / 0.231 | 6.13 |
| ss_hot | 5 | 0.75 | 9.60 | 26.2 | 2.479 / 2.222 | 7.67 | 0.021 | 0.209 / 0.164 | 4.78 |
| ff_hot | 15 | 0.05 | 11.44 | 28.6 | 2.526 / 2.347 | 5.80 | 0.176 | 0.287 / 0.190 | 3.03 |
| ff_hot_lv | 12 | 1.90 | 10.22 | 26.8 | 2.507 / 2.326 | 5.74 | 0.309 | 0.261 / 0.149 | 3.82 |

The burst bench misses at ss_cold and ff_hot_lv, where a code-0 burst 20 ns after a
code-31 burst lies +3.99 and -2.66 MHz from the first against 2 MHz, and the row is on the
pending list (design notes, "Repeat burst after a short gap"). In the same run the system
record at tt failed its power-down check at 5.07 uA, 90 to 190 ns after PD. The rail's
pass device is now shut faster, and the system bench on the present sources
(`signoff sim signoff/nipox.toml system --corner tt`) passes at code 15 with 2.38 uA and
an error of 3.00 MHz. The next whole sign-off run is the check of that row. At tt the
varactor moves a trimmed burst by +4.9 MHz at VTUNE 0.3 V and -7.2 MHz at 1.5 V.

Pushing was measured with the pushing bench (150 ns packets at the trimmed code at both
ends of each supply) at tt on e2720f8, before the rail was raised to 1.49 V: +0.214 MHz/mV
on VDDC and -0.043 MHz/mV on VDDB. At ff_hot_lv on the schematic of 306a9fe it was
+0.344 and -0.085 MHz/mV. The 0.05 MHz/mV target is missed on VDDC at both and on VDDB at
the 1.62 V corner. `make pushing` on the present sources did not finish within the
bench's 60 minutes while other runs shared the machine, so it has no figure yet.

The phase noise is a Leeson estimate from `.noise` of the core linearised at its operating
point and the loaded Q of the tank with the core off, at code 0, because the kit gives an
on-state thick bank switch negative thermal noise. Long records, the crossings of the
corners and the mismatch runs are in doc/design_notes.rst with the commands that made them.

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
Icarus Verilog, Yosys, KLayout with its Python module, Magic, Netgen and the `signoff` command
on the path:

```
make demo    # the whole macro trimmed and bursting at tt: code, frequency, power and efficiency
make test    # the layout and its extraction, the pytest suite, then both sign-off runs
```

`signoff` is the sign-off command that the project needs. It is not part of the repository. Only
its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the
pending list in `signoff/pending`, which `make test` prints before the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level `nipox.spice` |
| rtl/ | the control logic in SystemVerilog |
| benches/ | ngspice decks and the command benches |
| layout/ | the klayout.db script that draws nipox_osc, the script that renders its picture, and the finger merge of its extraction |
| nipox/ | the production trim procedure and the waveform measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the pytest suite and its cases |
| doc/ | the design review table, the design notes and the picture of the nipox_osc layout |
