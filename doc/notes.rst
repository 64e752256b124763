Design notes
============

Each entry is a failure met while designing the channel, with its cause and the change that fixed it. Figures come from schematic runs at the corner named. Where a row is still open, its attempts are listed under Open rows.

Injection DAC
-------------

Stacked reference diode does not fit at 1.62 V
   A pfet_01v8 of W=8 L=10 needs 0.98 V of VSG at 10 nA at ss and 0 C, and its W=8 L=2 cascode about 0.85 V, so a stacked diode needs 1.83 V. The reference is a self-cascode instead. The main gate is taken at the cascode drain and the cascode gate sits 80 mV lower across a res_high_po resistor carrying the 1 uA, which leaves the main device about 0.15 V of drain swing. VBP and VBPC are therefore two lines, and the bias block copies the finger with the same two gates.

Cascoded units left no room for the steering switch
   With a stacked-diode unit gate the unit drain sat one VSG (0.9 V) below VDD while OUT sits 0.8 V below VDD. Each unit is now a self-cascode pair with both gates on the unit gate line and a short, wide cascode, which leaves about 0.5 V across the switch.

Off leakage read 4 pA at every corner
   The figure was ngspice's default gmin of 1e-12 S across each junction. The leakage point runs with gmin at 1e-15 and reads 0.1 pA at ff and 70 C.

Precharge sink too weak
   A W=10 L=2 sink gave only about 5 times the unit diode current. At W=20 it gives 10 to 13.5 times, and the 8 pF gate line comes down from VDD in about 60 us at ss and 0 C.

Precharge left a 50 us tail that broke the staircase
   The first channel run read 1.46 LSB of INL at tt. The precharge replica runs at ten times the unit density, so it leaves the unit gate line about 0.1 V low, and the line then settles with a time constant of about 25 us (8 pF against the 10 nA diode). The first frames after STARTUP injected up to three times their current. The precharge now has its own line, PRECHARGE, which the sequencer ends 20 frames before STARTUP (12 and 32 frames after reset), so the line is settled when STARTUP falls. A PRECHARGE_FRAMES of zero keeps the line alone through reset, and the channel bench builds the sequencer that way, so its 16 measured frames start from the settled operating point. INL at tt is now 0.07 LSB.

Post scripts could not import the shared linearity module
   ``python3 benches/dac_post.py`` puts ``benches/`` on the path, not the repository root. The post scripts add the root themselves.

Bias and CTIA
-------------

Cascode bias too tight
   Generators for VPC and VCN with a short bottom device left the current units 40 to 50 mV of drain, so a unit carried 0.58 uA instead of 1 uA. The bottom devices are long (W=0.42 with L=12 and L=16), which gives 0.15 V and 0.12 V of drain.

Bias start-up loop
   Cascoding the VBN diode from VCN closed a loop (VCN needs VPB, which needs VBN) that has a zero-current state. VBN and VPB come from plain series diode stacks in a straight chain from the reference.

VREF moved under the dump current
   A PMOS follower with its well at its source shifted VREF by 1.0 to 1.1 mV for the 32 nA of the dump node. An nfet_01v8_lvt follower, with its added body transconductance, brings the shift to 0.5 mV at 2 uA.

VREF level source out of headroom at ff
   With body effect the follower's VGS left the level source only 0.09 V at ff and 70 C. The level diode and the follower run at a quarter of the current density.

Set-point sink drift
   The uncascoded sink under the 0.2 V set-point resistor drew about 10% more at 1.36 V of drain (ff), so the resistor dropped 0.224 V. A cascode unit sits under the set point.

Low OTA gain
   The fold sinks sat at 0.114 V of drain with 11 uS of output conductance, for about 60 dB. NMOS cascodes at a third of the unit density raise the fold node to 0.166 V and the gain to 66 dB.

Reset switch release step
   A W=4 reset switch had 6.9 kOhm at ss and 0 C. W=6 met the on-resistance but released 42 to 46 mV at ff and 70 C. A half-width dummy on IN, driven by a local inverter, brings the release step to 19 mV or less.

Pseudo-resistor far too large
   Regular PMOS devices at zero VGS gave 3e14 to 1e18 Ohm, so femtoamperes of leakage would set uncontrolled offsets on VREF_F. lvt devices give about 4e8 Ohm at ff and 70 C (corner about 40 Hz on 13 pF).

Noise at 768 electrons
   The first channel read 768 e- at ss and 70 C against the specification's 500 (chain 694, kT/C 172, buffer 279). Three quarters of the chain's noise power came from the CTIA's folding sinks (7 uA each from W=2 L=2 units, half thermal and half 1/f), and the buffer's from the P follower, its source and the shared VPB line. The attempts, each read on the noise bench at ss_hot:

   1. Tail of 16 units, input pair doubled, 6 pF on the CTIA output, sinks of W=4 L=4: 551 e-. With 2 pF on COL and fewer sinks: 457 e- (chain 331, buffer 264).
   2. The same with the buffer rebalanced (P follower 4 uA, N follower 2 uA) and 4 pF on each bias line: 409 e-, but the detector-mode gain fell by 1.15% at tt and the bias lines took about 175 us to start.
   3. Sinks as 23 stacks of two bias units (lower gm, 370 um2 of gate against flicker), a tail of 20 units (19 uA), 2 pF on VPB and 4 pF on VCN, 1 pF on COL: 386.7 e- (chain 293, kT/C 171, buffer 186). With 2 pF on COL it read 368 e-, but the column lag at the clamp cost another 0.45% of detector-mode gain at ss_cold, so 1 pF was kept.

   The channel power at tt rose from 56 to 72 uW. The stretch row (300 e-) stays missed.

   The estimate of attempt 3 left out sources. When the clamp opens it freezes the noise of the clamp-level buffer and of the bias lines behind it on X and H, not only the switch's kT/C. The CTIA also settles from its reset release with a time constant near 0.3 us, so part of the reset sample is still moving when the clamp opens and the CDS does not cancel it. The sample switch opening between X and H leaves kT C_X/(C_H C_total) on H, not kT/C_H. Counted once each, the same circuit read 473 e- (chain 292, clamp-frozen 282, sample 121, reset residue 100, buffer 187), and 493 e- once the cross term of attempt 10 is added, under the 500 e- of the specification by very little. The attempts that followed aimed at 400 e- or less, each read on the noise bench at ss_hot, and attempts 4 to 9 were read before the cross term was counted:

   4. 4 pF of kit MIM on BP, the node between the two followers of the clamp-level buffer: 429 e- (clamp-frozen 199).
   5. 4 pF on the clamp level VCB as well: 420 e-. 8 pF on each: 415 e- (clamp-frozen 166). A capacitor on VCB adds no lag to the clamp once it has settled, since the follower sets the level's slope, but it raises the clamp switch's share of the frozen noise (the switch now sees the series capacitance), so going beyond 8 pF gains little.
   6. 8 pF on OUT in place of 4 pF: 405 e- (buffer 161). The buffer's flicker noise and the noise of the shared VPB line are not band-limited by it.
   7. Csmp of 3 pF in place of 2 pF, which raises the gain at H by 12%: 388 e- (chain 292, clamp-frozen 148, sample 114, residue 100, buffer 143), and 389 e- with the output-stage change for the crossings (below, under CDS). On the detector bench the detector-mode gain error rose to +1.55% at ss_cold and +1.47% at ss_hot, and the dark frame after ten times full scale to 0.29 LSB at ss_hot, because the clamp and the column carry more charge while the CTIA ramps during the clamp. At ss_hot the same circuit with Csmp at 2 pF read +0.73% and 0.12 LSB, and with Csmp at 3 pF but without the capacitors on BP and VCB +1.57% and 0.26 LSB, so Csmp alone costs that margin.
   8. Csmp back at 2 pF, with more on VPB in the bias block: 400.0 e- with 4 pF and 395 e- with 8 pF, which would slow the bias start-up (attempt 2). With 12 pF on OUT instead: 401 e-, and 399 e- with 16 pF.
   9. Csmp of 2.5 pF with the rest of attempt 7: 395 e- (chain 292, clamp-frozen 154, sample 116, residue 100, buffer 153). On the detector bench the gain error reads +1.25% at ss_cold and +1.14% at ss_hot, and the dark frame after ten times full scale 0.17 and 0.21 LSB.

   10. The bias lines reach both the clamp level and the output buffer, and a slow rise of VPB or VBN lowers the frozen clamp level and the buffer's output alike, so the clamp-frozen and buffer parts are not independent. The bench now sums the clamp level and OUT in the hold state, each weighted to the input, and adds the cross term of the two parts (127 e- as the root of its square with attempt 9, 414 e- in all). It assumes that the shared noise is slow against the 4 us between the clamp opening and the read, which holds for bias lines whose corners lie near 20 kHz. 4 pF on VBN in the bias block: 406 e-. 8 pF on VPB in place of 2 pF: 399 e- (chain 290, clamp-frozen 148, sample 116, residue 100, buffer 136, cross term 106). Both: 390 e-, but the detector-mode gain error at ss_cold rose from +1.27% to +1.44% (detector bench), so VBN gets no capacitor. VBN also biases the CTIA's folding sinks, which is the likely path, but it was not traced. With 8 pF on VPB alone the dark frame after ten times full scale reads 0.13 LSB at ss_cold. With 8 pF on VPB alone the power-up bench at ss_cold reads 0.46% for the injection current and 0.21% for VREF_F.

   Attempt 10 with 8 pF on VPB is the circuit now, with the hold capacitor unchanged. A larger Ch was not taken, because the gain at H falls with it and the buffer and clamp-frozen parts grow faster than the sample part shrinks. The CTIA's and the row follower's noise also reach the clamp-state node through Csmp above the clamp's bandwidth, which is about 7% of that part's power (per-device output of the same ``.noise`` runs), counted there as well as in the chain part.

Held output moved after the sample opened
   With the larger CTIA, slewing into reset cut off its cascodes, and their gate charge kicked VCN by about 80 mV. The CDS buffer's cascode shares that line, so the held level moved by up to 9 mV and the detector-mode gain read 1.6% low at tt. VCN carries 4 pF of kit MIM to VSS.

Stacked sinks instead of a larger unit
   A W=4 L=4 sink on the W=2 L=2 unit's gate carried 1.43 uA against 1.05 uA (narrow-width effect), so the output branches ran at 5.2 uA instead of 2 uA. The sinks are built from stacks of the bias unit itself.

Reset phase margin
   The lower current in the output branches moves the mirror pole down, and the reset phase margin fell from about 78 to 69 deg. It stays above the specification's 60 deg at every corner run.

CDS
---

Two level shifts put OUT under its current sink at ss
   With a regular nfet_01v8 in both N followers (the clamp-level buffer and the output buffer) each stage shifted down by about 0.27 V more than its P follower shifted up, so at ss, 1.62 V and 0 C the full-scale output would have sat at about 0.07 V, below the cascoded 4 uA sink. Both N followers are nfet_01v8_lvt.

