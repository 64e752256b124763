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

A frame is 64 cycles of the 10 MHz clock (6.4 us). In test mode the CTIA is reset in cycles 0 to 9, the clamp closes in cycles 8 to 14, the cells selected by the code inject in cycles 16 to 45 (exactly 3.0 us), the sample gate opens at cycle 54 and the frame flag marks the held output in cycles 56 to 63. The code steps 0 to 15, then comes the overrange test frame, in which the CTIA is not reset until cycle 51, right after the strobe, and every cell injects in every cycle (with 10 more cycles of full code at the end of the code-15 frame, after its sample), so the CTIA saturates and the tester sees OVR rise in every channel; the code then starts again at 0, and that frame clamps from cycle 0. TEST_EN low at any rising clock edge restarts the code at 0 in the first test frame whose mode is sampled after that edge, so a low of one clock period plus the setup and hold of a flip-flop is always seen. The mode of each frame is TEST_EN, through the second stage of its synchroniser, at the edge that starts cycle 62 of the frame before, and a rise is taken from the second and a third stage. The comparator's STROBE rises at cycle 50 in test mode and 40 in detector mode and falls at the frame start, so OVR is valid with FRAME and clears at the next frame. In detector mode the CTIA is reset from cycle 46 to cycle 9, the clamp closes in cycles 8 to 14 and the sample opens at cycle 45, so the CDS window is the same 3.0 us. STARTUP (32 frames after reset) shorts the VREF_F filter, and PRECHARGE (12 frames) pulls the DAC unit gate line down from VDD. The output falls as the input charge rises.

| Port | Direction | Function |
|---|---|---|
| IREF | in | 1 uA bench reference, sunk by the tester |
| IN | in | detector input, virtual ground at VREF_F |
| OUT | out | sampled column voltage, drives 1 pF |
| RESET_N CLAMP SAMPLE ROW STARTUP PRECHARGE INJ0..INJ4 FRAME_IN STROBE | in | sequencer outputs, CMOS levels |
| FRAME | out | frame flag, buffered |
| OVR | out | overrange flag, buffered, high with FRAME when the frame saturated the CTIA |

## Results

