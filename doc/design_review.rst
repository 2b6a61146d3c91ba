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

Review of the first landing
---------------------------

The landed schematic was run outside its four corners, with 1 us bursts at the trimmed code,
crossings of the transistor corner with the passive corner and the supply ends, and the
detector with the core idle. The fifth locked corner, ff_hot_lv, comes from V4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss_cold and code 18 the frequency moved from 2.4410 GHz over 10 to 20 ns to 2.4331
       GHz after 500 ns, a settled error of 6.9 MHz, because VGB and the gate of the fixed
       capacitance were pumped by the swing and recovered over about 200 ns.
     - high
     - The fixed capacitance is a thick pfet whose gate is the drain, so it has no bias
       node. The varactor gate resistor is 5 kohm. The VCAS decoupling is held behind a
       switch while the core is off, and a flying capacitor charged from VDDC gives the
       rail the cascode gates' charge at turn-on and takes nothing back at turn-off (design
       notes, "Charge of the cascode gates at the enable edges"). On the extracted core,
       ``.ci/run`` on 5397cc1 gives drift_mhz 0.205 at tt, 0.005 at ss_cold, 0.232 at
       ss_hot, 0.232 at ff_hot and 0.133 at ff_hot_lv, and a code-0 burst 20 ns after a
       code-31 burst lies within 0.84 MHz of the first at every corner (``burst``). Over
       1 us, ``make settle`` on 364ef79 still finds 0.315 MHz at tt, 0.321 at ss_hot and
       0.255 at ff_hot after 25 ns, so the 0.25 MHz target over a long packet is missed
       (design notes, "Long records").
     - ``make settle`` (1 us packets at each corner's trimmed code), own row
       ``trim_settling`` (``trim.drift_mhz``), ``function_corners`` (``burst.ok``)
   * - V2
     - At ss and 83.5 C the step near 2.440 GHz was 12.6 MHz, and no code lay within 6 MHz.
     - high
     - Bank plates of 3.0 um. On the extracted core the step beside the trimmed code is 5.7
       to 7.7 MHz, the largest at ss_hot.
     - own row ``trim_step`` (``trim.step_mhz``) at every corner, ``make mismatch``
   * - V3
     - With ss at -40 C and res and cap low, code 31 lay only 2.1 MHz below 2.440 GHz.
     - high
     - Corner-stable capacitance from thick oxide alone, with no MIM in series. The drawn
       drain wiring, which extraction gives as fixed capacitance, replaces the thick pfets.
       On the extracted core code 0 runs at 2.479 GHz or more and code 31 at 2.347 GHz or
       less at the five corners, and a tt part lands at code 16.
     - own rows ``trim_reach_code0`` and ``trim_reach_code31`` at every corner, ``make
       crossings``
   * - V4
     - At ff, 85 C and both supplies low the efficiency was 21.2 %, and 18.6 % at ss_hot,
       because the cascode gate followed VDDB down.
     - high
     - VCAS from a rail near 1.40 V, cascodes of 2 mm and switches of 600 um. On the
       extracted core the efficiency is 26.2 % at ss_hot and up to 31.6 % at ss_cold, with
       9.6 dBm or more. The 28 % aim is missed at ss_hot and ff_hot_lv, with the attempts in
       the design notes.
     - ``drain_efficiency`` and ``output_power`` at every corner, ff_hot_lv locked
   * - V5
     - At tt the frequency moved by +0.21 MHz/mV with VDDC and -0.23 MHz/mV with VDDB.
     - high
     - The VCAS divider hangs from the regulated rail, whose reference has a line path from
       VDDB that cancels its rise. VDDB pushes by -0.043 MHz/mV at tt on e2720f8. VDDC still
       pushes by +0.21 MHz/mV, so that target is missed.
     - ``make pushing`` (packets at the trimmed code at both ends of each supply at tt and
       ff_hot_lv), own rows ``rail_phase_margin_on`` and ``rail_phase_margin_off``
   * - V6
     - With EN low the detector rests at 0.135 to 0.287 V over the corners, so a fixed 0.26
       V flag could not trip at the fast corners.
     - medium
     - The trim procedure reads VPK before EN and in the burst and flags a rise under 0.05
       V. The trim bench reads a rise of 0.149 V at ff_hot_lv to 0.231 V at ss_cold.
     - ``tests/test_trim.py`` (a dead part at each idle level, a weak part), the trim
       bench's ``vpk_idle_v`` and ``vpk_rise_v``, own row ``trim_passes``

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A rail near 1.55 V has 70 mV of headroom at ss_cold and VDDB 1.62 V, and an nfet
       follower cannot hold it.
     - high
     - Rail from a thick pfet pass device of 1200 um in a loop with a thick nfet pair, set
       near 1.49 V rather than 1.40 V so that the cascode has overdrive for the efficiency
       row (design notes). The rail sits at 1.47 to 1.50 V at VDDB 1.62 V, 136 mV under the supply at
       ss_cold, and the loop has 58 degrees of phase margin or more.
     - ``rail_loop`` with its two own rows at every corner, ``trim`` at ss_cold, ss_hot and
       ff_hot_lv
   * - W2
     - A 10 MHz step and 1 MHz of drift leave no margin under the 6 MHz limit.
     - high
     - Drift held to 0.25 MHz from 25 ns after the enable edge. On the extracted core the
       150 ns row is met at every corner (at most 0.232 MHz); over 1 us it is missed at
       three corners (V1).
     - ``make settle``, own row ``trim_settling``
   * - W3
     - The step and reach targets need an untrimmed spread within 7 %, and the landed
       crossings spanned 7.9 %.
     - high
     - Fixed capacitance of thick oxide alone and plates sized for the step. Extracted reach
       as in V3, crossings in the design notes.
     - ``make crossings``, own rows ``trim_reach_code0``, ``trim_reach_code31`` and
       ``trim_step``
   * - W4
     - A drift between two windows of a 60 ns record cannot see a 200 ns tail.
     - medium
     - The trim bench runs the trimmed code as a 150 ns packet and compares 25 to 40 ns with
       130 to 150 ns. On 1f278e2 this figure reads 2.21 MHz at tt, against the 0.25 MHz
       limit.
     - own row ``trim_settling``, and the design note "Settling figure that could not see a
       slow tail"
   * - W5
     - The CI time was not recounted for a fifth corner.
     - medium
     - The whole run with the extracted core, both configurations and their faults is timed
       by ``.ci/run``, with the figure in the design notes.
     - CI wall time printed by ``.ci/run``

Review of the second landing
----------------------------

The drawn core met every binding row at the five locked corners, and the cases below were run
on it with the extracted core. The figures of the fixes are in ``design_notes.rst`` and in the
datasheet, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Code 15 at tt drifts -290 ppm/C (2.4830, 2.4397 and 2.3932 GHz at -40, 27 and 85 C)
       against -39 ppm/C for the tank alone, so a part trimmed once at 27 C leaves the band
       above about 70 C.
     - high
     - The drift was split into the core's own share and the bias levels. The rail now falls
       with temperature, VGB is fed a current that falls when hot, and the VCAS node's
       impedance was lowered (design notes, "Frequency falling with temperature").
     - own row ``tempco`` at tt, ss_hot and ff_hot, ``make tempco``
   * - X2
     - The bank's range goes to temperature, and code 31 misses 2.420 GHz at the cold fast
       crossings.
     - high
     - Cutting X1 moves the hot corners up and frees range at ss_hot, where the mismatch
       samples now reach. The lower rail at ff moved the fast corners toward code 31, and the
       cold fast crossings missed because the MIM plates follow the capacitor corner. The
       plates grew to 3.5 um and the centring devices to 4 um (design notes, "Reach at the cold
       fast crossings"). ``make crossings`` and ``make mismatch`` are not yet rerun on them.
     - ``make crossings`` and ``make mismatch`` with the reach rows of
       ``benches/crossings.toml``
   * - X3
     - Drift at the high supplies is in the circuit (0.596 MHz at a 2 ps step, 0.598 MHz at
       1 ps) and follows VDDC.
     - medium
     - The flying capacitor's surplus at high VDDC and the M1 gate-mean tail were found. The
       flying capacitor is sized for 1.26 V, the divider load doubled and the gate resistors
       halved (design notes, "Drift at the high supplies").
     - own row ``trim_settling``, the ``settling_spread`` row of ``make crossings`` and
       ``make mismatch``
   * - X6
     - CI ran 2972 s on a clean clone.
     - medium
     - The coil fault is caught by the bank bench's delivered share instead of a whole trim
       (the fault stage fell to 411 s), the stress record is 60 ns, and the temperature row
       runs bursts at a fixed code. With the tempco and pushing benches added, `.ci/run` on a
       clean clone of 6827749 took 2907 s. Trim, tempco and pushing now run independent
       bursts together, start-up and model read the tester's burst, identical decks share one
       run, and the stress and burst records are shorter (design notes, "CI time of the
       sign-off benches"). `.ci/run` on a clean clone of 39866fc took 2390 s (spec stage
       1779 s, faults 356 s), under 45 minutes but over the 30-minute aim.
     - CI wall time in the closing note of each landing
   * - X8
     - The drawn drains differ: DP 653 fF and DN 676 fF, with DN coupled to the G4 line.
     - low
     - DP and DN are routed as mirror images through the bank on the top plates and M4, clear
       of the gate lines: 653.00 and 653.74 fF (0.11 %).
     - ``layout/drain_balance.py`` in ``make extract``, which fails above 1 %, and
       ``tests/test_drain_balance.py``
   * - X9
     - Devices written with m drew the mismatch of one finger.
     - high
     - mult equal to m on every multiplied kit device and in the merged extraction. The
       spread of code 0 at ss_hot was found to come from the reference current instead
       (design notes, "Mismatch of one finger on multiplied devices").
     - ``tests/test_netlist.py``, ``make mismatch``, ``trim_monotonic`` with samples

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The 15 MHz temperature target alone leaves code 31 at about 2.420 GHz at ff, -40 C and
       the high supplies.
     - high
     - The reach is judged as a sum at every crossing and mismatch sample with 3 MHz to
       spare. The cold fast crossing still misses and is listed with its figure.
     - ``reach_code0_spread`` and ``reach_code31_spread`` in ``benches/crossings.toml``,
       ``make crossings``, ``make mismatch`` with ff_cold_hv
   * - Y2
     - A PTAT bias has the wrong sign.
     - high
     - Each lever was measured first (-0.317 MHz/mV on VCAS, -0.330 MHz/mV on VGB at tt), and
       the rail now falls when hot. The pass device keeps 26 mV over its saturation voltage at
       ss_cold and VDDB 1.62 V, and the thin-oxide stress rose from 1.804 to 1.895 V.
     - ``stress`` at every corner, ``rail_loop``, ``trim`` at ss_hot for the efficiency
   * - Y4
     - A trim-then-run temperature bench in CI costs a whole trim a corner.
     - medium
     - The row reads bursts at code 15 at 27, -40 and 85 C. The trim at 27 C and rerun is
       ``make tempco``, outside CI.
     - own row ``tempco``, ``make tempco``
   * - Y5
     - Trimmed at 1.20 V and run at 1.14 V, +0.28 MHz/mV moves the carrier 17 MHz.
     - medium
     - Pushing at a fixed code has own rows at tt. VDDB is met. VDDC is listed with three
       attempts (design notes, "Pushing on VDDC").
     - own rows ``pushing_vddc`` and ``pushing_vddb``

Cases found on the fourth landing
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Schematic core without wire loads: thin oxide 2.07 V at ss_cold, code 0, 1.26 and
       1.98 V.
     - medium
     - Schematic simulated with the drawn core's wiring: 1.910 V.
     - own rows ``stress_thin_schematic`` and ``stress_thick_schematic``
   * - T2
     - The datasheet gave a 2 ns TRIM setup from the flow, a stop time from the model, FSK
       minima that follow the bench's windows, and no supply impedance.
     - low
     - 18 ns setup from transistor runs, extracted stop time, design target only, ideal
       supplies stated.
     - datasheet runs M and N, ``burst``
