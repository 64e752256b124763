Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and a second reading of the plan and the specification followed. Each case below is a failure that a reviewer worked through by hand on the plan as it then stood. The table gives its severity, the change that answers it, and the run or test of this repository that covers it. Where that run is not built yet, the case stands on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In detector mode the reset was released at cycle 8 and the sample taken at 45, so 32 nA at ss, 1.62 V, 0 C drove the CTIA below its output floor, it saturated through the hold, and the result folded back above about 35 nA.
     - serious
     - The CTIA is held in reset from cycle 46 to cycle 9 in detector mode and its window is sized for 32 nA for 3 us on the lowest Cint with the release step and offset.
     - Detector bench (frames at 32 nA, 2 and 10 times full scale, detector attached), rows ``detector_gain`` and ``detector_recovery``.
   * - R2
     - The clamp closed at cycle 0 while the CTIA reset lifted COL, so the charge of the reset transient went through the clamp and the next frame followed the previous code.
     - serious
     - The clamp closes at cycle 8, after the reset transient.
     - Channel bench, whose 16 measured frames include the wrap from code 15 to code 0 (``channel_tt``); the detector bench's bright frame followed by a dark one (``detector_recovery``).
   * - R3
     - A regular PMOS reset switch does not conduct at the reset level at ss, 0 C, and a high Ron puts a pole below the loop crossover in reset with the detector. The clamp and sample switches sit in the same dead band.
     - serious
     - lvt PMOS reset switch with its well at IN, lvt PMOS clamp, lvt transmission gate for the sample.
     - ``ctia_pm_reset`` at every corner, with and without the detector. The planted fault ``reset_switch_tenth`` fails it.
   * - R4
     - The buffer after the hold into 1 pF added about 300 electrons, the planned estimate counted the sample kT/C twice and weighted the buffer by the CDS transfer, and X and H floated in the noise operating point.
     - serious
     - 4 pF of kit MIM on OUT, a three-part estimate with each part counted once, and noiseless 1 GOhm bench resistors on the floating nodes.
     - Noise bench, which prints each part; tests of its post script with known spectra, in both orders, and with missing or garbled files.
   * - R5
     - The model agreement compared the model with a step built from the same block figures that set its parameters, so an error in taking them could not show.
     - serious
     - The model bench makes its own transistor run of the whole chain.
     - Model bench (``model_agreement`` at every corner): the block runs set the model's parameters, and the whole channel with bench-driven phases gives the step it is compared with.
   * - R6
     - After power-up the DAC unit gate line slews for about 150 us and the VREF_F filter takes milliseconds, so a tester that starts at once reads a wrong staircase.
     - serious
     - STARTUP shorts the VREF_F filter, and PRECHARGE pulls the unit gate line down through a replica inside the DAC beside the matched units. PRECHARGE ends 20 frames before STARTUP, so the line has settled when STARTUP falls.
     - Power-up bench from a VDD ramp at ss_cold (rows ``powerup_current`` and ``powerup_vref_f``).
   * - R7
     - A planted fault of 7 units in the 8-unit cell reads exactly 0.5 LSB of INL, on the limit.
     - serious
     - The planted fault takes 3 units in the 4-unit cell.
     - Faults ``dac_cell_three_units`` (fails ``dac_inl``) and ``dac_cell_model`` (fails ``model_inl``, the model's staircase from the DAC's own cell currents).
   * - R8
     - The full-scale sigma along the chain came to about 3.5% with a small NMOS turnaround.
     - minor
     - A larger turnaround and mirror finger, see the second review.
     - Row ``full_scale_mismatch`` on the DAC bench with 30 samples.
   * - R9
     - The closed-loop time constant with the detector is about 0.26 us at ss, 70 C, so the gain in test mode with a detector differs from the detector-mode gain by up to 2%.
     - minor
     - Budget of 0.3 us. The difference is stated in the datasheet.
     - Row ``detector_gain``.
   * - R10
     - The row switch is a PMOS driven by ROW_N, but the sequencer's row is high when selected.
     - minor
     - An inverter in the channel turns ROW into ROW_N.
     - ``channel_tt``.
   * - R11
     - The channel bench's power leaves out the sequencer.
     - minor
     - The flow reports the sequencer's power and the datasheet adds it.
     - Flow bench (``sequencer_power``) and the goal ``power_with_sequencer_uw``, which holds the sum at 90 uW or less.
   * - R12
     - The clamp level followed VDD one to one, so supply noise at the clamp instant reached OUT.
     - minor
     - The clamp takes a buffered copy of VREF_F.
     - Supply bench: AC on VDD through the three noise states with the CDS transfer, row ``supply_noise`` (100 e- per mV rms or less). Slow supply drift through VREF_F stays pending as supply_drift.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Clamp and CTIA shared VREF_F. In detector mode COL moves while the clamp is closed, and the charge through Csmp moved VREF_F, which is also the CTIA's non-inverting input, closing a positive loop near unity gain.
     - serious
     - The clamp level is a P then N follower copy of VREF_F inside the CDS, so Csmp's charge goes to the follower output and never reaches VREF_F. Its output resistance sets a lag error that is a fixed fraction of the detector-mode gain.
     - Row ``detector_gain`` (detector gain against test gain).
   * - S2
     - STARTUP stayed high for 16 frames after reset, so the channel bench measured almost every frame with VREF_F shorted to VREF and the unit gate line held by its precharge.
     - serious
     - The numbers of start-up and precharge frames are parameters of the sequencer. The channel bench builds it with one start-up frame and no precharge and starts from a settled operating point, so all 16 measured frames run with STARTUP and PRECHARGE low. The power-up rows are read over the first frame after STARTUP falls.
     - ``channel_tt``, ``powerup_current`` and ``powerup_vref_f``.
   * - S3
     - The full-scale budget of 3% systematic and 3% sigma reaches 12% at 3 sigma against 10%.
     - serious
     - The mirror output finger and the turnaround are sized so that systematic error plus 3 sigma stays within 10%.
     - Row ``full_scale_mismatch``: mean plus or minus 3 sigma of the full-scale error within 10% over 30 samples.