Output sink out of saturation at fs, 1.62 V and 70 C
   With low passives at that crossing the output at code 15 sat at 0.21 V and the cascode of the output sink kept only 0.09 V of drain, so the output stage left saturation near full scale. The cascode is gone, so the sink's two-unit stacks take OUT directly, and the N follower is four times wider for a VGS about 50 mV smaller. On the channel bench at fs_low_supply code 15 now sits at 0.220 V (INL 0.17 LSB), and an operating point of the noise deck's hold state with H moved to give that level gives the upper sink device 0.18 V of drain against a saturation voltage of 0.085 V. The sink current moves by 4% over the output range, which the end-point fit takes as gain. Removing the cascode also takes the buffer off the VCN line that the CTIA kicks when it enters reset.

Overrange
---------

Clamp at the photocurrent's own level
   A clamp from IN to CTIA_OUT on a fixed gate cannot both carry 3.2 uA above the OTA's floor and leave the full-scale detector frame alone at every crossing: its current falls by a decade for every 55 mV (0 C) to 68 mV (70 C) that its source rises, and at ss, 1.62 V, 0 C with low passives the full-scale detector frame ends at 0.15 V, only about 0.1 V above the floor. The clamp's gate therefore sits on VBN, so it is a scaled copy of the bias's sink stack (10 uA at a source of 0 V) and its levels track the kit's corner, and VOVR is made in the bias from a follower and a sink on the same line, at the clamp's level for a current 3000 times below full. Bench-phase runs at every sign-off corner hold a saturated CTIA at 0.10 to 0.15 V at ten times full scale and 0.05 to 0.07 V at a hundred times, against VOVR of 0.26 to 0.32 V.

IN still rises at a hundred times full scale
   The clamp holds only once CTIA_OUT is low, and at 3.2 uA the CTIA's 6 pF output slews at about 1.6 V/us against the 16 V/us that IN would need, so IN rises to 1.8 to 2.1 V during the first 0.6 us after the release at every corner. Once the clamp carries the photocurrent, CTIA_OUT sits in the output stage's floor, and IN stays 0.33 to 0.36 V above VREF_F at a hundred times and 0.14 to 0.15 V at sixty times full scale (overrange bench, schematic). At ten times full scale the loop stays closed and IN sits within 11 mV of VREF_F. The row input_rise holds the ten-times frame within 50 mV; the hundred-times case stood in signoff/pending until the second clamp (Second clamp on the overrange path).

   Two operating-point sweeps at ff_hot (schematic, 23 December) show where the loop gives up. With IN held at VREF_F the clamp carries 3.2 uA with CTIA_OUT at 0.06 V (4.3 uA at 0.05 V, 2.2 uA at 0.075 V). Without the clamp and with IN 0.3 V high, so that the input pair is fully steered, the OTA's output sinks 1.8 uA at 0.05 V, 3.5 uA at 0.075 V and at most 5.6 uA, because the output cascode and the sink stack are in triode there. The two curves cross near 0.065 V with about 2.9 uA, short of 3.2 uA, so IN rises until the clamp's drain takes the rest. A clamp that carries 3.2 uA higher up, or a sink stack with more current at 0.06 V, would close the loop; the first raises the leakage at full scale (the clamp's 2.8 pA of the 9.8 pA at ff_hot, 1.0 nA at ss_cold), the second the sink's gm and the noise. The second was tried next (Low-voltage sink on the CTIA output).

Low-voltage sink on the CTIA output
   Operating points of the CTIA with IN held at VREF_F and OUT forced (ff_hot and ss_cold, schematic, DAC extracted) show that the folded output stage cannot keep its input pair balanced once OUT is below about 0.2 V, whatever it has to sink: at 0.06 V with the pair balanced it sources 3.7 uA at ff_hot, because the fold sink under IN's half is in triode and that half's current reaches OUT backwards through the output cascode. A clamp lifted 0.12 V, which keeps the stage in saturation, rang at about 3 MHz with no decay over 4 us after a step from 3.2 to 3.3 uA, so a fix must also damp the clamp loop. A clamp that carries 3.2 uA higher up was ruled out without a bench run, because set for 3.2 uA at 0.15 V it would carry about 70 nA where the full-scale detector frame ends at ss_cold.

   One attempt was built with the first, full-width clamp. A copy of one PMOS load unit senses the mirror branch and holds a node BOOST at ground in every valid frame (0.6 to 0.7 uA against 0.33 uA from three VPB source units). When the mirror branch falls below about half its current, BOOST rises on a long diode (W=0.42, L=16) and a 1.4 pF capacitor, helped by a minimum follower from the mirror-side fold node while the pair is fully steered, and eight W=0.42, L=2 devices sink from OUT in strong-inversion triode (3.3 uA at 0.06 V, about 40 uS, which damps the clamp loop). Without the capacitor, or with the sink in weak inversion, the loop oscillated at 2 to 3 MHz, and without the follower IN still read 0.31 V high at the strobe. With it, IN at a hundred times full scale read 16.2 mV from VREF_F at tt, 13.8 mV at ss_cold and 19.9 mV at ff_hot (overrange bench, which met every row), in_leakage 9.84 pA, phase margins 68.4 and 79.5 deg at ss_cold, channel INL 0.240 LSB and power 77.7 uW at tt, noise 437.0 e- at ss_hot, detector_gain +0.39% at ss_cold, and trip margins 278 and 40 mV (30 samples at tt). IN still peaked 0.53 to 0.88 V high in the first 0.3 us after the release. The crossings, the model bench and the planted faults were not run with it.

   It was not merged, because the clamp was then cut to 0.3 of its width (next entry). That clamp needs 3.2 uA at about 0.02 V, where the eight sink devices would carry roughly a third of it (an estimate from their conductance, not run), so the sink must be widened and judged again with the crossings. It was, and more was needed (Second clamp on the overrange path).

Valid test frames flagged at the slow low-supply crossings
   ``make crossings`` with the channel bench in its list (23 December, schematic, DAC extracted) found the test staircase broken at ss, 1.62 V, 0 C with low passives and at sf, 1.62 V, 70 C with low passives. Codes 14 and 15 (and code 15 at sf) tripped the comparator and read as forced frames, so the channel's INL read 8.03 and 9.35 LSB, and detector_gain, which compares the detector frames with that staircase, -61% and -65%. The overrange bench at the same crossings met every row, because a detector frame is strobed at cycle 40 with 25 of its 30 cycles of charge, while a test frame was strobed at cycle 50 with all of it. Four attempts were run (channel bench at ss, 1.62 V, 0 C with low passives unless stated):

   1. The test-mode strobe moved to cycle 40, as in detector mode. No frame is flagged, but the top codes crowd together (steps of 14 and 7 mV from code 13, against about 20 mV) and the INL reads 0.85 LSB, at sf 0.499 LSB. Without the clamp the same run reads 0.32 LSB, so the clamp takes a large part of the code-15 charge. There the frame ends about 0.15 V above ground, within one decade of the clamp's level at ten times full scale.
   2. With the clamp at a tenth of its width the INL reads 0.36 LSB, but IN departs from VREF_F by 107 to 217 mV at ten times full scale (overrange bench at that crossing, tt and ff, 1.98 V, 70 C with high passives), against the row input_rise's 50 mV.
   3. At half its width the INL reads 0.501 LSB, and IN rises 366 mV at a hundred times full scale.
   4. At 0.3 of its width (w=3, m=2) the INL reads 0.42 LSB, and at ten times full scale IN stays within 5.8 to 13.8 mV at the five sign-off corners, that crossing and ff, 1.98 V, 70 C with high passives. At a hundred times full scale IN now rises 0.55 to 1.15 V above VREF_F (overrange bench, sign-off corners), against 0.33 to 0.36 V with the first clamp, so it goes above VDD at ss_cold. The flags, the margin and the recovery rows still hold there, and the leakage into IN falls to 7.9 pA at ff_hot.

   The strobe at cycle 40 in both modes and the clamp at 0.3 are kept. The follower that sets VOVR is unchanged, so VOVR keeps its level and now lies 140 mV above the clamp's level at 64 nA and 263 mV above it at 3.2 uA at ss_cold (model bench, clamp 0.139 and 0.016 V, trip 0.279 V). The clamp levels and the figures at a hundred times full scale in the two entries above were read with the first clamp. With these changes the sign-off corners read (one run each, schematic, DAC extracted): channel INL 0.21 to 0.27 LSB, detector_gain -0.27% at ss_cold, model_levels_lsb 0.033 LSB at ss_cold, overrange_recovery_lsb at most 0.144 LSB, in_leakage 7.91 pA.

Second clamp on the overrange path
   With the clamp at 0.3 of its width, the low-voltage sink built as it stood left IN 1121 mV above VREF_F at a hundred times full scale at ss_cold (overrange bench, schematic, DAC extracted). Operating points of the whole channel in integration with the photocurrent swept from 0 to 3.4 uA (scratch decks, schematic, DAC extracted, 23 December) showed why: with six times the sink, OUT fell to 5 mV and IN still rose 0.28 to 0.47 V at 3.2 uA at the five sign-off corners and ss, 1.62 V, 0 C with low passives. The clamp on VBN, not the sink, was the limit: with its source at ground it carries about 3 uA, and IN rises until the clamp's drain gives it the rest.

   A second clamp from IN to OUT, on BOOST (W=0.42, L=2, four devices), takes the photocurrent once the path opens. In valid frames its gate sits near ground below a source at OUT, so it adds only a junction to IN. With it, and the triode sink four times wider (32 devices) so that it carries 3.2 uA with OUT at 31 to 36 mV, the operating points hold IN within 16 to 27 mV of VREF_F at 3.2 uA at the five sign-off corners and the eight crossings. Three attempts followed on the overrange deck (schematic, DAC extracted):

   1. Sinks of 8, 16 and 32 devices at ss_cold: after the release IN rang for about 1.5 us with 32 devices and longer with fewer, and its peak fell from 924 to 819 mV.
   2. With 32 devices, the sign-off run of 23 December 18:49 UTC read IN 105.6 mV from VREF_F at the strobe of the hundred-times frame at ff_cold, and the model bench stopped at ff_cold and ff_hot because its clamp frame was not held. At ff the path and IN's node, two integrators in one loop, oscillated at 2.5 MHz with IN swinging about 200 mV either way. Without the follower the path stayed stable but slow, with IN 0.78 V high for 2 us.
   3. A 50 kohm resistor in series with BOOST's capacitor, a zero near 2 MHz, stopped the oscillation at ff_cold. At ff_hot 100 and 200 kohm, or the capacitor halved with 50 kohm, left a sawtooth on IN that peaked 67 to 113 mV above VREF_F, and 20 kohm rang at ff_cold. 35 kohm with 0.34 pF straight on BOOST holds IN within -20 to +38 mV of VREF_F from 1.5 us after the release at the five sign-off corners (an ideal resistor in the scratch deck, then the kit's high-resistance poly at ff_hot and ff_cold, within 2 mV of it).

   The sign-off run of 23 December 19:05 UTC (schematic, DAC extracted) met every row with this circuit: IN at the strobe of the hundred-times frame 0.4 to 30.9 mV from VREF_F (new row input_rise_100x, 50 mV), input_rise at most 10.9 mV, in_leakage 8.22 pA at ff_hot, power 77.7 uW at tt, noise 433 e- at ss_hot, phase margins 66.5 and 77.4 deg at ff_cold, channel INL at most 0.268 LSB, detector_gain -1.50% at ff_hot, model_levels_lsb at most 0.052 LSB and overrange_recovery_lsb at most 0.21 LSB. IN still peaks 338 to 898 mV above VREF_F in the first 0.3 us after the release (figure input_peak_100_mv), while the CTIA's 6 pF output slews down to the clamp, so it passes VDD briefly at ss_cold and ss_hot; that stands in signoff/pending. ``make crossings`` on the same circuit (23 December, 19:35 UTC, schematic, DAC extracted) met every row at the eight crossings but the noise stretch goal, with IN at the strobe of the hundred-times frame 1.2 to 28.8 mV from VREF_F and its peak after the release 345 to 781 mV.