The figures below come from the `.ci/run` of a clean clone with an empty HOME, started at 19:49 UTC on 23 December 2026 on an otherwise idle machine, with the circuits and benches as they stand here (only documents have changed since); it took 25 min 28 s and both configurations ended in SIGNOFF PASS. The model bench is not repeatable to the last few hundredths of an LSB from run to run (design notes, Run times). Every bench holds the injection DAC and simulates the netlist extracted from its layout, with `mult` on every merged device; the bias, CTIA, row follower, CDS, overrange comparator and kit drivers are schematics, with junction areas and estimated wire loads. Each figure is the worst over the corners its row is judged at: tt (1.80 V, 25 C), ss_hot (1.62 V, 70 C), ss_cold (1.62 V, 0 C), ff_cold (1.98 V, 0 C) and ff_hot (1.98 V, 70 C), with the passives high on ss and low on ff. The mismatch rows take 30 samples with the run's fixed seeds.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| DAC INL after end-point fit (dac_inl) | 0.5 LSB or less | 0.001 LSB | ss_hot | extracted DAC, every corner |
| DAC INL, stretch (dac_inl_stretch) | 0.25 LSB or less | 0.001 LSB | ss_hot | extracted DAC, every corner |
| DAC INL, mean plus 3 sigma (dac_inl_mismatch) | 0.5 LSB or less | 0.098 LSB | ff_cold, 30 samples | extracted DAC, every corner |
| DAC DNL, mean less 3 sigma (dac_dnl_mismatch) | -0.5 LSB or more | -0.13 LSB | tt, 30 samples | extracted DAC |
| Full-scale current (dac_full_scale) | 28.8 to 35.2 nA | 32.17 to 32.38 nA | ss_cold, ff_hot | extracted DAC, every corner |
| Full-scale error, mean and 3 sigma (full_scale_mismatch) | within 10% | -4.0 to +6.1% | ff_cold, 30 samples | extracted DAC, every corner |
| Full-code CTIA step against I*Tint/Cint (ctia_step) | within 5% | -1.57% | ss_hot | schematic, DAC extracted, every corner |
| Input-referred noise (noise) | 500 e- or less | 433 e- | ss_hot | estimate from .noise, schematic, DAC extracted |
| Input-referred noise, stretch (noise_stretch) | 300 e- or less | 433 e-, missed | ss_hot | estimate from .noise, schematic, DAC extracted |
| Supply noise at the input, CDS applied (supply_noise) | 100 e- per mV rms or less | 95 e- per mV | ss_cold | schematic, DAC extracted, every corner |
| Phase margin in reset (ctia_pm_reset) | 60 deg or more | 66.5 deg | ff_cold | schematic, DAC extracted, every corner |
| Phase margin in integration (ctia_pm_integrate) | 60 deg or more | 77.4 deg | ff_cold | schematic, DAC extracted, every corner |
| Channel power (power) | 90 uW or less | 77.7 uW | tt | schematic, DAC extracted, one code order with its overrange frame |
| Channel INL of 16 sampled levels (channel_tt) | 0.5 LSB or less | 0.210 LSB | tt | schematic, DAC extracted |
| Channel INL of 16 sampled levels (channel) | 0.5 LSB or less | 0.263 LSB | ff_hot | schematic, DAC extracted, every corner |
| Detector-mode against test-mode gain (detector_gain) | within 2% | -1.52% | ff_hot | schematic, DAC extracted, every corner |
| Dark frame after ten times full scale (detector_recovery) | 0.5 LSB or less | 0.189 LSB | ss_hot | schematic, DAC extracted, every corner |
| Held level at the flag's rise against late in the flag (detector_flag_settling) | 0.5 LSB or less | 0.160 LSB | ff_cold | schematic, DAC extracted, every corner |
| VREF_F filter corner (vref_filter_corner) | 1000 Hz or less | 34.9 Hz | ff_hot | schematic, every corner |
| VREF_F offset from VREF (vref_f_offset) | within 100 uV | 20.3 uV | ss_cold | schematic, every corner |
| Injection current after power-up (powerup_current) | within 1% | 0.055% | ss_cold | schematic, DAC extracted |
| VREF_F after power-up (powerup_vref_f) | within 1% | 0.215% | ss_cold | schematic, DAC extracted |
| Leakage into IN at the dark level and at full scale (in_leakage) | 10 pA or less | 8.22 pA | ff_hot | schematic, DAC extracted, a stand-in diode for the reset switch's well |
| Model against transistors, full-code CDS step (model_agreement) | within 3% | -0.38% | tt | model against schematic, DAC extracted, every corner |
| Model's staircase INL (model_inl) | 0.5 LSB or less | 0.270 LSB | ff_hot | model, parameters from the block runs, every corner |
| Model's 16 test levels against the transistors', code by code (model_levels_lsb) | 0.1 LSB or less | 0.051 LSB | ss_hot | model against schematic, DAC extracted, every corner |
| Frames whose OVR differs between model and transistors (model_flags) | 0 | 0 | every corner | model against schematic, DAC extracted |
| Detector frames at 10, 60, 100 x full scale without OVR (missed_flags) | 0 | 0 | every corner | schematic, DAC extracted |
| Dark, half and full-scale frames with OVR (false_flags) | 0 | 0 | every corner | schematic, DAC extracted |
| Least distance beyond full scale at 1.5 to 100 x full scale (overrange_margin_lsb) | 1 LSB or more | 7.69 LSB | tt | schematic, DAC extracted, every corner |
| Dark frame after 100 x full scale (overrange_recovery_lsb) | 0.5 LSB or less | 0.210 LSB | ss_hot | schematic, DAC extracted, every corner |
| IN against VREF_F at 10 x full scale (input_rise) | 50 mV or less | 10.9 mV | ss_hot | schematic, DAC extracted, every corner |
| IN against VREF_F at 100 x full scale (input_rise_100x) | 50 mV or less | 30.9 mV | ff_hot | schematic, DAC extracted, every corner |
| Test frames of codes 0 to 15 with OVR (test_false_flags) | 0 | 0 | every corner | schematic, DAC extracted |
| Overrange test frame without OVR (test_missed_flags) | 0 | 0 | every corner | schematic, DAC extracted |
| Code 0 after the overrange test frame (test_overrange_recovery_lsb) | 0.5 LSB or less | 0.061 LSB | ss_hot | schematic, DAC extracted, every corner |
| Full-scale level at the strobe less trip level, mean less 3 sigma (trip_margin_full_scale) | 0 mV or more | 287 mV | tt, 30 samples | schematic, DAC extracted |
| Trip level less clamp level at full scale, mean less 3 sigma (trip_margin_clamp) | 0 mV or more | 90 mV | tt, 30 samples | schematic, DAC extracted |
| Sequencer bench failures (sequencer_failures) | 0 | 0 | | RTL in Icarus |
| Test frames checked (sequencer_frames) | 16 or more | 185 | | RTL in Icarus |
| Unknown outputs after reset (reset_unknowns) | 0 | 0 | | RTL in Icarus |
| Outputs away from their reset values in reset (sequencer_reset_values) | 0 | 0 | | RTL in Icarus |
| Routing violations (flow_route_violations) | 0 | 0 | | routed sequencer after `make flow` |
| Setup slack with 5% derate (flow_setup_slack) | 0 ns or more | 9.37 ns | ss, 0 C | as above |
| Hold slack with 5% derate (flow_hold_slack) | 0 ns or more | 0.126 ns | ff, 0 C | as above |
| Sequencer power (sequencer_power) | recorded | 9.62 uW | tt | routed sequencer, simulated activity, same flow run |
| Channel power with the sequencer's (goal power_with_sequencer_uw) | 90 uW or less | 87.3 uW | tt | sum of the two rows |

