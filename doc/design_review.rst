Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and a second set of cases was raised later from the same two documents. Each finding
that held is listed with its failing case, its severity, the change that was made, and the
bench or test that now covers it. Bench names refer to ``signoff/nipox.toml``. Start-up
and VCAS times are from ``signoff sim signoff/nipox.toml startup`` at tt and ss_cold. The
capacitance shares, the small-signal spread and the step near 2.44 GHz are from the
standalone oscillator decks described in ``design_notes.rst``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 1.45 to 2 pF on each drain the stage is a tuned tank whose drain peaks near
       2 VDDC. A 170 ohm load a side then gives about 6.3 dBm at 1.14 V, under the 7 dBm
       limit.
     - high
     - Output branch of 3.6 pF and 4 nH, about 90 ohm in parallel a side. Feedback
       capacitors of 1.2 pF, VCAS near VDDB, 3.6 VDDC kept as the stress bound.
     - ``trim`` (pout_dbm) at ss_cold and ss_hot, ``stress`` (drain_peak_v)
   * - R2
     - MIM and junction capacitance move 11 to 19 % over the corners, so a bank centred at
       mid code leaves 34 MHz of error at ff_hot.
     - high
     - Fixed capacitance from a thick pfet held in accumulation behind a MIM capacitor,
       whose corner shifts oppose. Bank step near 9 MHz at 2.44 GHz. End codes flagged only
       when their error exceeds the limit.
     - ``trim`` (f0_ghz, f31_ghz, ferr_mhz) at every corner, ``bank`` (step_max_mhz),
       ``tests/test_trim.py`` for both end codes
   * - R3
     - Standard cells on VDDB hold 1.98 V across thin oxide.
     - high
     - Logic, footer driver and bank pull drivers on VDDC, thick level shifters into VDDB,
       stress taken over every MOS of the macro.
     - ``stress`` (thin_max_v at vddb 1.98), ``burst`` at ss_cold and ss_hot
   * - R4
     - A thick pfet driving the footer from VDDC barely turns on at ss and -40 C.
     - high
     - Footer driven by a thin inverter taper on VDDC.
     - ``startup`` (t_footer_ns) at ss_cold
   * - R5
     - A slow VCAS lets the tank seed decay before the core can grow.
     - high
     - VCAS divider rebuilt with a wide thick switch and 8.3 pF. VCAS reaches 90 % in
       1.8 ns at tt and 4.1 ns at ss_cold, over the 1.5 ns budget, yet the envelope settles
       in 4.8 ns and 9.3 ns.
     - ``startup`` (t_vcas_ns, t_footer_ns, t_settle_ns) at every corner
   * - R6
     - Releasing PD with EN high starts a burst at an unsettled code, above the band.
     - high
     - Arming state cleared by PD, so a burst needs a fresh EN edge.
     - ``burst`` (the pulse on PD with EN high), logic bench
   * - R7
     - Capturing TRIM at the EN edge moves the bank inside the start-up window.
     - medium
     - Code latch transparent while the core is off and held during a burst, TRIM setup
       time before EN in the datasheet.
     - ``startup`` and ``burst`` with the code set before EN
   * - R8
     - The coils of Q = 10 give a loaded Q near 3, not 5, so the phase-noise estimate is
       about -110 dBc/Hz.
     - medium
     - Budget with a loaded Q of 3; the stretch row is expected to stay unmet.
     - ``pnoise`` (l1m_dbchz, q_loaded)
   * - R9
     - Fault reruns and a long whole-macro record overrun the CI time.
     - medium
     - Reference start-up of at most 1 us, ``system`` limited to three runs, faults aimed
       at short benches.
     - CI wall time of the whole signoff run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With source, drain and n-well all on VTUNE the varactor is a plain MOS capacitor
       whose curve folds, so both FSK levels pull the frequency down.
     - high
     - Fixed. An n-well on VDDB left the device depleted below VTUNE 1.2 V, so the well is
       on VDDC, source and drain on VTUNE, and the gate held at VSS through res_high_po.
       The gate never reaches accumulation and the inversion edge lies near 1 V.
     - ``burst`` and ``system`` (ok needs shifts of opposite sign, each at least 1 MHz,
       at 0.3 V and 1.5 V)
   * - S2
     - An arming register clocked by EN adds its clock-to-output delay to the first burst
       after power-down, while the start-up bench times only the fast path.
     - medium
     - Already handled. The arming latch is set while EN and PD are both low and cleared
       by PD, so the EN edge passes only the AND gate. The start-up bench holds EN and PD
       low before the edge, so the latch starts set.
     - ``startup`` at every corner, ``burst`` (PD pulse with EN high)
   * - S3
     - The rows that bind on the extracted core were held only in a schematic
       configuration, so a DRC or LVS error or 0.5 dB of layout loss would pass.
     - high
     - Not built yet. A kind analog configuration for the drawn nipox_osc will run DRC,
       LVS, and the trim, startup and stress benches on the whole macro with the
       extracted cell at every corner.
     - listed in ``signoff/pending``
   * - S4
     - With 35 % corner-stable capacitance the corner spread of 8.9 to 14.1 % exceeds a
       trim range of about 4.5 % each way.
     - high
     - Fixed. The stable path is 51 % of the code-0 capacitance and moves under 1 %, so
       the weighted movement is 4.5 % at code 0 and 7.2 % at code 31, inside 8.5 %. The
       small-signal resonance moves -2.5 to +2.7 % at code 0 between ss and ff.
     - own rows ``trim_reach_code0`` and ``trim_reach_code31`` at every corner, and
       ``frequency_error``
   * - S5
     - A 4 um MIM plate in a 1 to 1.5 pF tank gives a step of 17 to 25 MHz.
     - high
     - Fixed. Each unit is two 3.6 um plates in series with a thick switch, sized from the
       step with the switch's off capacitance. The step is 8.8 to 9.0 MHz near 2.44 GHz.
     - ``bank`` (monotonic, step_max_mhz), ``frequency_error``