Forcing H moved the next dark frame
   FORCE first pulled H to ground. With the sample switch still closed, X followed, and the next frame's clamp had to return about a picocoulomb through the clamp buffer, while the collapse of the output sink kicked VBN by 8 mV and VPB recovered with a time constant near 28 us. The dark frame after any forced frame read 7 mV low at ss_hot (0.46 LSB). Leaving H alone instead read 9 mV high after a hundred times full scale, because X then overshot by up to 0.46 V when the reset lifted the column. FORCE now pulls only the p follower's output and OUT to ground and closes the clamp through a kit NOR with CLAMP, so X and H sit at the clamp level through the reset. The dark frame after a forced frame reads 2 mV low at ss_hot and 1 mV at tt.

Column slow to recover after a forced frame
   The overrange bench at the eight crossings (``signoff sim crossings/crossings.toml overrange``, schematic, 23 December) met every row but one: at ff, 1.98 V, 70 C with high passives the dark frame after a hundred times full scale read 10.9 mV high, 0.70 LSB. A run with the inner nodes written showed the column at fault. In the frames at 60 and 100 times full scale COL follows CTIA_OUT down to 0.54 V, and after the reset only the 2 uA column source lifts its 4 pF back (Csmp, Ccol and the wire, with X held by the clamp), at 0.5 V/us; the column was still 100 mV low at the end of the next reset and rose 15 mV between the clamp opening and the sample. VREF, 27 mV low after the DAC's output switches conducted while IN was above VDD, recovered over about 10 us. Two fixes were tried (overrange bench, schematic):

   1. A PMOS pull-up from VDD to COL, on FORCE through a minimum inverter, while FORCE is high. The crossing read 0.25 LSB, but the sign-off corners got worse (tt 0.13, ss_hot 0.26 LSB against 0.07 and 0.14 before): the pull-up lifted COL above its level, and when FORCE fell at the frame start the clamp was open until cycle 8, so X followed COL down and the clamp then pulled that charge back through the clamp buffer, the failure of forcing H above.
   2. An NMOS follower from VDD to COL with its gate on FORCE (0.42/1 um). It lifts COL towards VDD less its body-raised threshold, which by estimate lies below COL's dark level at every corner (the level was not read from a run), and the column source takes it the rest of the way, so COL should not overshoot. The crossing reads 0.073 LSB, and the five sign-off corners 0.063 to 0.160 LSB (ss_hot).

Code 0 after the overrange frame read off the staircase
   In test mode the CTIA of the overrange frame left saturation only at the next frame's reset, and with 1 us of reset the column was still rising when the clamp opened, so that code-0 frame read 3.4 LSB high at tt. The overrange frame now resets from cycle 55, after its sample opens, and it then still read 0.4 LSB high and put the channel INL at 0.53 LSB, because the column lifted X 0.27 V above the clamp level after FORCE fell at the frame start. The frame after an overrange frame now clamps from cycle 0, so X follows the column at the clamp level. The overrange frame's reset later moved to cycle 51, right after the strobe (Code-0 frame after the overrange frame, under Benches).

Planted clamp fault and the recovery row
   With the clamp left out, the dark frame after a hundred times full scale reads within 0.06 LSB of the one before (tt and ss_hot, bench phases), because the forced frame already holds X at the clamp level, so overrange_recovery_lsb cannot see the fault. IN at ten times full scale reads it at once (1.75 V at tt), so the planted fault is aimed at input_rise.

Leakage into IN and the clamp near full scale
   No bench read the leakage into IN once the anti-blooming clamp was in. The leakage bench holds the CTIA in closed loop at the dark level and at the end of a 32 nA detector frame (3.5 us, release to sample) and reads the drift of the charge on Cint over 10 us against the ramp's own step, so Cint need not be known. At ff_hot it reads 8.7 pA at the dark level and 9.8 pA at full scale (schematic, DAC extracted, run of 23 December): without the stand-in for the reset switch's well 3.0 pA, and without the clamp 7.0 pA, so the clamp adds 2.8 pA there and the well estimate most of the rest. The kit's combined models have no n-well to substrate diode, so the substrate to deep n-well diode stands in, with about 72 um2 and 36 um of edge for the two devices' well, an estimate from their sizes; the row in_leakage holds the larger of the two points at ff_hot within 10 pA, the budget the plan states at ff and 70 C. At the slow corners the figure is another matter: the full-scale detector frame ends at 0.27 V at ss_cold and 0.36 V at ss_hot, near the trip level, where the clamp carries 1.03 nA and 0.61 nA (same run). That current flows only in the last part of a frame near full scale; the row detector_gain, which compares a 32 nA detector frame with the test staircase, read +0.38% at ss_cold in the last run of the detector bench, within its 2%.

Detector common on a fixed level
   The noise and detector benches tied the detector's common to VREF_F through an ideal copy, which removed VREF_F's noise from the charge the reset freezes on the detector. On a fixed bench level the reset charge at ss_hot reads 995 e- in place of about 530 e-, the uncancelled residue 186 e- in place of 99 e-, and the noise estimate 437 e- in place of 407 e- (noise bench, schematic with the DAC extracted).

Sequencer and co-simulation
---------------------------

Missed clock edges
   Frames came out 4.3 to 5.5 us long. An adc_bridge with in_low below in_high gives an unknown value between the two, and Verilog counts both 0 to x and x to 1 as a rising edge. Both thresholds are set to VDD/2.

Kit transistors as M devices
   ``could not find a valid modelname``: the kit's devices are subcircuits and take the X prefix.

Outputs unknown before the first clock in Icarus
   A testbench that declares ``rst_n`` low from time zero makes no falling edge, so the asynchronous reset never acts. The reset test must drive ``rst_n`` from high or unknown to low. In d_cosim the inputs start unknown and fall to zero, so reset takes hold at once.

A short low of TEST_EN was not seen
   With TEST_EN low for 3 us from cycle 20 of the code-7 frame, the codes went on 8, 9, 10, because the mode was sampled only at a frame start and the code restarted only when that sample changed. A rise of the synchronised TEST_EN anywhere in a frame is now held in its own flip-flop until the next frame start, where it restarts the code at 0. A low that is caught at one clock edge is seen, which a low of one clock period plus the flip-flop's setup and hold always is. An 80 ns low between two edges is not seen (sequencer bench). Compared in Icarus with the sequencer as it was, the outputs are the same in every one of 97,357 samples with TEST_EN steady, through resets, and through 200 changes of TEST_EN each held at least 67 cycles. That comparison was run once and its testbench is not kept in the repository.

Flow timed at two Liberty corners did not cover the temperature range
   The slow corner at 100 C and the fast one at -40 C were the first pair. In the kit's tables some cells are faster hot and others faster cold at either supply, so each process end is timed at both temperature ends (ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95). The kit has no Liberty above 1.95 V. OpenROAD's ``check_setup`` here prints nothing and returns 1, so unconstrained end points are not counted by the flow bench.

Sequencer power
   The first routed sequencer took 20.4 uW at typical, so the channel with its sequencer came to 96.5 uW against the specification's 90 uW. Nearly all of it was clock energy: about 41 fJ a cycle on the clock pin of each of 34 flip-flops, whether data moves or not, and a clock tree of 6 uW. The attempts, each read on the routed layout with the tt Liberty:

   1. The stock clock tree of clkbuf_8 with dummy loads: 25.6 uW. clkbuf_4 and no dummy loads: 20.4 uW (registers 14.0, clock 6.0, logic 0.4).
   2. The registers that change only at a frame start or a rise of TEST_EN (mode, code, start-up count, restart, row, startup, precharge) run from the kit's clock gate dlclkp_1, enabled at those edges, and the five phase registers from a second gate, enabled when one of them is about to change. inject[4:1] is the AND of the code and the registered injection window, which cannot glitch because the code changes only at a frame start, where the window is low on both sides of the edge. 30 flip-flops and two gates: 13.8 uW, because the tree builder put 15 clkbuf_4 on the four clock nets to balance them.
   3. One root buffer on the clock and no tree, since skew hardly matters against a 100 ns period: 8.9 uW with OpenSTA's default activity.

   OpenSTA's default activity gave the frame gate an enable duty of 0.25 where it is 1/64, and the phase gate one of 0, so the phase registers counted as zero. The flow now simulates the routed netlist with the kit's cell models for 16 test frames and 16 detector frames and reads that activity back (every one of its 500 pins annotated): 9.33 uW in test mode and 9.16 uW in detector mode. The extraction had also been read into the first timing corner alone, which left tt with 11% less wire on the clock net. The outputs are the same as before the gating in every sample of 56 million over random TEST_EN and reset stimulus in Icarus, and on the routed netlist with unit delays over 20 million samples. Those comparisons were run once and their testbenches are not kept in the repository. The sequencer bench, which is kept, checks every output bit cycle by cycle.

   The overrange frame, the comparator strobe and the third stage of the TEST_EN synchroniser added three flip-flops. A third stage on the free-running clock would have cost about 0.4 uW of clock energy alone (41 fJ a cycle at 10 MHz, an estimate that was not run), so it sits on the frame clock, whose gate is now enabled whenever the second and third stages differ as well as at a frame start. It then always holds the second stage's value of the cycle before, as a free-running stage would. The injection window is now high across the frame starts into and out of the overrange frame, where the code holds 15 or falls to 0 together with the window, so the AND still cannot pulse. The routed sequencer reads 9.38 uW in test mode and 9.15 uW in detector mode (``make flow``, 33 flip-flops and two gates), against 9.33 and 9.16 uW for the sequencer before these changes in the same flow. The activity windows are now 17 frames long, so that the test window holds one whole code order with its overrange frame.

Restart missed in the last cycle of a frame
   With test_rise taken from the second and third synchroniser stages, a low of TEST_EN caught only at the edge that starts cycle 61 reaches the third stage in cycle 63. That cycle is the frame start, where the restart flip-flop is cleared, so the rise would have been lost and the code would have stepped on. The code decision at the frame start takes the rise directly as well as the held one. A low caught at any edge from one mode sample up to the edge before the next therefore still restarts the code at 0, as before the third stage was added. The sequencer bench puts a 20 ns low across that edge in a code-15 frame, and with the direct term removed it reads 1113 failures.

