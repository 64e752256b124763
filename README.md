# sylinj column readout channel

sylinj is a column readout channel for the photodiode array of a line-scan infrared imager, built at transistor level in SKY130 with 1.8 V devices for 1.62 to 1.98 V and 0 to 70 C. A capacitive transimpedance amplifier (CTIA) integrates the detector current on a 200 fF capacitor, and a row follower and a clamping CDS hand the correlated double sample to the next stage. A 4-bit subthreshold current-steering DAC injects 2 to 32 nA into the CTIA input in test mode, so a production tester reads each channel's conversion gain and its spread before a detector is bonded. A SystemVerilog sequencer drives every phase through sky130_fd_sc_hd cells and steps the DAC code, one code a frame. An anti-blooming clamp and a strobed comparator catch every frame that saturates the CTIA, force its held output to 0 V and raise an OVR flag, so a glint never reads as a level inside the valid range.

```
 IREF (1 uA sink)
   |
 [injection_dac]  self-cascode reference 1 uA / 100, NMOS turnaround, 16 units of 2 nA in 5 steered cells
   | OUT        | DUMP <-- VREF           VBP, VBPC --> [bias] --> VREF  VREF_F  VPB VPC VBN VCN VOVR
   v
 IN o--+--[ctia]  folded-cascode OTA, Cint 200 fF, lvt reset switch, anti-blooming clamp, 6 pF load <-- VREF_F
 detector    | CTIA_OUT --> [overrange]  PMOS-input latch against VOVR, on STROBE --> FORCE, OVR
             v
          [row_follower]  lvt PMOS follower, lvt row switch
             | COL
             v
          [cds]  Csmp 2.5 pF, clamp to a buffered copy of VREF_F, sample gate, Ch 1 pF,
                 P then N follower, 8 pF --> OUT; FORCE pulls OUT to 0 V
 rtl/sequencer.sv --> kit drivers --> RST_N CLAMP_N SAMPLE ROW_N STARTUP PRECHARGE INJ[4:0] STROBE; frame --> FRAME
```

The blocks are one SPICE subcircuit each in `circuit/`, with the reason for each size beside the device (in a series stack of repeated units, beside its first device). `circuit/channel.spice` joins them with the kit drivers. The benches in `benches/` are plain ngspice decks, and the arithmetic over many points (INL, DNL, the noise estimate, the frame levels) lives in small post scripts with their tests in `tests/`.

## Operation

A frame is 64 cycles of the 10 MHz clock (6.4 us). In test mode the CTIA is reset in cycles 0 to 9, the clamp closes in cycles 8 to 14, the cells selected by the code inject in cycles 16 to 45 (exactly 3.0 us), the sample gate opens at cycle 54 and the frame flag marks the held output in cycles 56 to 63. The code steps 0 to 15, then comes the overrange test frame, in which the CTIA is not reset until cycle 51, after the strobe, and every cell injects in every cycle (with 10 more cycles of full code at the end of the code-15 frame, after its sample), so the CTIA saturates and the tester sees OVR rise in every channel; the code then starts again at 0, and that frame clamps from cycle 0. TEST_EN low at any rising clock edge restarts the code at 0 in the first test frame whose mode is sampled after that edge, so a low of one clock period plus the setup and hold of a flip-flop is always seen. The mode of each frame is TEST_EN, through the second stage of its synchroniser, at the edge that starts cycle 62 of the frame before, and a rise is taken from the second and a third stage. The comparator's STROBE rises at cycle 40 in both modes and falls at the frame start, so OVR is valid with FRAME and clears at the next frame. In detector mode the CTIA is reset from cycle 46 to cycle 9, the clamp closes in cycles 8 to 14 and the sample opens at cycle 45, so the CDS window is the same 3.0 us. STARTUP (32 frames after reset) shorts the VREF_F filter, and PRECHARGE (12 frames) pulls the DAC unit gate line down from VDD. The output falls as the input charge rises.