Review of the first landed channel
----------------------------------

The channel as first built on transistors was read again against the specification and the plan, and its noise figure was estimated by an independent route. Each case below was shown by a short single-bench simulation at one corner, some of them at corners outside the sign-off set.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - When the clamp opens, the noise of the clamp-level buffer and of the bias lines it passes on is frozen on X and H with the clamp switch's kT/C, and the CDS does not remove it. The estimate counted kT/C alone (about 86 e- at ss_hot) where a ``.noise`` run of the clamp state gives about 280 e-.
     - serious
     - The noise bench runs ``.noise`` in the clamp state and counts the noise that the clamp freezes on X and H (``clamp_e_rms``), and the bias lines that the clamp level and the output buffer share as a cross term (``shared_e_rms``). The clamp level was then quieted: 8 pF on BP and VCB in the cds cell, 8 pF on VPB in the bias cell, and Csmp from 2 pF to 2.5 pF. The estimate reads 407 e- at ss_hot in ``signoff run signoff/channel.toml`` of 22 December 2026, with the DAC extracted, 19% below the 500 e- limit (noise bench; the attempts are in the design notes).
     - Noise bench, which prints the clamp-frozen part (``clamp_e_rms``); tests of its post script with a known spectrum.
   * - L2
     - The CTIA settles with a time constant near 0.3 us after the reset release at cycle 10, so about a fifth of the release transient falls inside the CDS window, which opens at cycle 15. That part of the reset sample is not cancelled (about 100 e-).
     - serious
     - The noise bench reads the share of the release step still settling when the clamp opens from the deck's own release transient, and counts the frozen residue (``residue_e_rms``). More settling needs an earlier release or a later clamp in the sequencer, which stands on the pending list as release_settling.
     - Noise bench, which prints the reset residue (``residue_e_rms``).
   * - L3
     - The noise bench held X and H with 1 GOhm to VREF_F, which pulled VREF_F about 30 mV off its level and closed a loop through the clamp buffer in the clamp state. The sample switch opening between X and H was counted as kT/C_H.
     - minor
     - X and H are held from a bench source at the level that the DC bench reads, so VREF_F keeps its level and no loop closes in the clamp state. The sample switch opening is counted as kT C_X/(C_H C_total) on H (``sample_e_rms``).
     - Noise bench operating point against the channel transient's VREF_F.
   * - L4
     - A large photocurrent moves the CTIA while X is clamped (cycles 10 to 14), so above about twice full scale the held level folds back into the valid range. At ten and sixty times full scale a glint reads inside the range and cannot be flagged.
     - serious
     - An anti-blooming clamp in the CTIA, and a comparator strobed against VOVR that forces OUT to 0 V and raises OVR for a saturated frame (see P1).
     - Overrange bench, rows ``missed_flags``, ``false_flags`` and ``overrange_margin_lsb`` at every corner and at the crossings.
   * - L5
     - In detector mode the CTIA's reset at cycle 46 kicks the shared bias lines, so the held output 50 ns after the flag rises lay 2.4 to 4.6 mV below the level judged late in the flag.
     - minor
     - Judged over the whole flag. The largest departure from the late level is within 0.5 LSB at every corner, so the flag timing stays.
     - Row ``detector_flag_settling`` at every corner.
   * - L6
     - The power-up row read VREF_F 80 ns after its short opened, so an open pseudo-resistor or a slow leak passed.
     - minor
     - A bench of the bias cell reads the VREF_F filter corner from the settled admittance, and the settled offset of VREF_F from VREF.
     - Rows ``vref_filter_corner`` (1 kHz or lower) and ``vref_f_offset`` (within 100 uV) at every corner. An open pseudo-resistor fails the offset at tt and ss_cold.
   * - L7
     - The phase margin was 180 deg plus the unwrapped phase, so with the real cds load the bench printed about 430 deg, which passes whatever the loop does. The bench also copied the reference stack and a column load unlike the cds cell.
     - minor
     - The stability bench wires the injection_dac, bias, ctia, row_follower and cds cells as the channel does, with the loop probe between OUT and FB, and wraps the crossover phase into one turn against the phase at the bottom of the sweep.
     - Rows ``ctia_pm_reset`` and ``ctia_pm_integrate``; the planted reset switch at a tenth of its width fails ``ctia_pm_reset``.
   * - L8
     - ``detector_gain`` took the test staircase with the detector attached, but the tester reads it before any detector is bonded.
     - minor
     - A second channel with no detector, on the same sequencer lines, gives the test staircase.
     - Row ``detector_gain`` against the bare channel.
   * - L9
     - TEST_EN low for 3 us in mid-frame is never seen, since the mode is sampled only at a frame start, so the code does not restart.
     - minor
     - A rise of the synchronised TEST_EN is held in a flip-flop until the next frame start, where it restarts the code at 0. A low of one clock period is always seen.
     - Sequencer bench (``sequencer_failures``): the 3 us low from cycle 20 of the code-7 frame, a 100 ns low and a 20 ns low across one edge each restart the code. The planted fault ``code_restart`` removes the held rise and is caught.
   * - L10
     - At fs, 1.62 V, 70 C with low passives, OUT at code 15 sat near 0.21 V, where the N follower's sink cascode kept 0.09 V of drain.
     - minor
     - The output cascode of the N follower's sink (XMNC) is removed, XMNF is four times wider and the sink is eight stacks (4 uA). At the crossing fs_low_supply OUT at code 15 reads 0.195 V and the channel INL 0.294 LSB, and every row of the sign-off set is met at all eight crossings (``make crossings``).
     - Crossings table (``doc/crossings.rst``), corner fs_low_supply.