Overrange frame held at the dark level in the model
   ``model/channel_model.sv`` has no anti-blooming clamp and no overrange comparator. In the overrange frame its CTIA, which is not reset after the code-15 frame, reaches the 0.2 V floor before the clamp closes at cycle 8, so the CDS sees no step and the held OUT sits at the chain offset of 0.850 V, the dark level. This is the fold-back that the overrange detector is there to flag. The sequencer bench checks the overrange frame's phases cycle by cycle and that its held level stays put through the flag, but does not judge the level. The model now carries the clamp, the comparator and the forced level, and the sequencer bench holds the overrange frame's OVR and its forced level.

Decks with 12 sequencer outputs
   With the wrapper's vector at 13 bits, the channel, detector and power-up decks still listed 12 output nodes. ngspice ran on with a warning (``mismatched XSPICE/co-simulator output counts: 12/13``) and gave the listed nodes the most significant bits, so only the strobe was dropped, but the sign-off takes no value from a run that prints that warning, and the channel rows at tt read "not measured". Each deck now lists the 13 nodes in the wrapper's order, with dstrobe last and not bridged to any analog node.

Channel bench reads the overrange frame as a second code 15
   The channel bench runs 116.5 us, so its last test frame was the wrap to code 0 after code 15. With the overrange frame in its place, the injection lines read code 15 in both of the last two test frames, and ``signoff sim signoff/channel.toml channel --corner tt`` stops in its post script (``codes of the last 16 test frames [1, 2, ..., 15, 15]: missing [0], repeated [15]``), so the rows power, channel_tt and channel give no value. The deck must run one frame longer so that its 16 measured frames still hold the wrap, the post script must leave out the overrange frame (its injection lines are high from the frame start), and the power window, which ends with that frame, must be chosen again, since the CTIA saturates there. None of this is done yet, so those three rows fail until it is.

Clock edges set the time step of the co-simulated benches
   At tt the channel bench took 8,671 time points for its first 20 us, 36 a cycle in the quiet cycles, and 26 of those sat within 5 ns of the two clock edges. Each corner of the 1 ns analog clock source is a breakpoint, after which ngspice restarts at a tenth of its step and doubles it back up to 10 ns, whether or not the sequencer's outputs change. The four co-simulated benches (channel, detector, overrange and power-up) now clock the sequencer from a digital oscillator (d_osc at 10 MHz), which costs the analog side no time point, and the same 20 us took 3,153. A first cut with the oscillator's edge at 20.5 ns and the cosim's delay of 10 ps failed with ``time reversal`` in the Icarus shim: d_cosim advances Icarus only after a step has been accepted, and when Icarus then answers earlier than the step's end by more than the delay, it cuts the step back to that time, and a rejected retry of that shorter step can land before it. The oscillator now rises 5.7 ns into each cycle, and the cosim's delay is 15 ns, longer than any time step (the power-up bench's largest step is held to 10 ns), so Icarus always answers within the delay and no step is cut back. The sequencer's outputs change 20.7 ns into each cycle as before. The bench inputs RST_N and TEST_EN change 0.5 ns into a cycle, before the oscillator's edge, so every edge samples them as before. Each run alone on an idle machine (``signoff sim signoff/channel.toml BENCH --corner C``, 23 December): channel at tt 149 s against 353 s in the last CI, overrange at tt 92 s against 186 s, detector at tt 388 s against 973 s, power-up at ss_cold 586 s against 1525 s. Their figures moved by less than their own run-to-run spread: channel INL 0.2385 against 0.2382 LSB, detector_gain -0.467 against -0.445%, overrange_recovery_lsb 0.102 against 0.097 LSB, powerup_current 0.124 against 0.160%.

   The model bench's edge run stays at a step of 2 ns: at 10 ns and 4 ns its check that each cell carries its dc current late in the window failed (2.069 and 1.986 nA against 2.016 nA at tt).

Benches
-------

Model bench
   The model's full-code step agreed with the whole channel within 0.64% at every corner on the first run. A 2 ns time step moves the transistor step by 0.03% at tt, and a dark frame after a full-code frame sits 0.38 mV higher (0.13% of the step), a memory the model does not have. The first tests of the parameter arithmetic compared Cint and currents in farads and amperes with ``pytest.approx``, whose default absolute tolerance of 1e-12 let a planted 3% error in Cint pass. They now compare in fF and nA, and each of seven planted errors in the arithmetic fails at least one test.

Model staircase without the charge of the steering edges
   model_inl read 0.0001 LSB against 0.22 to 0.27 LSB on the transistors, because the model carried no charge from the steering edges, so the row repeated dac_inl. The bench now runs the 16 codes on transistors as the sequencer gives them and holds the model's levels to them code by code (``levels_lsb``, in the transistors' end-point LSB). The model as it was read 0.31 LSB at tt at the CTIA output. The attempts, on the extracted DAC, read at tt unless a corner is named:

   These attempts were run before the anti-blooming clamp was added to the CTIA.

   1. Edge charges of each cell alone from the DAC into a source at the dump level, and the charge that each steered node keeps when IN sits above that level from a second run with the source 10 mV higher (51 to 201 fF): 0.24 LSB at code 15 at the CTIA output. The steered nodes keep about half of that in the channel (half the capacitance reads 0.07 LSB), and at the default reltol of 1e-3 the edge charges moved by up to 0.3 fC between 1 ns and 2 ns time steps. A 0 V source between the DAC and IN, tried as a direct reading of the charge, rang by 4.9 uA from one time step to the next under trapezoidal integration.
   2. Edge charges of each cell alone taken in the channel itself, from the CTIA output's move against a dark frame over the effective Cint, and the steered capacitance from each cell over a 16 nA background bench current (32 to 124 fF), with the rise of IN per ampere from the bench-current frame (205 kOhm): 0.078 LSB at the CTIA output, growing with the number of cells. Backgrounds of 24 and 32 nA read 0.089 and 0.097 LSB.
   3. The charge that cells switched together add in the DAC run, with the DAC run at reltol 1e-5 (1 ns and 2 ns steps then agree within 0.03 fC). Taken from all five cells at once as a product of the cell currents it read 0.030 LSB at tt but 0.11 LSB at ss_cold, where cells 0 and 1 together add 0.22 fC and the product gives 0.006 fC. Pairs show that only neighbouring cells interact (0.22, 0.17, 0.12 and 0.05 fC at ss_cold from cells 0 and 1 to cells 3 and 4, the other pairs within 0.01 fC), so the model carries the ten pair charges: 0.033 (tt), 0.080 (ss_hot), 0.068 (ss_cold), 0.010 (ff_cold) and 0.026 LSB (ff_hot).
   4. At ss the model sat 0.3 to 0.7 mV above the transistors at every code. The chain run drives the row follower from an ideal source, and the real CTIA output leaves the held level a different offset. The chain's offset now comes from the dark frame of the CTIA run, where the whole channel runs without injection, and its gain and curvature from the chain run: 0.032 (tt), 0.039 (ss_hot), 0.023 (ss_cold), 0.024 (ff_cold) and 0.039 LSB (ff_hot).

   The background still overstates the steered nodes' loss, by about 10% at tt and 25% at ss (a scale fitted to the transistors' staircase, not used in the model), and the top codes at ss are left up to 0.08 LSB short of charge at the CTIA output before the offset of attempt 4. A model whose pair charges came from the channel run itself (cells alone and in pairs, no background and no DAC run) read 0.024 to 0.040 LSB over the five corners, no better, and its pairs with cell 0 are codes 1, 2, 4 and 8 of the staircase it is judged against, so it was set aside.

Anti-blooming clamp bent the CTIA's transfer
   With the anti-blooming clamp in the CTIA the model bench read 0.061 LSB at tt and 0.159 LSB at ss_hot (``levels_lsb``), against 0.032 and 0.039 before, with the model's parameters taken as before. For the same charge the CTIA moved up to 3.0 mV further at code 15 at ss_hot than without the clamp, more with every code, which points to the clamp's channel forming as the output nears it (not traced further). A quadratic transfer through the moves at 16 and 32 nA of bench current read 0.073 LSB at the CTIA output at ss_hot, because the bend is sharper near the bottom. The model now carries the transfer piecewise through the moves at 8, 16, 24 and 32 nA, and the cells' charges are taken through the same transfer. The follower chain gained a cubic term from its five points, which brought the chain's answer to the transistors' CTIA moves at ss_cold from 0.021 LSB to 0.006 LSB off below code 15. Code 15 itself sits 0.01 to 0.04 LSB lower on the transistors than the chain gives for its move, at every corner. The sequencer starts full-code injection again on the clock edge that opens the code-15 frame's sample, and the charge of those start edges most likely reaches H before the sample switch is open. The model does not carry it.

DAC run fell back to a transient operating point
   At ss_cold, with reltol at 1e-5, the operating point of the DAC run failed every stepping and ngspice started from a transient operating point, so the cells carried 3 to 10% off their dc currents through the run. The pair charges read -8.0 to -0.05 fC and ``levels_lsb`` 3.8 LSB. The operating point now runs at the default reltol, and only the transient at 1e-5. The bench fails on a transient operating point in any of its logs, and when a cell's current late in its window of the DAC run is more than 1% off its dc current.

Comparator decisions depend on the frames before
   On a ramp falling 1 mV a frame through the threshold, with the test-mode strobe every 6.4 us, the comparator first trips at 0.267 to 0.333 V over the five corners (0.287 V at tt). Below that its decisions alternate over a band of 2 to 19 mV before it trips at every frame. The band at tt moved from 2 to 14 mV between 50 ns and 20 ns time steps, and with a strobe every 100 ns the decisions alternated over about 5 mV. The model takes the level of the first trip after frames that did not trip and prints the band (``trip_band_mv``) without using it. On the bench's transistor run the code-15 frame's CTIA output sits 22 mV above that level at the strobe at ss_cold (0.302 against 0.280 V), the least of the five corners, and the overrange frame 68 to 91 mV below it.

   Three runs of the model bench's trip deck at tt (schematic, 30 strobes on the same ramp, 23 December) looked for the memory. With VOVR from the bias, the 1 pF VOVR capacitor moves by -4 to +12 mV around a strobe and is back within 1 mV before the next, and the decisions ran 0000 0000 0000 1001 1111 ..., a band of 2 mV. With VOVR from an ideal source the band grew to 14 mV (a low decision 12 mV below the threshold), and with 4 pF on VOVR it was the same as with the ideal source, so the kickback on VOVR is not the memory. With the time step held to 0.5 ns the band with the ideal source fell to 4 mV (1 mV above to 3 mV below the threshold), and with the bias's VOVR the comparator tripped at 6 and 5 mV above the threshold, then left the flag low down to 1 mV and tripped at every strobe below that. Part of the band is therefore the simulator's step through the latch's regeneration, and what is left is 4 to 5 mV; no circuit change was made.

Code-0 frame after the overrange frame
   The model carries no memory of the overrange frame. While the sequencer reset the overrange frame from its cycle 55 and clamped the next frame from cycle 8, the code-0 frame after it read 0.19 (ss_cold) to 0.94 LSB (ff_hot) off the first code-0 frame of the bench's transistor run, and the model 0.19 to 0.95 LSB off the transistors there. With the reset right after the strobe (cycle 51) and the next frame clamped from cycle 0, the transistors' frame lies within 0.034 LSB of the first code-0 frame and the model within 0.012 to 0.045 LSB of the transistors (``recovery_lsb``, not part of ``levels_lsb``).

