Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and
again after a second reading of the plan and the specification. Each finding
below gives the failing case, its severity, the fix and the test or run that
covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A tank sized without the coil's series loss resonates at 396 MHz with
       6.95 pF, and the top cluster ends near 402.5 MHz at slow_cold.
     - high
     - Tank sized on the parallel inductance of 23.2 nH (6.70 pF).
     - ``tuning`` bench at every corner (band_low, band_high).
   * - 2
     - Waits of 128 and 64 cycles at 50 MHz are shorter than the loop's
       settling, so decisions sample a slewing VCTRL and DONE can be set on
       a wrong code.
     - high
     - Decisions only at the end of a wait, DONE after two in-window
       decisions, and the clock rule of the Ports table.
     - ``model`` bench, whose loop runs cal_fsm on the reference clock
       from VCTRL at 0 and at VDD/2 (channels row), and the ``logic`` bench
       cases at 1 MHz and 50 MHz.
   * - 3
     - PD did not reach cal_fsm, so a PD pulse or a clock running through
       power-down lets it sample powered-down comparators.
     - high
     - PD through a kit buffer and a two-flop synchroniser. While PD is high
       CODE and DONE hold, counters clear and the comparators are ignored.
     - ``cosim`` bench (PD pulses with the clock stopped) and ``top`` bench
       (PD pulses before and after DONE), and the ``logic`` bench cases of
       PD in a wait and in a step, with the clock running and stopped.
   * - 4
     - A power-on reset that senses only dV/dt misses a 1 ms ramp, so the
       flops start random and calibration may never run.
     - high
     - Level-sensing reset with hysteresis, at most 50 nA, 0.80 to 0.95 V.
     - ``startup`` bench, por_startup row, at every corner.
   * - 5
     - Later wake-ups never compared, so drift or a channel 2.7 MHz away
       needs VCTRL outside the window.
     - medium
     - One decision after each later wake-up, at most one step.
     - ``top`` bench (a later wake-up with VCTRL above VH) and the
       ``model`` bench landing all ten channels at 0 and 85 C (channels
       row).
   * - 6
     - At 1.08 V a 15 + 26 + 15 ladder left 0.7 mV between the comparator
       window and the tuning window, so offset opens gaps and the code can
       cycle.
     - medium
     - Ladder of 14 + 28 + 14 units, one reversal then stop, designed
       overlap.
     - ``tuning`` bench (cluster_overlap) and ``make offsets``
       (doc/comparator_offsets.rst, below), and the ``logic`` bench case of
       a gap.
   * - 7
     - At 30 points a cycle trapezoidal integration reads 0.37% slow and
       Gear-2 reads 5.6 MHz slow.
     - high
     - Every bench that reports a frequency uses trapezoidal integration
       with a maximum step of T/200. The whole-circuit bench reports none.
     - ``tests/test_measure.py``: an ideal LC under the benches' options
       reads its own f0 within 0.02%.
   * - 8
     - Pairs at L = 0.13 um give a 5 MHz flicker corner and about
       -96 dBc/Hz.
     - high
     - Pairs at L = 0.6 um, with their capacitance in the tank budget.
     - ``phase_noise`` bench at every corner and both temperatures, which
       prints the corner and F beside the estimate.
   * - 9
     - The estimate left out the tail's noise near 2 f0 and the FM from the
       varactor bias resistor.
     - medium
     - Tail capacitor, varactor bias resistors of at most 20 kohm, and both
       terms added to the estimate.
     - ``phase_noise`` bench, which prints each added term.
   * - 10
     - A weak-inversion tail at L = 1 um has a 35 to 80 pF gate that a
       60 uA mirror cannot settle in 0.5 us.
     - high
     - Tail in moderate inversion with a pull-down boost while the filter
       is bypassed. It was later lengthened to L = 1 um (38 fingers of
       10/1 um, about 8 pF of gate) for its flicker noise through the
       current pushing, and still settles in 0.28 us at slow_cold.
     - ``startup`` and ``wakeup`` benches at slow_cold and at 0 C.
   * - 11
     - d_cosim has no leakage, so the power-down figure missed the logic.
     - medium
     - The power-down run uses cal_fsm mapped by Yosys to kit cells.
     - ``supply`` bench, pd_current row at fast_hot.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With PD raised and CAL_CLK stopped together near the end of a settle
       wait, a synchroniser clocked only by CAL_CLK never sees PD. After the
       wake-up the counter is not cleared and a decision comes a few cycles
       later instead of after 128.
     - high
     - Both synchroniser flops are forced to the power-down state while PD
       is high and released through two clock edges after PD falls.
     - ``cosim`` bench (cosim_sequences row) and ``top`` bench, both with
       CAL_CLK stopped together with PD.
   * - 2
     - With PD low during a slow supply ramp, the power-on reset releases
       near 0.8 V, calibration runs before the core can oscillate and ends
       on code 7.
     - medium
     - PD must stay high until VDD has reached 1.08 V and for 5 us more,
       while the power-on reset releases. The README's Ports table states it
       and every bench that ramps the supply does so.
     - ``top``, ``startup`` and ``supply`` benches ramp VDD with PD high.
       doc/datasheet.rst (Power-up and power-down) states the rule.
   * - 3
     - After DONE a later wake-up steps the code at cycle 128 while the loop
       is locked and the transmitter may be sending, so the carrier jumps by
       about 5 MHz.
     - high
     - A later wake-up stores its decision, and the step is applied on the
       first clock cycle of the next wake-up (the third CAL_CLK edge), while
       the loop is still acquiring. CODE is constant through a later
       wake-up.
     - ``cosim`` bench and ``top`` bench, which check CODE through a later
       wake-up and the step at the start of the next one.
   * - 4
     - Tuning plateaus of 70 ns are short against a varactor bias time
       constant of at least 66 ns, so Kvco reads low.
     - medium
     - Every tuning point is its own transient from a fresh operating point,
       so the varactor bias starts settled.
     - ``tuning`` bench, and the ``model`` bench, whose every fit point is
       its own transient in the same way.

