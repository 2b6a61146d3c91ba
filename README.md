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

All figures are from the transistor schematic with estimated wire loads. nipox_osc is
drawn and passes its own configuration, signoff/nipox_osc.toml, but these figures do not
use its extraction yet. They come from `signoff run signoff/nipox.toml` on the sources in this
repository, which `make test` runs, and each can be made alone with
`signoff sim signoff/nipox.toml BENCH --corner CORNER`. Stress is the worst over codes 0 and 31
and VDDB 1.62 and 1.98 V at VDDC 1.26 V, and the column names where it occurs.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_lv | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Output power after trim (dBm) | 10.83 | 10.26 | 9.48 | 11.36 | 10.16 | at least 7 | trim |
| Drain efficiency after trim (%) | 28.8 | 29.8 | 24.9 | 27.5 | 26.0 | at least 22 (stretch 35) | trim |
| Frequency error after trim (MHz) | 2.48 | 0.89 | 1.28 | 0.19 | 1.73 | at most 6 | trim |
| Trim code | 16 | 15 | 5 | 13 | 10 | | trim |
| Code 0 / code 31 (GHz) | 2.542 / 2.343 | 2.554 / 2.327 | 2.480 / 2.242 | 2.512 / 2.342 | 2.497 / 2.327 | bracket 2.440 | trim |
| Enabled DC power (mW) | 43.8 | | | | | at most 60 at tt | trim |
| Start-up, enable to 1 dB, worse code (ns) | 4.86 | 9.50 | 8.35 | 3.85 | 5.91 | at most 25 | startup |
| Thin-oxide stress (V), code 0, VDDB 1.98 V | 1.739 | 1.860 | 1.710 | 1.761 | 1.761 | at most 1.95 | stress |
| Thick-oxide stress (V), code 0, VDDB 1.98 V | 3.170 | 3.245 | 3.069 | 3.068 | 3.068 | at most 5.5 | stress |
| Power-down current (uA) | | | | 2.56 | | at most 5 at ff_hot | powerdown |
| Reference start-up, IREF (uA) | 19.3 | 11.3 | 18.9 | 30.4 | 27.2 | starts | refstart |
| Burst function (ok) | 1 | 1 | 1 | 1 | 1 | 1 | burst |
| Code 0 again, against the first burst (MHz) | +1.33 | -0.23 | +1.72 | +1.39 | +0.80 | within 2 | burst |
| Whole-macro system record | ok, code 15, 2.11 MHz | | | | | ok at tt | system |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -120.4 | -121.7 | -127.1 | -119.5 | -118.5 | stretch, at most -112 | pnoise |

The trim rows were run alone with `signoff sim signoff/nipox.toml trim --corner CORNER` on
the present sources. The rows below them are older and will change in the next full run.
Drain efficiency is lowest at ss_hot, where the thick cascode spends the most on charging
the node below it (design notes, "Charge of the node between switch and cascode"). The
phase noise is a Leeson estimate from `.noise` of the core linearised at its operating point and the loaded Q of the tank with the core off, at code 0,
because the kit gives an on-state thick bank switch negative thermal noise. At tt the burst
bench moves the frequency by +6.90 MHz at VTUNE 0.3 V and -9.47 MHz at VTUNE 1.5 V from
mid-range.

The frequency still settles after the start-up window. In a 400 ns record at tt and code 17
(a standalone deck described in the design notes) it lies 0.55 MHz above its final value over
25 to 30 ns and 0.13 MHz over 55 to 60 ns, because the gate of the fixed tank capacitance
recovers with a time constant of about 36 ns. The design notes give the figures and the changes
that brought the drift at 25 ns down from 3 MHz.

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
| layout/ | the klayout.db script that draws nipox_osc, and the script that renders its picture |
| nipox/ | the production trim procedure and the waveform measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the pytest suite and its cases |
| doc/ | the design review table, the design notes and the picture of the nipox_osc layout |