Two planted faults missing from the configuration
   A scripted edit of ``signoff/channel.toml`` that was to add the faults ``dac_cell_model`` and ``code_restart`` matched no text and changed nothing, and a whole sign-off run on a clean clone reported 2 of 2 faults caught. The entries were added, and the next run caught all four.

The channel deck ran its transient twice
   A ``.tran`` line together with ``run`` in the control block made ngspice run the analysis twice, and the second start of the Icarus process fails (``This VVP simulation has already run and can not be reused``). Measures placed as ``.meas`` lines were also evaluated again on the plot that ``linearize`` makes and failed there. Every co-simulated deck runs one ``tran`` from its control block and measures there.

The power-up deck could not take an operating point after its transient
   For the same reason the settled values of the power-up bench come from a copy of the bias block and the DAC on a steady supply in the same transient. The injection current was also read at one instant at first, which caught the charge currents of a steering edge (errors of 0.01 to 3% from one sample to the next). It is averaged over the first whole frame after STARTUP falls.

Detector-mode gain 4.5% above test-mode gain with the detector attached
   With the detector's 1 pF on IN the CTIA settles with a time constant of about 0.3 to 0.35 us, and the test frame gave it 4 cycles after the injection before the sample opened, so the test step read about 5% short (tt). The test-mode sample now opens at cycle 54 and the frame flag runs from 56 to 63, 8 cycles after the injection ends. The difference at tt is now 0.2%.

Detector-mode gain 3.7% below test-mode gain at ff
   The detector bench first took the test-mode gain from codes 0 to 3 only, to save frames. Each steered cell adds a small net charge at its two edges (about 0.3 fC at ff and 70 C, 0.05 LSB), which inflated a slope taken over three codes by about 3%, while the CTIA integrated the same slope (177.7 fF effective at ff and 70 C) in both modes. The bench now runs all 16 test frames and takes the end-point slope of the whole staircase, as the tester does. The difference at ff and 70 C is now 0.2%.

Phase margin read a turn too high
   The stability bench printed 180 deg plus the continuous phase at the crossover, and with the cds cell as load that read 429.7 deg at ss_cold, a figure that passes whatever the loop does. It also carried its own reference stack and a column load unlike the cds cell. The bench now wires the injection_dac, bias, ctia, row_follower and cds cells and the kit drivers as the channel does, with 1 pF on OUT and the bench reference of the other decks, and takes the crossover phase against the phase at the bottom of the sweep, wrapped into one turn, so the margin lies between -180 and 180 deg. The sweep starts at 1 mHz because the 1 GOhm hold across Cint puts a pole and a zero near 0.1 and 0.8 Hz, which at 1 Hz still turn the loop by about 34 deg. The worst margins of the schematic runs over the five corners are 67.4 deg in reset and 78.0 deg in integration, both at ff_cold without the detector. With the reset switch at a tenth of its width (the planted fault) the reset margin with the detector reads 58.2 deg at tt, 54.3 deg at ss_hot and 45.4 deg at ss_cold, and 60.1 and 63.0 deg at ff_cold and ff_hot. At the crossing corners (crossings configuration, schematic) the clean design reads 66.1 deg in reset at ss_cold_low_passives and 78.1 deg in integration at the same corner as the worst.

Power-up row could not see the VREF_F filter
   The power-up bench reads VREF_F 80 ns after its short to VREF opens, so an open pseudo-resistor or a leak acting over milliseconds passes it. The vref_filter bench takes the bias cell on its own, settled with STARTUP low, and reads the admittance of VREF_F at 1 Hz, whose real part is the pseudo-resistor's conductance and whose imaginary part the filter capacitance. A first version forced 2 pA into VREF_F and read 74 TOhm at ss_cold, the drop of a pseudo-resistor driven far out of its small-signal range, so the small-signal admittance is used instead. With ngspice's default gmin the junctions on the node read 0.024 Hz at ss_cold in place of 0.0018 Hz, so the deck runs with gmin at 1e-15. The row vref_filter_corner holds the corner at 1 kHz or lower, which a shorted or leaking pseudo-resistor breaks (with both gates on VSS it reads 11.9 kHz at ss_cold and 101 kHz at ff_hot). Schematic runs read 0.23 Hz (51 GOhm) at tt, 0.47 Hz at ss_hot, 0.0018 Hz (5.9 TOhm) at ss_cold, 0.51 Hz at ff_cold and 34.9 Hz (0.39 GOhm) at ff_hot, so on the slow corner at 0 C the filter node is held almost by its capacitor alone, with a time constant near 90 s. A lower bound on the corner was tried first and set aside, because no figure of the channel depends on it. What the pseudo-resistor must do is keep VREF_F at VREF against leakage, so the row vref_f_offset holds the settled offset within 100 uV. It reads 0.46 uV at tt, -2.3 uV at ss_cold and under 0.01 uV at ff_hot (vref_filter bench, schematic). With the pseudo-resistor's source left open the offset reads 0.80 mV at tt and -0.35 mV at ss_cold, which fails, and 3.3 uV at ff_hot, where the junctions of the pair still tie VREF_F to VREF.

Detector-mode gain was judged against a staircase with the detector attached
   The tester reads the staircase before any detector is bonded, but the detector bench took it from the channel whose detector was attached, and the detector's 1 pF on IN shortens the test step. The bench now runs a second, bare channel on the same sequencer lines, with its own bench reference, takes the end-point slope of its 16 test frames, and compares the detector channel's detector-mode transimpedance with it. The post script refuses records whose flags differ by more than 5 ns. Against the bare channel the error reads -0.32% at tt, -0.50% at ss_hot, +0.10% at ss_cold, -0.75% at ff_cold and -1.73% at ff_hot (detector bench, schematic). The attached staircase is 0.7 to 1.5% shallower than the bare one (-8.07 against -8.15 MOhm at tt, -9.33 against -9.47 MOhm at ff_hot), so ff_hot now sits 0.27% inside the 2% limit. One run of the two-channel bench (154.8 us of transient) takes 4 min 0 s to 4 min 19 s of user time at tt (two runs) and 3 min 35 s at ss_cold with KLU, against 5 min 20 s at tt with SPARSE, which gives the same figures to five digits.

Held output moved after the detector-mode flag rose
   The CTIA reset at cycle 46 kicks the shared bias lines one cycle before the flag rises, so OUT is still moving early in the flag. The detector bench prints the held level at the flag's rise beside the level late in the flag, and the row detector_flag_settling holds the largest departure from the late level between the rise and the late half of the flag within 0.5 LSB. The worst frame is the one at sixty times full scale, 5.0 mV at tt (0.31 LSB) and 4.5 mV at ss_cold (0.32 LSB), and the row reads 0.35 LSB at ss_hot, 0.27 LSB at ff_cold and 0.33 LSB at ff_hot (detector bench, schematic), so the flag timing is kept. The departure peaks after the rise, for example 2.6 mV at full scale at ss_cold where the level at the rise is 0.9 mV off.

Overrange frames fold back
   The detector bench adds a frame at sixty times full scale after the six frames of dark, full scale, twice and ten times full scale, dark and full scale. Taken against the dark and full-scale frames, sixty times full scale reads as 1.06 of full scale at tt, 1.02 at ss_hot, 0.74 at ss_cold, 1.12 at ff_cold and 1.38 at ff_hot, and ten times full scale as 1.64, 1.49, 1.23, 1.79 and 1.98 (detector bench, schematic). At tt the held levels are 0.846 V dark, 0.586 V at full scale, 0.371 V at twice, 0.419 V at ten times and 0.571 V at sixty times full scale. These are figures only, because an overrange detector is needed before a row can read them at or beyond full scale.

Noise bench pulled VREF_F
   The 1 GOhm bench resistors that held X and H went to VREF_F itself, whose source is a pseudo-resistor, so their leakage currents held VREF_F 30 mV low in the integrating operating point, and in the clamp state they closed a loop through the clamp-level buffer that pulled VREF_F to 0.13 V. The resistors now go to a bench source set to VREF_F from the deck's first operating point, which draws nothing from VREF_F and passes none of its noise to X and H. At ss_hot the noise deck reads VREF_F at 0.85663 V in the integrating and clamp operating points and in its own release transient, and the post script fails if the three differ by more than 1 mV. A run of the channel bench's deck at ss_hot with VREF_F measured from 50 us to the end of the last test frame averages 0.85700 V (0.85429 to 0.85707 V), 0.37 mV from the noise deck's operating point.

Release residue read at the column
   The share of the reset release that is still settling when the clamp opens read 36% at COL but 18.5% at CTIA_OUT (noise bench, ss_hot). COL carries a slower settling of the bias lines that the reset edge kicks, which repeats every frame and is an offset rather than noise. The residue of the frozen reset charge follows the CTIA's own settling, so the estimate takes the share at CTIA_OUT.

Dark level follows slow supply changes
   The supply bench puts AC on VDD and refers the transfers of the three noise states to the input. For 1 mV rms of white noise on VDD from 1 Hz to 10 MHz it reads 83 to 96 e- over the five sign-off corners, 96 e- at ss_cold (``signoff sim signoff/channel.toml supply -j 3``, schematic with the DAC extracted), mostly from the integrating state, against about 2000 e- when the clamp level followed VDD directly. Slow changes pass, though. VREF follows VDD by design and VREF_F passes it below its filter corner, so the clamp freezes it and the dark level follows VDD, and a 1 mV rms sine at 1 Hz reads 420 to 1400 e- at tt, ss_hot, ff_cold and ff_hot (at ss_cold, where the filter corner lies lower, the worst is 445 e- at 169 kHz). This is a drift of the dark level between frames, not noise within one, and it is not fixed. The figures add the three states in quadrature, which holds for white noise over this band because almost none of its power lies below the 250 kHz or so at which the clamp and read instants stop being independent.

Held output still slewing when the detector-mode flag rose
   With 8 pF on OUT the N follower's 2 uA sink slewed OUT at about 0.22 V/us, while a frame at twice full scale moves the held level at about 0.21 V/us, so OUT lagged through the integration and was still falling when the flag rose. At ff_hot the held level of that frame sat 21 mV above its late level at the rise and settled about 0.5 us later, and detector_flag_settling read 1.03 LSB (0.54 LSB at ff_cold, detector bench, schematic). The sink is now eight stacks of two units (4 uA), so OUT slews at about 0.44 V/us. The row reads 0.27 LSB at ff_hot, 0.23 to 0.25 LSB at tt, ss_cold and ff_cold, and the noise estimate rises from 399 to 403 e- at ss_hot (buffer part 149 e-). The channel power at tt is 76.1 uW (channel bench).

Noise spectra not found
   After a ``noise`` analysis the current plot holds the integrated totals. The deck steps back to the spectrum with ``setplot previous`` before writing it.

Layout
------