Review of the first landing
---------------------------

The first schematic was run at every locked corner and at the crossings of
the MOS, cap_cmim and rppd corners, and the revised plan was reviewed once
more for faults in the budgets and in the corner coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The band misses at the crossings: 354.9 to 397.3 MHz at ff, 1.32 V,
       85 C with cap_cmim wcs and rppd bcs, and 414.0 to 473.3 MHz at ss,
       1.08 V, 0 C with cap_cmim bcs and rppd wcs.
     - high
     - The rppd term, measured as tail pushing, stays and is printed by the
       tuning bench. The band spans 371.7 to 450.5 MHz at tt on the
       schematic; after extraction the fixed and bank capacitors are
       trimmed, for 372.2 to 445.7 MHz at tt on the extracted core
       (design notes, "Cluster gap at the slow hot crossing").
     - ``vco_core`` configuration: band_low, band_high and cluster_overlap
       on the extracted core at tt and the four crossings.
   * - 13
     - Kvco spreads from 15.7 MHz/V at fast_hot to 34.4 MHz/V at slow_cold,
       because the varactor's gate-bias replica is fed through a resistor
       from VDD.
     - high
     - The replica is fed from the constant-gm reference and its current is
       taken back out of the VDD/2 tap, so the gate bias is VDD/2 from a
       resistor ratio plus a replica V_GS.
     - kvco_low and kvco_high at every corner; ``make crossings``.
   * - 14
     - Over a wider band Kvco follows f cubed, so code 7 at slow_cold passes
       40 MHz/V once the clusters are wide enough at fast_hot.
     - high
     - Varactor units of 9, 18 and 36 um a side switched with the bank
       bits, coupling capacitors at least three times the varactor's
       largest capacitance.
     - kvco_high at slow_cold and kvco_low at fast_hot; cluster_overlap at
       the crossings.
   * - 15
     - The phase-noise estimate was taken at code 3 and VDD/2, 388.6 to
       415.3 MHz, not at the carrier.
     - medium
     - The phase_noise bench finds the code and VCTRL of 402 MHz and of
       405 MHz, estimates both, prints both carriers and reports the worse.
     - phase_noise row at every corner and at 0 and 85 C; ``make
       crossings`` at the two slow crossings with cap_cmim bcs, where
       402 MHz falls on code 0.
   * - 16
     - A frequency was read before the amplitude settled (385.70 MHz from
       60 ns against 387.54 MHz settled).
     - medium
     - Frequencies are read only over cycles within 1% of the final
       amplitude, and a record with fewer than 12 such cycles fails.
     - ``tests/test_measure.py``: a growing envelope, a settled chirp and
       records too short.
   * - 17
     - Wake-up was taken from code 3, not from the slowest start.
     - medium
     - The wakeup bench starts from code 0 with VCTRL at VL and from code 7
       with VCTRL at VH and reports the slower.
     - wakeup row at every corner, 0 and 85 C.
   * - 18
     - Run one after another, the configurations pass 60 minutes with the
       extracted core.
     - medium
     - ``make test`` runs the three configurations side by side on the
       8 cores.
     - The clean-clone CI run of 9b68a1b: 49.2 minutes on 8 cores with
       the model, logic and flow benches and their faults, the
       whole-circuit bench 28.7 (slow_cold), 33.9 (tt) and 34.1 minutes
       (fast_hot) on the extracted core, under the 45-minute budget.