| Port | Direction | Function |
|---|---|---|
| IREF | in | 1 uA bench reference, sunk by the tester |
| IN | in | detector input, virtual ground at VREF_F |
| OUT | out | sampled column voltage, drives 1 pF |
| RESET_N CLAMP SAMPLE ROW STARTUP PRECHARGE INJ0..INJ4 FRAME_IN STROBE | in | sequencer outputs, CMOS levels |
| FRAME | out | frame flag, buffered |
| OVR | out | overrange flag, buffered, high with FRAME when the frame saturated the CTIA |

## Results

The figures in the first column come from `signoff run` on every configuration side by side, started at 00:45 UTC on 24 December 2026 on an otherwise idle machine with 8 cores, with the circuits, layouts and benches as they stand here; it took 22 min 7 s, every drawn cell's configuration ended in SIGNOFF PASS and the channel's in SIGNOFF OPEN, with supply_noise as its one open row. Every bench simulates the injection DAC and the four cells of the signal strip from the netlists extracted from their layouts, with `mult` on every merged device; the bias block and the kit drivers are schematics, and the wiring between the blocks is estimated in `circuit/channel.spice`. The second column comes from the schematic as it stood before the strip was drawn (schematics with junction areas and estimated wire loads, DAC extracted), from a `signoff run` of 23 December at 22:37 UTC that ended in SIGNOFF PASS. The model bench is not repeatable to the last few hundredths of an LSB from run to run (design notes, Run times). Each figure is the worst over the corners its row is judged at: tt (1.80 V, 25 C), ss_hot (1.62 V, 70 C), ss_cold (1.62 V, 0 C), ff_cold (1.98 V, 0 C) and ff_hot (1.98 V, 70 C), with the passives high on ss and low on ff. The mismatch rows take 30 samples with the run's fixed seeds (for dac_dnl_mismatch, of each sample's least DNL; 300 samples on the extracted DAC read -0.158 LSB, design notes, Merged devices drew the mismatch of one finger).