The planted faults of the configuration, each caught in the run above, are `reset_switch_tenth` (ctia_pm_reset, 44.8 deg at ss_cold), `dac_cell_three_units` (dac_inl, 0.79 LSB at every corner), `dac_cell_model` (model_inl, 0.84 to 0.87 LSB), `code_restart` (sequencer_failures), `comparator_inputs_swapped` (missed_flags, 3 at every corner: no frame beyond full scale is flagged and every valid frame is forced, so the post script prints the flags and leaves out the figures in LSB) and `clamp_left_out` (input_rise, 480 to 568 mV). `unit_drain_contact` is caught by `signoff run signoff/injection_dac.toml`.

The conversion gain in test mode, the end-point slope of the staircase, is -8.91 MOhm at tt, -7.60 to -7.65 MOhm at ss and -10.31 to -10.42 MOhm at ff (channel bench, same run). It follows Cint, which moves with the kit's capacitor corner, so the tester reads each channel's own gain. The rows after the specification's (the mismatch rows of the DAC, supply_noise, the detector, power-up and VREF_F rows and every overrange row) are the project's own.

A frame beyond full scale never reads inside the valid range. The anti-blooming clamp holds a saturated CTIA where it carries the photocurrent, and a comparator strobed against VOVR at cycle 40 forces OUT to 0 V and raises OVR through the frame flag. Frames at 1.5 times full scale and above read at least 7.7 LSB beyond the full-scale frame at every corner, and the dark frame after a hundred times full scale is within 0.21 LSB (overrange bench, same run). Beyond ten times full scale an overrange path opens a second clamp, so IN stays within 50 mV of VREF_F at the strobe up to a hundred times full scale; just after the release IN still peaks up to 0.90 V above VREF_F for about 0.3 us, which `signoff/pending` lists.

Every part of the specification is built and every binding row is met. The noise stretch goal of 300 e- is missed. `signoff/pending` lists that goal and the items outside the specification that are still open, each with its best figure. `make crossings` runs each block's shortest bench, the overrange bench included, at eight crossing corners outside CI and writes `doc/crossings.rst`.

![Test-mode staircase and its INL at tt](doc/staircase_tt.png)

![Noise spectra at ss_hot with the detector attached](doc/noise_ss_hot.png)

Both plots come from the schematic with the DAC extracted, from the same run. `make datasheet` writes them and the datasheet's tables (`doc/plots.py` and `doc/datasheet.py`, into `doc/` and `doc/generated/`) from the last `signoff run`. The noise figure is an estimate from `.noise` runs in three states, its parts added once each in quadrature (ss_hot, same run): the spectrum at the CDS node X in the integrating state weighted by the CDS transfer 4 sin^2(pi f T) with T = 3 us (295 e-), the noise of the clamp level and its bias lines that the clamp opening freezes on X and H (148 e-), the sample gate's kT C_X/(C_H C_total) on H (116 e-), the part of the reset sample still settling when the clamp opens (99 e-), the buffer's noise at OUT in the hold state, unweighted (149 e-), and the cross term of the bias lines shared by the clamp level and the buffer (106 e-), 407 e- in all. ngspice has no periodic noise analysis, so no part comes from a transient.