Comparator offset against the cluster overlap
---------------------------------------------

``make offsets`` gives untrimmed offsets with a sigma of 9.9 mV (VH) and
7.5 mV (VL) at tt and 8.2 mV and 6.1 mV at slow_cold, so 3 sigma is at most
29.6 mV. Times the largest Kvco of the clean-clone CI run of 8b11b51
(34.9 MHz/V, slow_cold) that is 1.03 MHz, as much as the smallest overlap
on the extracted core in
``signoff run -j 5 signoff/vco_core.toml`` (1.03 MHz at ff, 1.32 V, 85 C
with cap_cmim wcs and rppd bcs) and more than the 0.44 MHz of the slow hot
crossing in doc/crossings.rst. The cluster window lies at least 20 mV inside
the comparator window at every supply (0.25 (VDD - 1 V)), however, so only the 9.6 mV beyond that
margin narrows a cluster: 0.34 MHz at 34.9 MHz/V, and 0.46 MHz at the
steepest slope seen near a window edge (47.5 MHz/V, code 0 near VL at ss,
1.08 V, 0 C with cap_cmim bcs and rppd wcs, printed by the phase-noise
bench of ``make crossings``). That fits inside every overlap of the CI
corners and of the other crossings. At the slow hot crossing Kvco at the
centre is at most 28.1 MHz/V, which gives 0.27 MHz against its 0.44 MHz;
only where the slope at a window edge is 46 MHz/V or more could a 3 sigma
comparator open a gap there, which the one-reversal rule of cal_fsm then
has to end.

Review of the drawn and modelled macro
--------------------------------------