Review of the drawn DAC
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The merged extraction wrote ``M=n`` with no ``mult``, so each merged device drew one finger's mismatch and the mismatch rows of the extracted DAC read about 1.5 times wide.
     - serious
     - ``layout/extract.tcl`` writes ``mult`` equal to ``M`` on every merged device, and the make rule fails when one lacks it.
     - Rows ``dac_dnl_mismatch``, ``dac_inl_mismatch`` and ``full_scale_mismatch`` on the extraction (the last two at every corner); the comparison with the schematic at 30 and 300 samples is in the design notes under Layout.
   * - M2
     - The model carried no charge of the steering edges, so ``model_inl`` repeated ``dac_inl``, and it clipped at the plan's 0.2 V floor.
     - minor
     - The model carries each cell's edge charge and each pair's, the chain's curvature and the clamp's measured level, and the model bench compares its 16 levels with the transistors' code by code.
     - Row ``model_levels_lsb`` at every corner.
   * - M3
     - The noise and detector benches tied the detector's common to VREF_F through an ideal copy, which hid VREF_F's noise frozen on the detector at reset.
     - minor
     - The common sits on a fixed bench level. The noise estimate at ss_hot rises from 407 to 437 e-, through the reset residue.
     - Noise bench (row ``noise``), detector and overrange benches.
   * - M4
     - The design notes gave 42 to 50 e- per mV for the supply case and the README 96 e- per mV.
     - minor
     - One figure from one run at every corner, 83 to 96 e- per mV, with the drawn DAC's wiring from OUT to VDD as the cause of the rise over the schematic.
     - Row ``supply_noise``.
   * - M5
     - The common-centroid array is approximate: the outer live rows sit 3.6 um off symmetric and the diode's centroid 4.2 um from the array's centre.
     - minor
     - The offsets are stated in the design notes, with their effect under a linear gradient (0.01% of full scale for 1 uV/um).
     - Design notes, Layout.
   * - M6
     - ``test_rise`` was taken from the first synchroniser stage.
     - minor
     - It is taken from the second and a third stage, and a rise in the last cycle of a frame is taken directly, so neither the mode nor the restart latency changes.
     - Sequencer bench (``sequencer_failures``) with restarts in every cycle position it states.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An overrange threshold at a fixed offset below VREF_F has no valid setting, because the full-scale detector frame at ff_cold falls further than a 44-cycle test frame at ss_hot.
     - serious
     - Overrange is judged by saturation. The clamp's gate sits on VBN and VOVR is the clamp's own level at a 3000 times smaller current, 0.26 to 0.32 V over the corners. Both modes strobe at cycle 40, where a valid test frame has at most 25 of its 30 cycles of charge, because a test-mode strobe at cycle 50 flagged codes 14 and 15 at ss, 1.62 V, 0 C with low passives.
     - Rows ``missed_flags``, ``false_flags`` (detector frames), ``test_false_flags`` and ``test_missed_flags`` (codes 0 to 15 and the overrange test frame), ``trip_margin_full_scale`` and ``trip_margin_clamp`` (30 samples at tt), and the channel and overrange benches at the eight crossings (``doc/crossings.rst``).
   * - P3
     - At a hundred times full scale IN rose to 2.03 V, the DAC's switches conducted into DUMP, VREF rose and the next dark frame read 0.63 LSB off.
     - serious
     - The anti-blooming clamp, and FORCE, which holds X at the clamp level through the reset and lifts the column through an NMOS follower (without the lift the dark frame after a hundred times full scale read 0.70 LSB at ff, 1.98 V, 70 C with high passives). The clamp is at 0.3 of its first width, so that it leaves the code-15 frame alone at ss, 1.62 V, 0 C with low passives (design notes, Valid test frames flagged at the slow low-supply crossings), so beyond ten times full scale an overrange path in the CTIA opens a second clamp on BOOST and a triode sink, which hold IN within 50 mV of VREF_F at the strobe up to a hundred times full scale (design notes, Second clamp on the overrange path). IN still peaks up to 0.90 V above VREF_F for about 0.3 us after the release, which stands in ``signoff/pending``.
     - Rows ``overrange_recovery_lsb`` (dark after a hundred times full scale), ``input_rise`` (IN at ten times full scale) and ``input_rise_100x`` (IN at a hundred times full scale), also run at the eight crossings (design notes, Column slow to recover after a forced frame); the planted fault ``clamp_left_out`` fails ``input_rise``.
   * - P6
     - The overrange test frame, its place in the code order, the recovery of the code-0 frame after it, the strobe's kickback and a gain change at the frame start.
     - minor
     - The overrange frame follows code 15, injects for the whole frame with no reset until cycle 51, after the strobe, after 10 cycles of full code late in the code-15 frame. The frame after it clamps from cycle 0. The strobe rises 14 cycles (test) and 5 cycles (detector) before the sample opens; its kickback on CTIA_OUT reads 0.1 mV at tt. The gain change belongs to the low-gain mode.
     - Sequencer bench, channel bench (``test_overrange_recovery_lsb``, ``channel``), overrange bench.