## Model, sequencer and flow

`model/channel_model.sv` is the real-number model that the chip's simulations use. It takes the sequencer's outputs with the strobe and a photocurrent and gives CTIA_OUT, the held OUT level, the frame flag and OVR, with the DAC cell currents and the charge of their steering edges, the CTIA's transfer bent by the anti-blooming clamp, the clamp's levels, the comparator's trip level, the forced level and the follower chain's cubic as parameters. The model bench (`model/bench.py`, with its decks in `model/`) measures those parameters at each corner from block runs, runs the model in Icarus, and compares its full-code step, its 16 test levels code by code and its flags with its own transistor run of the whole channel.

The sequencer's self-checking testbench (`rtl/sequencer_tb.sv`, run by `rtl/bench.py`) checks every output bit of both modes cycle by cycle against its own reading of the frame timing, the code order and its wraps, the restarts at TEST_EN including short lows, the start-up and precharge lengths, and the model's staircase as the tester fits it. Its reset test asserts rst_n from high and from unknown, mid-frame in both modes, and counts every unknown output. The frame-rate and phase registers run from two of the kit's clock gates.

`make flow` places and routes the sequencer with the stock OpenROAD flow on sky130_fd_sc_hd (`flow/`, into `build/flow/`), timed at the slow and fast Liberty corners each hot and cold with a 5% derate, and reads its power at typical with the activity of a simulation of the routed netlist. It takes about 1.5 minutes on two cores. The flow bench reads its reports, and fails when they are missing or older than their sources.

The datasheet, `doc/datasheet.rst`, gives the pins, the frame timing, every row with its source, the tester's procedure with the figures to expect at each corner, the linear range and the fold-back above it, power-up, power, noise, area and the model's parameters.

## Set-up

The project needs the sign-off command `signoff`, Magic (with the kit's magicrc) for the DAC's layout and extraction, ngspice 45 with its XSPICE code models and the Icarus co-simulation bridge, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, GNU make, Python 3 with numpy and pytest (matplotlib for the datasheet's plots), and the SKY130 kit (sky130A) under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.

On a fresh machine two commands do all the set-up. The first runs the main job, the whole channel at tt with the sequencer acting, and prints the staircase of the 16 sampled levels and its INL:

    make channel

The second installs the Python packages and passes the tests:

    make test

`make bench BENCH=noise CORNER=ss_hot` runs one bench at one corner while designing, and `make signoff` runs the whole sign-off, the flow included. CI (`.ci/run`) builds everything, runs the flow and the tests, runs `signoff run` on each configuration in `signoff/` side by side, prints each log once its run ends, and prints `signoff/pending`.

## Documents

- `doc/datasheet.rst`: the channel's reference manual, with tables written by `doc/datasheet.py` from the last sign-off run.
- `doc/design_review.rst`: the failing cases found in the plan, their fixes and the runs that cover them.
- `doc/notes.rst`: the failures met while designing, with cause and fix, and the run times.
- `doc/crossings.rst`: every figure of the block benches at the eight crossing corners, written by `crossings/run.py` (`make crossings`, outside CI, 9 minutes 15 s with four corners at a time on two cores each, 23 December).

## Layout

The injection DAC and its bias mirror are drawn by `layout/injection_dac.tcl` (`make layout`, into `build/layout/`), which places the kit's device generators: the 16 units, the 5-unit diode and the precharge replica in one common-centroid array inside a ring of dummies, the divider finger at the centre of the 100 reference fingers, and the NMOS turnaround in common centroid. `layout/extract.tcl` extracts it flat, with parallel fingers merged and every coupling capacitance kept, and the sign-off simulates that netlist wherever a bench holds the DAC. `signoff run signoff/injection_dac.toml` passed DRC (Magic's full rules and the kit's KLayout deck), LVS, extraction, the dac bench at tt, ss_cold and ff_hot, and its planted layout fault (SIGNOFF PASS). Its area is 112,470 um2 (`injection_dac.area_um2`, from LVS) with 12,128 fF of wiring. `make picture` draws the picture below with KLayout.

![Layout of the injection DAC](doc/injection_dac_layout.png)