The injection DAC and its bias mirror are drawn by ``layout/injection_dac.tcl`` (``make layout``), which places the kit's device generators in rows and wires them with its own straight runs. Every device has its own guard ring, and each of its terminals rises in metal3 beside it to a metal4 bus in the channel under its row. Nets that reach more than one row share a metal3 trunk left of the rows. The 26 live unit pairs sit in a point-symmetric array of 4 by 7 inside a ring of dummy units. The divider finger sits at the centre of the 100 reference fingers, which are drawn as five rows of twenty with dummy fingers at the row ends and dummy rows above and below. The NMOS turnaround is drawn as halves of W=5 in common centroid. Each cell's two inverters and its steering pair sit side by side in one row.

The area, the wiring capacitance and the DRC counts come from ``signoff run signoff/injection_dac.toml --only drc,lvs,pex,spec,faults`` on the final layout, which passed every check it ran. The one whole run (SIGNOFF PASS, 62 s) was made on an earlier version of the layout with the same devices and a different driver row, which read 109,700 um2 and 12,068 fF.

============================================================ ===========
Figure                                                       Value
============================================================ ===========
Area (``injection_dac.area_um2``)                            112,470 um2
Wiring capacitance (``injection_dac.wiring_fF``)             12,111 fF
DRC errors, Magic full rules and KLayout deck                0 and 0
``make layout``                                              13 s
``signoff extract signoff/injection_dac.toml injection_dac`` 7 s
``signoff run signoff/injection_dac.toml -j 1``              62 s
============================================================ ===========

Driver edges coupled onto the steered nodes
   The first extracted layout read +30.8% on ctia_step at tt (0.633 V against 0.484 V, channel configuration). The buses of each channel were ordered by name, so divert4 ran beside steer4 for about 150 um (15 fF) and inject4 beside steer3 (11 fF). The rising divert edge at the start of the injection kicked IN up by 44 mV, and the CTIA integrated about 30 fC too much. The switching nets were moved to their own part of every channel with the supply buses between them and the analog nets, after which ctia_step read -1.42% at tt.

Slower channel runs
   Magic's flat extraction gives the DAC 418 transistors where the schematic has 55 transistor instances, because every reference finger and unit is its own device and 122 dummies are simulated too. One channel run at tt took 256 s of wall time on one core (``signoff sim signoff/channel.toml channel --corner tt``) against 78 s on the schematic. The detector bench holds the DAC four times (both channels' and two copies for its reference currents), and in a whole ``.ci/run`` the detector bench at every corner and the power-up bench at ss_cold ran out of their 10 and 20 minutes, so CI failed after 29 minutes. ``layout/extract.tcl`` now extracts the flattened layout with Magic's aggressive merge of parallel devices that share all four terminals, and with every coupling capacitance kept, and the sign-off simulates that netlist (``extracted`` in both configurations). It holds 66 devices and 12,128 fF of wiring against 12,111 fF in the sign-off's own extraction, and ``signoff run signoff/injection_dac.toml`` passed every check with it (SIGNOFF PASS, 38 s). A merged device takes the diffusion areas and perimeters of one of its fingers, which ngspice multiplies by M. Against a one-off extraction of the same layout without merging, that gives the reference's mid node 232 um2 of junction where 255 um2 are drawn, and VBP 232 um2 where 121 um2 are drawn. The dummies, whose four terminals sit on one rail, carry the rail's whole diffusion on one finger, a junction with no voltage across it. One detector run at tt now takes 4 min 19 s (as on the schematic), a channel run at ff_hot 1 min 44 s and the power-up run at ss_cold 8 min 5 s, each alone on the machine.

Injection current read over part of a frame after power-up
   With the merged extraction the power-up bench at ss_cold read the copy's current 1.17% below its settled value over the first frame after STARTUP falls, against 0.56% on the schematic (``signoff sim signoff/channel.toml powerup --corner ss_cold``, with and without ``--schematic``).

   Attempt 1: the settled value is the same on both (32.18 nA), which suggested that the extracted DAC settles more slowly after PRECHARGE falls, 128 us before that frame. The extraction adds 0.48 pF to the unit gate line, 1.09 pF to VBP and 0.76 pF to the reference's mid node, about 6% on the gate line, too little alone for the difference.

   Attempt 2: a copy of the same bench deck that writes the copy's current and its unit gate line VBU showed the cause. VBU is within 0.4 mV of its final level from about 250 us on, so the DAC has settled, and the current averaged over whole frames from 241 us to 311 us stays within 0.06% (extracted) and 0.33% (schematic) of the settled value. At the start of every frame the channel's reset and clamp step VREF and VREF_F, which the copy's dump and output nodes follow; the steered nodes behind the switches follow them within 1 to 2 us through switches that carry 2 to 16 nA, and their charge shows as a spike at the edge and a dip after it (25 nA against 32 nA, 0.5 us after the edge, extracted). The measuring window started 80 ns after the frame's edge, so it held the dip without the spike. The extraction puts 50 to 168 fF of wiring on the steered nodes, so the half-counted charge doubled. Fix: the window is one whole frame period from 20 ns before the edge at 305.02 us to 20 ns before the next, both ends in a quiet part of the frame. The same run then reads 0.04% on the extracted DAC and 0.33% on the schematic (from the written waveforms), and the row is met.

Stale cells read back
   A second run of the script read the top cell and the generator cells of the first run from ``build/layout`` and drew over them, so LVS found every port shorted to VDD. The script deletes the .mag files it finds before drawing, and ``make layout`` starts from an empty folder.

Fixed charge per steered cell in the channel staircase
   With the first layout the channel bench read 0.25 LSB of INL at tt against 0.070 LSB on the schematic. Each step of the staircase that switched one more cell on was about 2.3 mV longer than one that kept the count, and code 7 to 8 was 7 mV short, so every steered cell added a fixed charge. Removing every extracted capacitor of the inject and divert nets from the DAC's netlist brought the channel bench at ff_hot from 0.363 to 0.098 LSB, removing those of divert alone gave 0.077 LSB, and removing those of inject alone gave 0.326 LSB. The load on divert delays the dump switch behind the out switch. The NMOS drivers first sat in their own row, so every driver net ran a trunk and two buses of up to 150 um. The changes, each read on the channel bench and on ctia_step with the extracted DAC:

   1. Gate, body, drain and source risers in that order, so the body riser shields the gate: channel INL 0.18 LSB at tt and 0.336 LSB at ff_hot, ctia_step -2.25% at tt and -3.47% at ss_cold.
   2. An empty track on either side of the steered buses and trunks: 0.363 LSB at ff_hot. The same for the switching nets as well: 0.320 LSB, with 65 fF on inject1.
   3. Each cell's inverters and steering pair side by side in one row, with the PMOS in their generators' own wells and no empty tracks, which brings inject1 to 19 fF and divert1 to 11 fF: 0.264 LSB at ff_hot.
   4. The out switch between the two inverters: 0.091 LSB at ff_hot, but ctia_step -5.81% at tt, which misses the specification's 5%. The same fixed charge that bends the staircase had been making up for charge that the steered nodes take from every injection.
   5. The steering pair between the inverters with the dump switch next to the second: 0.179 LSB at ff_hot, ctia_step -4.54% at tt and -4.89% at ss_cold.
   6. Back to the order of step 3, with analog buses on top of every channel that carries no switching net and an empty track on either side of the steered buses and trunks (steer4 from 224 to 168 fF): 0.198 LSB at tt and 0.251 LSB at ff_hot, ctia_step between -1.09% (ff_hot) and -1.89% (ss_hot) at the five corners. This is the layout as built, chosen because it keeps margin on both rows.

   The channel INL stays above the schematic's 0.070 LSB at tt. The steered nodes still carry 50 fF (steer1) to 168 fF (steer4) of wiring that the schematic does not have, mostly to the unit gate line, the supplies and the mid nodes inside the unit array, and each moves by several millivolts when its cell switches.

Merged devices drew the mismatch of one finger
   Magic's aggressive merge writes a merged device as ``M=n`` with no ``mult``. The kit scales every mismatch term by the root of ``l*w*mult``, and ngspice gives the M copies of an instance one draw, so each merged device drew the mismatch of a single finger: the 100-finger reference ten times its own and the 8-unit cell the root of 8 times its own. On that netlist the whole sign-off run of 22 December 2026 read full_scale_mismatch at -6.9 to +9.5%, dac_dnl_mismatch at -0.30 LSB and dac_inl_mismatch at 0.18 LSB, all at tt. ``layout/extract.tcl`` now writes ``mult`` equal to ``M`` on every merged device, and ``make layout`` fails when a merged device lacks it.

   The mismatch rows were then run on the new extraction and on the schematic, 30 samples (seeds 1 to 30) at every corner, with ``signoff sim signoff/channel.toml dac -j 3`` with and without ``--schematic``, and again with 300 samples at tt (``--corner tt --samples 300``). Both netlists take the same seeds but hold different devices in a different order, so their samples are independent draws of one distribution and can agree only within sampling error. The standard error (SE) of n samples is sigma/sqrt(n) on the mean and sigma/sqrt(2(n-1)) on sigma. Every corner reuses the same draws, so the corners make one comparison, and tt stands for them here.

   ======================== ======= ================= ================= ==========
   Figure at tt             Samples Extracted         Schematic         Difference
   ======================== ======= ================= ================= ==========
   Full-scale error, mean   30      1.08 +- 0.28%     0.56 +- 0.34%     +1.2 SE
   Full-scale error, sigma  30      1.51 +- 0.20%     1.88 +- 0.25%     -1.2 SE
   INL, mean                30      0.042 +- 0.003    0.044 +- 0.005    -0.2 SE
   INL, sigma               30      0.018 +- 0.002    0.026 +- 0.003    -2.0 SE
   Least DNL, mean          30      -0.048 +- 0.005   -0.060 +- 0.008   +1.3 SE
   Least DNL, sigma         30      0.029 +- 0.004    0.045 +- 0.006    -2.3 SE
   Full-scale error, mean   300     0.80 +- 0.10%     0.84 +- 0.10%     -0.3 SE
   Full-scale error, sigma  300     1.67 +- 0.07%     1.65 +- 0.07%     +0.2 SE
   INL, mean                300     0.0445 +- 0.0012  0.0437 +- 0.0012  +0.5 SE
   INL, sigma               300     0.0208 +- 0.0008  0.0213 +- 0.0009  -0.4 SE
   Least DNL, mean          300     -0.051 +- 0.002   -0.053 +- 0.002   +0.6 SE
   Least DNL, sigma         300     0.036 +- 0.002    0.037 +- 0.002    -0.8 SE
   ======================== ======= ================= ================= ==========

   INL and DNL are in LSB, and each figure is given with its SE. At 30 samples the extracted DAC's spread is the narrower on all three figures, by 2.0 SE on INL and 2.3 SE on DNL. At 300 samples every mean and sigma agrees within 0.9 SE, so the difference at 30 samples lies in the draws and not in the extraction. The rows themselves (mean less or plus 3 sigma, worst over their corners) carry an SE of about 0.43 sigma at 30 samples, 0.7% on the full-scale bounds:

   ====================== ============================ ============================ ================ ================
   Row                    Extracted, 30                Schematic, 30                Extracted, 300   Schematic, 300
   ====================== ============================ ============================ ================ ================
   dac_dnl_mismatch (tt)  -0.133 LSB                   -0.194 LSB                   -0.158 LSB       -0.165 LSB
   dac_inl_mismatch       0.098 LSB (ff_cold)          0.124 LSB (ff_cold)          0.107 LSB        0.108 LSB
   full_scale_mismatch    -4.0% (ss_cold), +6.1%       -5.7% (ss_cold), +6.7%       -4.2 to +5.8%    -4.1 to +5.8%
                          (ff_cold)                    (ff_cold)
   ====================== ============================ ============================ ================ ================

   The spread is largest at the cold corners (full-scale sigma 1.61% at ss_cold and ff_cold against 1.39 to 1.51% at the others, extracted) and the systematic error largest at ff (+1.00% at ff_cold and +1.20% at ff_hot against +0.53% at ss_cold), so the widest full-scale bound comes at ff_cold. dac_inl_mismatch and full_scale_mismatch are therefore judged at every corner.