The macro with its drawn core, filter, model and datasheet was read again,
with scratch runs at one corner and a resistance extraction of the core.
Findings 19 to 23 and 28 to 38 are fixed in the design, findings 24 and 25
in the model bench and the datasheet, and each is covered by the row, test
or run named below. Findings 26 and 27 are still open and are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The phase-noise estimate took the tail's low-frequency noise from a
       tail copy with an ideal gate. With the bias cell on the gate, a tt
       .noise run gave 2.57e-10 A/√Hz at 160 kHz against 2.93e-11, a push
       term near -93 dBc/Hz at tt.
     - high
     - The bench drives a tail copy from a second bias cell with PD low and
       the bypass open. The reference carries 86 uA in devices of L = 2 um,
       the mirror to the tail is 1:19, and the filter is about 200 kohm with
       167 pF.
     - ``phase_noise`` rows (phase_noise, phase_noise_stretch) and the
       project row phase_noise_push_margin (at least 6 dB) at every corner,
       0 and 85 C. The bench prints the Leeson part, the push term, their
       sum and the bias chain's largest contributors.
   * - 20
     - VB discharged in power-down and came back with about 24 us, so the
       carrier at fast_hot, code 7, VCTRL at VDD/2 read 5.68 MHz off its
       settled value after a long power-down.
     - high
     - VB is driven by an amplifier with a PMOS output and the replica in
       its loop, on while PD is low, with the filter ahead of it and a
       precharge of the filter during the bias cell's bypass.
     - ``wakeup`` bench, long power-down cases at codes 0 and 7, VCTRL at
       VDD/2 and at the window edge; project row carrier_error.
   * - 21
     - The off bank and FSK switch nodes sat at VDD with the swing on top,
       up to 1.73 V between two terminals at fast_hot.
     - high
     - Off nodes parked at VPK (VDD/2) by NMOS devices, on nodes pulled to
       VLO, switch gates driven between VHI and VLO, and the core's input
       lines driven hard enough to stay within the rails.
     - ``stress`` bench and project row stress (at most 1.32 V) at every
       corner, 0 and 85 C. The planted fault bank_off_node_on_vdd pulls
       one off node back to VDD and must fail it.
   * - 22
     - The core's supplies reached the tail and the NMOS pair through 26.3
       and 23.9 ohm, the NMOS ring's current through single via cuts.
     - high
     - VDD and VSS strapped on TopMetal2 from the pins to plates over the
       tail and the pair, VT on Metal3 and Metal4, via arrays sized for the
       fast_hot current.
     - ``scripts/wire_resistance.py`` on an RC extraction of the drawn
       core (``make wire-resistance``, run by ``make test``), with its
       tests on networks of known answer.
   * - 23
     - The bank capacitor to switch wiring (4.8 to 9.3 ohm) was as large as
       the switches, and the coupling capacitor to varactor gate paths 8 to
       9 ohm.
     - medium
     - Bank feeds stacked to Metal5, varactor gates stacked along their
       straps.
     - The same script, against a quarter of each switch's on-resistance.
   * - 24
     - A channel can land only on its second wake-up after a temperature
       step, and no row judges it.
     - medium
     - The model bench prints each channel whose first wake-up did not
       land, with the temperature of the wake-up before it, and the
       datasheet gives the carrier's drift with temperature at a fixed
       code.
     - ``model`` bench at every corner (its loop's second wake-ups, and
       model.second_wakeups in the datasheet); the drift tables of
       ``make kvco`` (doc/kvco.rst).
   * - 25
     - Kvco at the carrier varies 4 to 1 from channel to channel, and the
       datasheet gives it only at the cluster centres.
     - medium
     - The datasheet gives Kvco at 402 and 405 MHz and at both window
       edges of every code, at every corner, 0 and 85 C.
     - The ``phase_noise`` bench's slope at each carrier
       (kvco_mhz_v_402 and kvco_mhz_v_405) in CI, and ``make kvco``
       (``benches/kvco.py``, doc/kvco.rst) outside it.
   * - 26
     - The review table, the model's power-on reset thresholds and the
       pending list disagree with the design.
     - medium
     - Open.
     - Listed in ``signoff/pending``.
   * - 27
     - The leaf schematics are grids of unwired devices.
     - medium
     - Open.
     - Listed in ``signoff/pending``.
   * - 28
     - A larger tail filter passes its own resistor's noise, set by C√R.
     - high
     - RF of about 200 kohm with CF of about 167 pF, RF held there by the
       tail-gate node's leakage (about 18 nA at fast_hot and 85 C).
     - ``phase_noise`` with the whole bias cell and filter in the .noise
       run; RF appears among the named contributors.
   * - 29
     - The tail gate's leakage through the filter resistor moves the tail
       current after the bypass opens.
     - high
     - RF held to about 200 kohm; the reference runs start from the
       operating point with PD low, so the leakage is in them.
     - ``wakeup`` bench, carrier_error row, and the tail-gate error it
       prints when the bypass opens.
   * - 30
     - A refresh of VB only at wake-up leaves the code step 0.7 to 1.9 MHz
       off.
     - high
     - The VB source stays on while PD is low, and its loop is benched.
     - ``wakeup_step`` bench, row carrier_error_step (3 to 4 and 4 to 3,
       VCTRL at VDD/2); ``vb_loop`` bench and row vb_stability (phase
       margin at least 45 degrees, codes 0 and 7, every corner).
   * - 31
     - The current-density rule left out Metal1 and contacts, and a path
       of vias doubles at the high via corner.
     - medium
     - Via arrays sized down to the source rows.
     - ``scripts/wire_resistance.py`` with every via at twice its typical
       resistance.
   * - 32
     - A reference taken from the end of a short run misses slow settling.
     - medium
     - The settled carrier and amplitude come from runs started at the
       operating point with PD low.
     - ``wakeup`` and ``wakeup_step`` reference runs.
   * - 33
     - A fast VB source passes its own and the replica's noise at 160 kHz.
     - high
     - RBF (2 Mohm) and CBF (20 pF) filter the reference ahead of the
       amplifier.
     - ``vb_offset`` bench's noise figure (project row vb_noise, at most
       10 nV/√Hz) and the VB term of the ``phase_noise`` bench, taken
       through the Kvco of VB that the bench measures by a pull on the
       source's input.
   * - 34
     - A switched VB buffer hands over after both read windows, and its
       offset is never sampled.
     - high
     - The source stays on while PD is low, so no hand-over case exists.
     - ``vb_offset`` bench over 20 mismatch samples (stretch row
       vb_offset, within 20 mV).
   * - 35
     - The filter resistor's noise at the tail does not fall with the
       mirror ratio, the reference or the bias devices' area.
     - high
     - CF enlarged for C√R within the tail-gate node's leakage, and the
       reference doubled at the same density with longer devices for the
       bias devices' own share.
     - ``phase_noise`` push term and push margin; ``wakeup`` tail-gate
       error.
   * - 36
     - The off varactor units' gates sat at 0 V against VCTRL at VDD, about
       1.65 V at fast_hot.
     - high
     - Off units held at VPL (0.36 VDD) by MWN0 to MWN2.
     - ``stress`` bench with VCTRL at 0, VL, VH and VDD.
   * - 37
     - A 12 ps step through every wake-up run costs 250 to 400
       core-minutes.
     - medium
     - A coarse step until shortly before each read window and a fine one
       across it.
     - Clean-clone CI time, with each wake-up run's time recorded in
       doc/design_notes.rst.
   * - 38
     - Carrier-error cases at the window edges miss the VB sensitivity at
       VDD/2.
     - high
     - Cases at VDD/2 added, and code steps in both directions.
     - ``wakeup`` (VDD/2 and the window edge) and ``wakeup_step`` benches.
   * - 39
     - One varactor edge for every code, linear in temperature, puts the
       model 1.4 MHz off at code 7 and 27 C.
     - high
     - A cluster curve for each code, parabolic in temperature.
     - ``model`` bench: model_agreement at each corner's temperature,
       model_defaults.

In the clean-clone CI run of 840bbc6 the rows of findings 21 and 36
(stress) and the resistance paths of findings 22 and 31 were met, the
planted fault bank_off_node_on_vdd was caught by the stress row (1.754 V
at fast_hot and 85 C, five of six corner-temperatures over 1.32 V), as were
the phase_noise row and the VB source's stability row. The carrier-error
rows of findings 20, 29, 30 and 38, the push margin of findings 19 and 35
at fast_hot and 0 C, the VB noise of finding 33 and the bank paths of
finding 23 were missed and stand in ``signoff/pending`` with their best
figures. The same run found the channels of the model bench's loop failing (2 at tt and 4 at fast_hot), which had passed before these fixes; it stands in ``signoff/pending`` with no attempt yet. Finding 37 is not closed either: that run's whole-macro configuration
alone took 121 minutes against the hour, and the clean-clone CI run of
975815b, with the changes of the design notes' "CI run times cut", took
107 minutes for all of CI.
