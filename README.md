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

All figures are from the transistor schematic with estimated wire loads; nipox_osc is not
drawn or extracted yet. Each comes from `signoff sim signoff/nipox.toml BENCH --corner CORNER`
with the bench and corner given, run on the sources in this repository. `make test` runs every
bench at every corner again and prints the same rows.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Output power after trim (dBm) | 9.75 | 8.33 | 6.98 | 10.31 | at least 7 | trim |
| Drain efficiency after trim (%) | 25.9 | 23.7 | 18.6 | 25.1 | at least 22 (stretch 35) | trim |
| Frequency error after trim (MHz) | 3.46 | 5.02 | 5.62 | 0.76 | at most 6 | trim |
| Trim code | 17 | 18 | 12 | 15 | | trim |
| Code 0 / code 31 (GHz) | 2.612 / 2.301 | 2.661 / 2.282 | 2.601 / 2.211 | 2.573 / 2.309 | bracket 2.440 | trim |
| Enabled DC power (mW) | 41.3 | | | | at most 60 at tt | trim |
| Start-up, enable to 1 dB (ns) | 4.86 | 9.31 | 8.34 | 3.86 | at most 25 | startup |
| Thin-oxide stress at 1.26 V (V) | | | | 1.761 | at most 1.95 | stress |
| Thick-oxide stress at 1.26 V (V) | | | | 3.056 | at most 5.5 | stress |
| Power-down current (uA) | | | | 2.56 | at most 5 at ff_hot | powerdown |
| Reference start-up | started | started | | | starts | refstart |
| Burst function (ok) | 0 | 1 | 0 | 0 | 1 | burst |
| Code 0 again, against the first burst (MHz) | +5.55 | +1.97 | +5.15 | +6.65 | within 2 | burst |
| Whole-macro system record | ok | | | | ok at tt | system |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -120.5 | | | | stretch, at most -112 | pnoise |

At ss_hot the core misses the output power and efficiency rows, because the cascode has only
1.62 V of gate drive when hot. Both rows are on the pending list with these figures. The phase
noise is a Leeson estimate from `.noise` of the core linearised at its operating point and the
loaded Q of the tank with the core off, at code 0, because the kit gives an on-state thick
bank switch negative thermal noise. At tt and VTUNE 0.3 V and 1.5 V the burst bench moves the
frequency by +5.7 and -11.3 MHz from mid-range.

The burst bench still fails at tt, ss_hot and ff_hot. Every other check of the bench passes
there, but a code-0 burst that follows a code-31 burst runs 5 to 7 MHz above the first code-0
burst at the same time after its enable edge, against the 2 MHz that the bench allows. The
gate bias VGB sags by up to 9 mV during a burst and has not recovered when the next burst
starts. The row is on the pending list, and the design notes record the two changes tried.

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
Icarus Verilog, Yosys and the `signoff` command on the path:

```
make demo    # the whole macro trimmed and bursting at tt: code, frequency, power and efficiency
make test    # the pytest suite, then the whole sign-off run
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
| nipox/ | the production trim procedure and the waveform measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the pytest suite and its cases |
| doc/ | the design review table and the design notes |