Supply case doubled by the wiring on OUT
   With the DAC's schematic the supply case reads 46 to 53 e- per mV over the five corners, and with its extraction 83 to 96 e- (``signoff sim signoff/channel.toml supply -j 3``, with and without ``--schematic``). Nearly all of the rise is in the integrating state, 37 against 83 e- at tt. The extraction puts 8.7 fF between OUT, which is the CTIA's input, and VDD, and about 20 fF between OUT and DUMP and the steered nodes, which sit at VREF and so follow VDD. On a copy of the extracted netlist without the OUT to VDD capacitor the case reads 71 e- at tt and 78 e- at ss_cold, and without every capacitor from OUT to a node other than VSS it reads 48 and 53 e-, as on the schematic. This is not fixed, and supply_noise keeps 4% of margin at ss_cold. The 42 to 50 e- that these notes gave before were read when the supply bench was added, on the DAC's schematic and before the output sink was doubled.

Centroids of the unit array
   The channel under each row of the unit array holds one bus for each net of that row, so the rows are not evenly spaced. The live rows' centre lines sit at 146.22, 172.08, 197.94 and 227.40 um and the columns at a pitch of 21.02 um (row centres printed by a one-off run of the script, device positions from a one-off extraction without merging). The top two live rows are 29.46 um apart and the others 25.86 um, so the top live row sits 3.6 um further from the middle of the array than the bottom one. The offsets of each group from the centroid of the 16 units are:

   ================================================ ============= ================
   Group                                            Across rows   Along columns
   ================================================ ============= ================
   Unit diode, 5 units                              -4.20 um      -2.99 um
   Cell 0                                           0             -14.06 um
   Cell 1                                           0             +11.81 um
   Cells 2 and 3                                    0             +0.68 um
   Cell 4                                           0             -0.23 um
   Divider finger, from the 100 reference fingers   0             +0.36 um
   NMOS turnaround, out halves from in halves       0             0
   ================================================ ============= ================

   The kit's mismatch model draws every device on its own and has no gradient, so no sign-off figure contains these offsets. What they expose is a linear gradient across the array. The main devices' gm/Id is 17.9 /V for the units and 17.4 /V for the reference fingers (a one-off operating point of the schematic DAC at tt), so a threshold gradient of 1 uV/um moves the full-scale current by 0.0075% across the rows and 0.0060% along the columns, where the diode and the divider finger add, and by 0.0096% in the worst direction. It would take a gradient of 15 to 17 uV/um for the offsets to add a tenth of the 1.4 to 1.6% sigma of the random mismatch.

   Equal channel heights would not remove the diode's offset. Five diode units and the single units of cells 0 and 1 cannot all be centred in four rows: with a uniform pitch p the diode sits 0.2 of the column pitch across and 0.1 p along the columns from the units, 4.9 to 5.1 um in all for the two pitches above, against 5.16 um now. The channels were left as they are.

Signal strip
------------

The CTIA, the overrange comparator, the row follower and the CDS are drawn by ``layout/ctia.tcl``, ``layout/overrange.tcl``, ``layout/row_follower.tcl`` and ``layout/cds.tcl`` as leaf cells 50 um wide that abut from the top in that order. They share the generator and painting procedures of ``layout/common.tcl`` with the DAC, and ``layout/extract.tcl`` extracts each with its schematic's port order and ``mult`` on every merged device. Every port that runs along the strip is a metal4 rail over the cell's full height at a fixed track (datasheet, Layout), so a cell that does not use a rail leaves its track empty. The MIM lies over the devices between x 11.0 and 40.5 um, and the devices and their wiring under it use local interconnect, metal1 and metal2. Each cell has its own configuration, ``signoff/CELL.toml``, with drc, lvs, pex, a row that the cell alone decides and its width. The generator draws no MIM larger than 30 um, so the CDS's 35 um and 44 um capacitors became units of 27.6 um width with the same area, and the two 1 pF capacitors were redrawn at that width.

The cells' own notes follow. The figures are from the runs named, on the extracted layout unless the schematic is named.

CTIA height set by the capacitor spacing
   Every bottom plate must keep 1.2 um from another plate and from unrelated metal3 (capm.2b, capm.11), which the first drawing, with plates 0.6 um apart and joined in metal3, broke in both decks. With the units 1.2 um apart, as the kit's own array generator spaces them, the 27 um boost capacitor, the eight 19.25 um load units, Cint and the 13 um boost filter cannot stack below about 209 um in a column 29.5 um wide, and the cell is 212.8 um high.

CDS height
   The first cut was 553.7 um high, 509 um of it capacitor length. The units of each array were brought to 0.84 um apart in capm (capm.2a) with the metal3 between their bottom plates filled, since they share VSS or COL, Ccol was placed 0.58 um above Cbp with their plates joined, and Ccol and Ch were redrawn at the column's width. The cell is 534.26 um high (``signoff run signoff/cds.toml``). A first try with Ccol 0.44 um above Cbp broke met4.2 at the generator's metal4 beyond Cbp's last unit.

Metal3 pads and islands
   Metal3 pads of 0.4 um square under via stacks broke the 0.24 um2 minimum area (met3.6, m3.6) in the row follower and the comparator; they are 0.5 um square. The comparator's 0.3 um metal3 tracks with 0.4 um pads left notches under the 0.3 um spacing (met3.2); its tracks are as wide as the pads. The CDS's first metal3 islands, which bring the top plates down between the capacitors, sat 0.55 um from the bottom plates (capm.11, capm.2b_a); they sit 1.5 um from either plate. One island carried a via2 with no metal2 under it (via2.4a).

Comparator trip bench
   ``benches/overrange_offset.sp`` first gathered the decisions in a control loop, where ngspice reads ``<`` and ``>`` as redirections, so every strobe counted as a change. The decisions are read with ``meas`` and compared with ``lt`` and ``gt``. The first strobe after the operating point tripped with CTIA_OUT 20 mV above VOVR and no later one did, so two strobes above the sweep lead it. On the extracted cell the trip level lies 5 mV (tt), 3 mV (ss_cold) and 11 mV (ff_hot) above VOVR, the same in both sweep directions within 1 mV. The schematic without its wire estimates reads 19, 1 and 36 mV, beyond the row's 30 mV at ff_hot (``signoff sim signoff/overrange.toml overrange_offset --schematic``); the row is judged on the extraction.

Build target for one cell
   ``make build/layout/CELL_pex.spice`` deleted the cell's GDS as an intermediate file of the chain, and DRC and LVS read the GDS. The Makefile keeps every GDS (``.PRECIOUS``).

Reset phase margin lost to VREF_F beside the output
   With the four cells extracted, ctia_pm_reset read 51.9 deg at ss_cold on the channel configuration (``signoff sim signoff/channel.toml stability``) against 68.4 deg on the schematic, and 60.4 deg in the CTIA's own configuration, where the other cells are schematics. The first track plan put the VREF_F rail 1.7 um from the CTIA_OUT rail and 2.7 um from the COL rail. On copies of the extracted netlists, removing the CDS's 15.4 fF from COL to VCLAMP (which is VREF_F in the channel) gave 60.4 deg, and removing also the CTIA's 10.8 fF from OUT to VREF_F gave 66.6 deg. Both couplings feed the output back to the OTA's non-inverting input. VREF_F and VDD exchanged tracks, so VREF_F lies between VSS and a bias rail at the strip's edge, and the extraction gives 1.9 fF from OUT to VREF_F and 0.1 fF from COL to VCLAMP. The reset margin then read 65.5 deg at ss_cold.

Cint and the coupling the extraction adds around it
   With Cint drawn at 9.85 um, ctia_step read -6.8% (ss_cold) to -8.8% (ff_hot) on the extracted strip (``signoff sim signoff/channel.toml ctia_step``), against -0.8% to -1.6% on the schematic. The extraction gives 12.1 to 13.4 fF between IN and FB and 2.3 fF between IN and OUT, all in parallel with Cint since the channel ties FB to OUT. Most of it belongs to the generator's MIM itself: a lone 9.85 um plate from the generator, extracted the same way, carries 9.2 fF between its plates besides the device. Cint is drawn smaller so that the plate and the extracted coupling make the 200 fF of a 9.85 um plate: at 9.52 um ctia_step read -1.1% to -3.3%, and at 9.47 um (IN to FB 12.7 fF) -0.1% to -2.4%. The bench's reference capacitor stays a 9.85 um plate, the 200 fF that the specification names. Whether the coupling that Magic adds to a kit MIM is present on silicon in full was not checked; if it is not, the conversion gain is up to 7% higher than these runs give.

Planted faults of the schematic no longer reached the simulation
   Once a cell has its layout key, the channel's benches simulate its extraction, so the planted faults that edited ``circuit/ctia.spice`` and ``circuit/overrange.spice`` (reset_switch_tenth, clamp_left_out, comparator_inputs_swapped) no longer changed what was simulated. Each now edits the drawing script and the schematic alike and rebuilds the layout. Exchanging the comparator's input gates in its drawing shorted CTIA_OUT to VOVR, because each rail runs straight to its own gate, so that fault exchanges the two rails' labels instead. Each was read on a copy of the project with the patch applied: ctia_pm_reset 55.6 deg at tt, input_rise 528 mV at tt, and 3 missed and 5 false flags at tt. A new fault, in_beside_output, takes IN 100 um down the strip 0.3 um from the output rail; LVS still matches, the extraction adds 12.6 fF from IN to OUT, and ctia_step reads -4.4% to -7.5%.

Model's trip run started inside the drawn comparator's band
   At ff_hot the model bench stopped with "the flag was not low at the first strobe and high at the last": the drawn comparator decided its first four strobes high with CTIA_OUT 12 to 15 mV above VOVR, the ramp's start, and tripped for good at 5 mV. The trip run now ramps from 30 mV above VOVR to 30 mV below it over 60 strobes, the same 1 mV a strobe, and the model rows at ff_hot read model_agreement -0.17%, model_inl 0.279 LSB and model_levels_lsb 0.041 LSB (``signoff sim signoff/channel.toml model --corner ff_hot``).