| Row | Limit | Drawn column, extracted | Schematic |
|---|---|---|---|
| DAC INL after end-point fit (dac_inl) | 0.5 LSB or less | 0.00098 LSB (ss_hot) | 0.00098 LSB (ss_hot) |
| DAC INL, stretch (dac_inl_stretch) | 0.25 LSB or less | 0.00098 LSB (ss_hot) | 0.00098 LSB (ss_hot) |
| DAC INL, mean plus 3 sigma (dac_inl_mismatch) | 0.5 LSB or less | 0.092 LSB (ff_cold, 3sigma of 30 samples) | 0.098 LSB (ff_cold, 3sigma of 30 samples) |
| DAC DNL, mean less 3 sigma (dac_dnl_mismatch) | -0.5 LSB or more | -0.110 LSB (tt, 3sigma of 30 samples) | -0.133 LSB (tt, 3sigma of 30 samples) |
| Full-scale current (dac_full_scale) | 28.8 to 35.2 nA | 32.4 nA (ff_hot) | 32.4 nA (ff_hot) |
| Full-scale error, mean and 3 sigma (full_scale_mismatch) | within 10% | 6.02 % (ff_cold, 3sigma of 30 samples) | 6.11 % (ff_cold, 3sigma of 30 samples) |
| Full-code CTIA step against I*Tint/Cint (ctia_step) | within 5% | -2.36 % (ff_hot) | -1.57 % (ss_hot) |
| Input-referred noise (noise) | 500 e- or less | 457.0 e- (ss_hot) | 433.0 e- (ss_hot) |
| Input-referred noise, stretch (noise_stretch) | 300 e- or less | 457.0 e-, missed (stretch) (ss_hot) | 433.0 e-, missed (stretch) (ss_hot) |
| Supply noise at the input, CDS applied (supply_noise) | 100 e- per mV rms or less | 104.1 e-/mV (ff_cold), missed, pending | 95.2 e-/mV (ss_cold) |
| Phase margin in reset (ctia_pm_reset) | 60 deg or more | 64.4 deg (ff_cold) | 66.5 deg (ff_cold) |
| Phase margin in integration (ctia_pm_integrate) | 60 deg or more | 79.0 deg (ff_cold) | 77.4 deg (ff_cold) |
| Channel power (power) | 90 uW or less | 78.0 uW (tt) | 77.7 uW (tt) |
| Channel INL of 16 sampled levels (channel_tt) | 0.5 LSB or less | 0.218 LSB (tt) | 0.210 LSB (tt) |
| Channel INL of 16 sampled levels (channel) | 0.5 LSB or less | 0.269 LSB (ff_hot) | 0.266 LSB (ff_hot) |
| Detector-mode against test-mode gain (detector_gain) | within 2% | -1.74 % (ff_hot) | -1.51 % (ff_hot) |
| Dark frame after ten times full scale (detector_recovery) | 0.5 LSB or less | 0.184 LSB (ss_hot) | 0.189 LSB (ss_hot) |
| Held level at the flag's rise against late in the flag (detector_flag_settling) | 0.5 LSB or less | 0.226 LSB (ff_cold) | 0.160 LSB (ff_cold) |
| VREF_F filter corner (vref_filter_corner) | 1000 Hz or less | 34.9 Hz (ff_hot) | 34.9 Hz (ff_hot) |
| VREF_F offset from VREF (vref_f_offset) | within 100 uV | 21.1 uV (ss_cold) | 20.3 uV (ss_cold) |
| Injection current after power-up (powerup_current) | within 1% | 0.102 % (ss_cold) | 0.056 % (ss_cold) |
| VREF_F after power-up (powerup_vref_f) | within 1% | 0.352 % (ss_cold) | 0.216 % (ss_cold) |
| Leakage into IN at the dark level and at full scale (in_leakage) | 10 pA or less | 8.31 pA (ff_hot) | 8.22 pA (ff_hot) |
| Model against transistors, full-code CDS step (model_agreement) | within 3% | -0.314 % (ff_cold) | -0.393 % (tt) |
| Model's staircase INL (model_inl) | 0.5 LSB or less | 0.280 LSB (ff_hot) | 0.270 LSB (ff_hot) |
| Model's 16 test levels against the transistors', code by code (model_levels_lsb) | 0.1 LSB or less | 0.046 LSB (ff_hot) | 0.052 LSB (tt) |
| Frames whose OVR differs between model and transistors (model_flags) | 0 | 0 (tt) | 0 (tt) |
| Detector frames at 10, 60, 100 x full scale without OVR (missed_flags) | 0 | 0 (tt) | 0 (tt) |
| Dark, half and full-scale frames with OVR (false_flags) | 0 | 0 (tt) | 0 (tt) |
| Least distance beyond full scale at 1.5 to 100 x full scale (overrange_margin_lsb) | 1 LSB or more | 7.69 LSB (tt) | 7.69 LSB (tt) |
| Dark frame after 100 x full scale (overrange_recovery_lsb) | 0.5 LSB or less | 0.239 LSB (ss_hot) | 0.210 LSB (ss_hot) |
| IN against VREF_F at 10 x full scale (input_rise) | 50 mV or less | 21.3 mV (ff_hot) | 10.9 mV (ss_hot) |
| IN against VREF_F at 100 x full scale (input_rise_100x) | 50 mV or less | 33.9 mV (ff_hot) | 30.9 mV (ff_hot) |
| Test frames of codes 0 to 15 with OVR (test_false_flags) | 0 | 0 (tt) | 0 (tt) |
| Overrange test frame without OVR (test_missed_flags) | 0 | 0 (tt) | 0 (tt) |
| Code 0 after the overrange test frame (test_overrange_recovery_lsb) | 0.5 LSB or less | 0.082 LSB (ss_hot) | 0.061 LSB (ss_hot) |
| Full-scale level at the strobe less trip level, mean less 3 sigma (trip_margin_full_scale) | 0 mV or more | 270.0 mV (tt, 3sigma of 30 samples) | 286.9 mV (tt, 3sigma of 30 samples) |
| Trip level less clamp level at full scale, mean less 3 sigma (trip_margin_clamp) | 0 mV or more | 100.5 mV (tt, 3sigma of 30 samples) | 89.8 mV (tt, 3sigma of 30 samples) |
| Sequencer bench failures (sequencer_failures) | 0 | 0 (RTL in Icarus) | 0 |
| Test frames checked (sequencer_frames) | 16 or more | 185 (RTL in Icarus) | 185 |
| Unknown outputs after reset (reset_unknowns) | 0 | 0 (RTL in Icarus) | 0 |
| Outputs away from their reset values in reset (sequencer_reset_values) | 0 | 0 (RTL in Icarus) | 0 |
| Routing violations (flow_route_violations) | 0 | 0 (routed sequencer after `make flow`) | 0 |
| Setup slack with 5% derate (flow_setup_slack) | 0 ns or more | 9.37 ns (ss and ff, hot and cold) | 9.37 ns (ss and ff, hot and cold) |
| Hold slack with 5% derate (flow_hold_slack) | 0 ns or more | 0.126 ns (ss and ff, hot and cold) | 0.126 ns (ss and ff, hot and cold) |
| Sequencer power (sequencer_power) | recorded | 9.62 uW (tt) | 9.62 uW (tt) |
| Channel power with the sequencer's (goal power_with_sequencer_uw) | 90 uW or less | 87.6 uW | 87.3 uW |
| Height of the signal strip, four cells abutted (goal strip_height_um) | 800 um or less | 794.8 um (drawn cells' GDS) | not drawn |

The planted faults of the channel's configuration, each caught in the run above, are `reset_switch_tenth` (ctia_pm_reset, 42.0 deg at ss_cold), `dac_cell_three_units` (dac_inl, 0.79 LSB at every corner), `dac_cell_model` (model_inl, 0.84 to 0.87 LSB), `code_restart` (sequencer_failures), `comparator_inputs_swapped` (missed_flags, 3 at every corner), `clamp_left_out` (input_rise, 472 to 549 mV) and `in_beside_output` (ctia_step, -4.4 to -7.5%), which takes IN 100 um down the strip beside the CTIA's output rail: LVS still matches, and the extracted coupling adds to Cint. The faults that change a drawn cell change its drawing script and its schematic alike. `unit_drain_contact` is caught by `signoff run signoff/injection_dac.toml` and `cds_sample_via`, a missing via on the sample switch's gate, by `signoff run signoff/cds.toml`, both in LVS.

The conversion gain in test mode, the end-point slope of the staircase, is -8.91 MOhm at tt, -7.60 to -7.65 MOhm at ss and -10.31 to -10.42 MOhm at ff (channel bench, same run). It follows Cint, which moves with the kit's capacitor corner, so the tester reads each channel's own gain. The rows after the specification's (the mismatch rows of the DAC, supply_noise, the detector, power-up and VREF_F rows and every overrange row) are the project's own.

A frame beyond full scale never reads inside the valid range. The anti-blooming clamp holds a saturated CTIA where it carries the photocurrent, and a comparator strobed against VOVR at cycle 40 forces OUT to 0 V and raises OVR through the frame flag. Frames at 1.5 times full scale and above read at least 7.7 LSB beyond the full-scale frame at every corner, and the dark frame after a hundred times full scale is within 0.21 LSB (overrange bench, same run). Beyond ten times full scale an overrange path opens a second clamp, so IN stays within 50 mV of VREF_F at the strobe up to a hundred times full scale; just after the release IN still peaks up to 0.90 V above VREF_F for about 0.3 us, which `signoff/pending` lists.

Every part of the specification is built. With the column drawn and extracted every binding row is met but supply_noise, which reads 91.9 to 104.1 e- per mV against 100 (95.2 at most on the schematic); the design notes record its attempts, and `signoff/pending` lists it with the noise stretch goal of 300 e- and the items outside the specification that are still open, each with its best figure. `make crossings` runs each block's shortest bench, the overrange bench included, at eight crossing corners outside CI, on the extracted column, and writes `doc/crossings.rst`: every row is met at seven of them but the noise stretch goal, and at ff, 1.98 V, 70 C with high passives detector_gain reads -2.02% and the noise estimate 546 e- (where the specification does not state noise), both listed in `signoff/pending`.

![Test-mode staircase and its INL at tt](doc/staircase_tt.png)

![Noise spectra at ss_hot with the detector attached](doc/noise_ss_hot.png)

Both plots come from the extracted column, from the same run. `make datasheet` writes them and the datasheet's tables (`doc/plots.py` and `doc/datasheet.py`, into `doc/` and `doc/generated/`) from the last `signoff run`. The noise figure is an estimate from `.noise` runs in three states, its parts added once each in quadrature (ss_hot, same run): the spectrum at the CDS node X in the integrating state weighted by the CDS transfer 4 sin^2(pi f T) with T = 3 us (309 e-), the noise of the clamp level and its bias lines that the clamp opening freezes on X and H (148 e-), the sample gate's kT C_X/(C_H C_total) on H (113 e-), the part of the reset sample still settling when the clamp opens (221 e-), the buffer's noise at OUT in the hold state, unweighted (143 e-), and the cross term of the bias lines shared by the clamp level and the buffer (99 e-), 457 e- in all. ngspice has no periodic noise analysis, so no part comes from a transient.

## Model, sequencer and flow

`model/channel_model.sv` is the real-number model that the chip's simulations use. It takes the sequencer's outputs with the strobe and a photocurrent and gives CTIA_OUT, the held OUT level, the frame flag and OVR, with the DAC cell currents and the charge of their steering edges, the CTIA's transfer bent by the anti-blooming clamp, the clamp's levels, the comparator's trip level, the forced level and the follower chain's cubic as parameters. The model bench (`model/bench.py`, with its decks in `model/`) measures those parameters at each corner from block runs, runs the model in Icarus, and compares its full-code step, its 16 test levels code by code and its flags with its own transistor run of the whole channel.

The sequencer's self-checking testbench (`rtl/sequencer_tb.sv`, run by `rtl/bench.py`) checks every output bit of both modes cycle by cycle against its own reading of the frame timing, the code order and its wraps, the restarts at TEST_EN including short lows, the start-up and precharge lengths, and the model's staircase as the tester fits it. Its reset test asserts rst_n from high and from unknown, mid-frame in both modes, and counts every unknown output. The frame-rate and phase registers run from two of the kit's clock gates.

`make flow` places and routes the sequencer with the stock OpenROAD flow on sky130_fd_sc_hd (`flow/`, into `build/flow/`), timed at the slow and fast Liberty corners each hot and cold with a 5% derate, and reads its power at typical with the activity of a simulation of the routed netlist. It takes about 1.5 minutes on two cores. The flow bench reads its reports, and fails when they are missing or older than their sources.

The datasheet, `doc/datasheet.rst`, gives the pins, the frame timing, every row with its source, the tester's procedure with the figures to expect at each corner, the linear range and the fold-back above it, power-up, power, noise, area and the model's parameters.

## Set-up

The project needs the sign-off command `signoff`, Magic (with the kit's magicrc) for the layouts and their extraction, KLayout's Python module for the strip's outline and the pictures, ngspice 45 with its XSPICE code models and the Icarus co-simulation bridge, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, GNU make, Python 3 with numpy and pytest (matplotlib for the datasheet's plots), and the SKY130 kit (sky130A) under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.

On a fresh machine two commands do all the set-up. The first runs the main job, the whole channel at tt with the sequencer acting, and prints the staircase of the 16 sampled levels and its INL:

    make channel

The second installs the Python packages and passes the tests:

    make test

`make bench BENCH=noise CORNER=ss_hot` runs one bench at one corner while designing, and `make signoff` runs the whole sign-off, the flow included. CI (`.ci/run`) builds everything, runs the flow and the tests, runs `signoff run` on each configuration in `signoff/` side by side, prints each log once its run ends, and prints `signoff/pending`.

## Documents

- `doc/datasheet.rst`: the channel's reference manual, with tables written by `doc/datasheet.py` from the last sign-off run.
- `doc/design_review.rst`: the failing cases found in the plan, their fixes and the runs that cover them.
- `doc/notes.rst`: the failures met while designing, with cause and fix, and the run times.
- `doc/crossings.rst`: every figure of the block benches at the eight crossing corners, written by `crossings/run.py` (`make crossings`, outside CI, 8 minutes 16 s with four corners at a time on two cores each, 24 December).

## Layout

The signal path is drawn as a strip of four leaf cells 50 um wide that abut from the top: the CTIA (`layout/ctia.tcl`), the overrange comparator (`layout/overrange.tcl`), the row follower (`layout/row_follower.tcl`) and the CDS (`layout/cds.tcl`). Each script places the kit's device generators in rows under the MIM, which fills the middle of the cell, and every port that runs along the strip is a metal4 rail at a fixed track (datasheet, Layout). The CTIA's input pair is in common centroid with dummies, its folding sinks and mirror loads interdigitated, IN runs between VSS and VREF_F and no switching line crosses it, Cint's top plate is on IN and Csmp's on X, and the CDS's hold node H is shielded from X and COL. The injection DAC and its bias mirror are drawn apart by `layout/injection_dac.tcl`, with the 16 units, the 5-unit diode and the precharge replica in one common-centroid array inside a ring of dummies, the divider finger at the centre of the 100 reference fingers, and the NMOS turnaround in common centroid. `make layout` draws all five into `build/layout/`, and `layout/extract.tcl` extracts each flat with parallel fingers merged, `mult` on every merged device and every coupling capacitance kept; the channel's benches simulate those netlists. Each drawn cell has its own configuration (`signoff/CELL.toml`) with DRC in Magic's full rules and the kit's KLayout deck, LVS, extraction, a row on the cell alone and its width, at tt, ss_cold and ff_hot; each ended in SIGNOFF PASS in the run of the results above, the CDS's and the DAC's with a planted layout fault that LVS catches (`cds_sample_via`, `unit_drain_contact`). The CTIA's row holds the other cells as schematics; the channel's rows hold every cell extracted.

| Cell | Width x height (um) | Row on the cell alone |
|---|---|---|
| ctia | 50.0 x 212.8 | phase margin with its CDS load, 65.6 deg in reset and 77.9 deg in integration at the worst of tt, ss_cold and ff_hot (60 deg or more) |
| overrange | 50.0 x 28.4 | trip level above VOVR, 3 to 11 mV (30 mV or less) |
| row_follower | 50.0 x 19.3 | gain from IN to COL, 0.913 to 0.979 (0.90 or more) |
| cds | 50.0 x 534.3 | gain from COL to OUT, 0.611 to 0.615 (0.60 or more), and its difference between 0.1 V and 0.4 V steps, 0.0019 at most (within 0.01) |
| injection_dac | 112,470 um2, apart from the strip | full-scale current 32.17 to 32.38 nA (28.8 to 35.2 nA) |

The strip is 50 by 794.8 um (goal 800 um or less). `make picture` draws the pictures below with KLayout, the strip turned a quarter turn with the CTIA at the left.

![Layout of the signal strip](doc/strip_layout.png)

![Layout of the injection DAC](doc/injection_dac_layout.png)