Detector-mode gain moved by the hold node's coupling
   With every drawn cell extracted, detector_gain read -2.32% at ff_hot against -1.51% on the schematic (``signoff sim signoff/channel.toml detector --corner ff_hot``), and detector_flag_settling rose from 0.14 to 0.37 LSB. In detector mode the CTIA is reset at cycle 46, right after the sample opens at cycle 45, so COL and X step by the signal while H holds, and each fF from X or COL to H moves the held level by about 0.17% of the signal at ff_hot. In test mode the reset comes after the held level is read. With only the CDS extracted, removing every coupling of H read -1.35%, removing X to H (2.74 fF) -1.72% and removing H to COL (2.02 fF) -1.85%. Copies of the drawing extracted with parts left out placed them: the COL rail 0.9 um beside Ch's top plate (1.18 fF), each sample switch's X and H straps and risers 0.3 um apart (0.76 and 0.63 fF), Csmp's top plate facing Ch's across the gap (0.62 fF), and the sample row's buses. The attempts, each on the rebuilt cell:

   1. The sample row's buses reordered so VSS lies between X and H: X to H 2.43 fF.
   2. The sample switches moved to the left edge, out from under Csmp's COL plate: H to COL 1.36 fF, detector_gain -2.19% at ff_hot.
   3. The COL rail starts at Csmp, since nothing below it uses COL, the two switches' drain and source risers sit 1.2 um apart with the body riser between them, H is on the drain side of both, so the strap under the edge of Csmp carries X, and a metal4 VSS shield crosses the gap between Ch and Csmp between X's island and H's. X to H is 1.03 fF and H to COL 0.09 fF, and detector_gain reads -0.36% to -1.74% over the five corners, detector_flag_settling 0.17 to 0.23 LSB (``signoff sim signoff/channel.toml detector -j 3``). The shield adds 2.5 fF from H to VSS, and cds_gain falls from 0.6125 to 0.6107 at ss_cold.

   About 0.75 fF of what remains lies between the two switches' own drain and source stripes. Straps 2.5 um apart saved only 0.04 fF more.

Supply rejection of the drawn strip
   With every drawn cell extracted, supply_noise read 118 to 129 e- per mV over the five corners (``signoff sim signoff/channel.toml supply``), against 82 to 95 on the schematic and the specification's 100. Nearly all of the rise is in the transfer from VDD to X. Each figure below is at ss_cold, on copies of the extracted netlists with the named capacitors removed or on the rebuilt cells.

   1. The cds's VDD rail ran 2.7 um from its COL rail over the cell's 534 um, with the empty VOVR and CTIA_OUT tracks between, which gave 21.1 fF from COL to VDD. Removing that capacitor read 116.6 against 129. The empty tracks in the cds now hold a VSS shield from x 7.7 to 9.5, joined to VSS through the metal3 straps of the bottom plates and stopping 0.4 um short of the top edge, where the row follower's CTIA_OUT rail ends. COL to VDD fell to 5.7 fF and the bench read 118.7.
   2. VPB follows VDD through the bias block's 8 pF, and lay next to VCN (52.3 fF in the cds, 20.8 fF in the ctia). Removing those read 112.7. A 0.3 um VSS rail between them read 119.9, because VPB's coupling to VSS rose from 12.6 to 70.2 fF, which costs as much as the coupling it saved; the rail was also narrower than its via3 (met4.2).
   3. The same shield at 0.5 um with VPB moved next to VDD read 117.9, now with VPC, which also follows VDD, facing the shield.
   4. No shield, 1.1 um between VCN and VPB: 116.4. With VPB next to VDD as well: 116.0, the layout as built, with the bias rails at the tracks of the datasheet's Layout section.

   After step 4 supply_noise reads 102.9 to 116.0 e- per mV (``signoff sim signoff/channel.toml supply -j 3``), and the stability, ctia_step and noise rows keep their figures. With every coupling of VDD, VPB and VPC removed from the four strip cells the bench still read 104.8, so the strip alone cannot bring the row within 100 e- per mV at ss_cold. The DAC's 8.7 fF between OUT, which is IN, and VDD (Supply case doubled by the wiring on OUT) is worth about 15 e- per mV, and with it and the cds's COL to VDD capacitor removed the bench read 101.3. The coupling between IN and FB or OUT, which the drawn Cint counts on to make 200 fF, lowers the gain from IN to X by 7% (22.3 against 23.8 Mohm at 30 kHz), and every supply path behind the CTIA is referred to the input through that gain.
   5. The DAC's 8.74 fF from OUT to VDD lay in the metal3 risers of the five out switches: with gate, body, drain and source risers from the left, each drain riser to OUT ran 0.4 um from its body riser on VDD for 15.3 um. Drawings of the DAC extracted on their own gave 5.28 fF with an empty track between the two risers and 1.66 fF with a VSS riser in it. Each out switch now has that VSS riser, which moves its drain and source risers and the rest of its row 0.8 um right. OUT to VSS rose from 16.1 to 24.0 fF and each steered node gained 0.2 to 0.7 fF. ``signoff run signoff/injection_dac.toml`` passed (SIGNOFF PASS), and supply_noise read 91.5 to 103.6 e- per mV, 102.8 at ss_cold and 103.6 at ff_cold, while ctia_step (-0.11 to -2.36%), the channel's INL (0.262 LSB at ff_hot) and the DAC's rows kept their figures (``signoff sim signoff/channel.toml ROW -j 3``). On a copy of that netlist with the remaining 1.66 fF removed, the bench read 99.9 at ss_cold.
   6. The same VSS riser in the dump switches cut DUMP to VDD from 8.52 to 1.44 fF, and supply_noise read 102.84 at ss_cold and 103.65 at ff_cold against 102.79 and 103.58, so that change was not kept.

   After the hold node's shield (Detector-mode gain moved by the hold node's coupling) the sign-off run of 24 December 00:45 UTC read 91.9 to 104.1 e- per mV, 103.2 at ss_cold and 104.1 at ff_cold, and the row stays open. At ss_cold the three parts read 96.1 (integrating), 18.6 (clamp) and 31.4 (hold) e- per mV on the extracted column against 90.7, 14.6 and 25.1 on the schematic, so the rest of the rise is spread over the CDS's clamp level, its buffer and the CTIA, not held by one coupling.

Crossings on the extracted column
   ``make crossings`` on the extracted column (24 December 01:07 UTC, 8 min 16 s) met every row at seven of the eight crossings but the noise stretch goal. At ff, 1.98 V, 70 C with high passives detector_gain read -2.02% and the noise estimate 546 e-, against -1.78% and 491 e- on the schematic. The specification states noise at the slow corner and 70 C only, where it reads 457 e-. Both stand in ``signoff/pending``.

Run times
---------

With the overrange cells the channel bench runs 122.9 us (codes 0 to 15, the overrange frame and code 0 again), 1 min 40 s to 2 min of wall time at tt on a lightly loaded machine. The overrange bench (78 us, one channel with its sequencer) takes 2.5 to 4 min a corner, about 2 s of simulation time a microsecond, against 0.8 s for test frames, because the frames at 60 and 100 times full scale slew and force. The trip bench takes 36 to 70 s a sample. In a whole ``signoff run signoff/channel.toml`` on 23 December with all eight cores busy, the rows took 1622 s, and the two-channel detector bench and the power-up bench did not finish in 20 minutes at a corner, where they had taken about 4 and 8 minutes before the overrange cells, so both now have 40 minutes. In the ``.ci/run`` of a clean clone with an empty HOME started at 05:00 UTC on 23 December (8 cores, with two other simulations running beside it) the rows of ``signoff run signoff/channel.toml`` took 2335 s. The next one, started at 07:43 UTC with the model's block runs, the leakage bench and the column lift, took 74 min 28 s of wall time in all on 8 cores, with one or two other simulations beside it for most of the run: the rows 2848 s, the six planted faults 1353 s and ``signoff run signoff/injection_dac.toml`` about 1.5 minutes; both configurations ended in SIGNOFF PASS. The run of 09:09 UTC, on an otherwise idle machine and with only documents changed, took 59 min 11 s (rows 2008 s, faults 1277 s, 273 min of CPU), again SIGNOFF PASS. Both are far over the 30-minute aim. The two runs, on the same circuits, agree in every row but the model bench's, which read model_agreement +0.32% and model_levels_lsb 0.059 LSB in the first and +0.35% and 0.063 LSB in the second (ss_cold in both); the cause was not traced. The longest single runs are the power-up bench at ss_cold and the two-channel detector bench, and the 30 samples of the trip bench. With the co-simulated benches clocked by the digital oscillator (Clock edges set the time step of the co-simulated benches) and the two configurations run side by side, the ``.ci/run`` of a clean clone with an empty HOME started at 19:49 UTC on 23 December, on an otherwise idle machine with 8 cores, took 25 min 28 s of wall time and 87 min of CPU: the rows of ``signoff run signoff/channel.toml`` 483 s, its six planted faults 846 s (the longest, dac_cell_model, reruns the model bench at every corner in 830 s), and ``signoff run signoff/injection_dac.toml`` under 2 minutes beside them. Both configurations ended in SIGNOFF PASS. That is within the 30-minute aim.

One channel run at tt (``signoff sim signoff/channel.toml channel --corner tt``, 116.5 us of transient with the sequencer in Icarus and the DAC from its merged extraction) took 89 s of user time on one core and 91 s of wall time on an idle machine with 8 cores on 22 December 2026, against a budget of 3 minutes. The longest single bench is the power-up run at ss_cold (312 us of transient with the extracted DAC), 8 minutes 19 s of wall time on one core (``signoff sim signoff/channel.toml powerup --corner ss_cold``). The model bench takes 3.5 to 7 minutes a corner (``signoff sim signoff/channel.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`` on 23 December 2026, with a load average near 8 on the 8 cores from other work: at tt the DAC's cells 8 s, the cells alone and in pairs at reltol 1e-5 193 s, the CTIA run 89 s, the trip run 26 s, the chain run 22 s and the transistor run of the test frames 92 s, 7 min 11 s in all, and 5 min 28 s to 6 min 14 s at the other corners; an earlier run of the same decks at ff_hot on a lighter machine took 3 min 26 s), the sequencer bench 2 s, and ``make flow`` 90 to 130 s on two cores.

With the DAC and the four cells of the signal strip extracted, ``signoff run`` on the six configurations side by side, started at 00:45 UTC on 24 December on an otherwise idle machine with 8 cores, took 22 min 7 s of wall time: the channel's rows 520 s and its seven planted faults 804 s, each rebuilding the layouts it patches, and the five drawn cells' configurations 1 to 3 minutes each beside them. ``make layout`` draws and extracts the five cells in about 7 s. The ``.ci/run`` of a clean clone with an empty HOME, started at 01:19 UTC on 24 December on an otherwise idle machine with 8 cores, took 29 min 14 s of wall time, within the 30-minute aim with little to spare: the channel's rows 652 s and its seven planted faults 934 s, with the build, the flow and the tests before them. Every configuration ended in SIGNOFF PASS but the channel's, which ended in SIGNOFF OPEN with supply_noise open.

A whole ``signoff run signoff/channel.toml`` took 626 s for the rows and 76 s for the four planted faults, and ``signoff run signoff/injection_dac.toml`` under a minute. The whole of ``.ci/run`` on a clean clone with an empty HOME (build, flow, tests and both sign-off runs) took 15 minutes 0 s of wall time and 54 minutes 29 s of CPU on 8 cores on 22 December 2026, against a budget of 30 minutes. Both configurations ended in SIGNOFF PASS.
