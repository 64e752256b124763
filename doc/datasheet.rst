sylinj column readout channel
=============================

The sylinj channel reads one photodiode of a line-scan infrared imager. A capacitive transimpedance amplifier (CTIA) integrates the detector current on a 200 fF capacitor for 3.0 us, and a row follower and a clamping correlated double sampler (CDS) hand the difference between the reset sample and the signal sample to the next stage as a held column voltage. A 4-bit current-steering DAC injects 2 to 32 nA into the CTIA input in test mode, so a production tester reads each channel's conversion gain and its spread before a detector is bonded. The full-scale test current is 32 nA within 10% at every corner with no trim.

The channel is built in SKY130 with 1.8 V devices for 1.62 to 1.98 V and 0 to 70 C. The analog blocks are hand-written SPICE subcircuits at transistor level, the test sequencer is synthesisable SystemVerilog on sky130_fd_sc_hd cells, and a real-number SystemVerilog model stands in for the channel in the chip's simulations.

Block diagram
-------------

::

    IREF (1 uA sink)
      |
    [injection_dac]  self-cascode reference 1 uA / 100, NMOS turnaround,
      |               16 units of 2 nA in 5 steered cells (1 always on, 1, 2, 4, 8)
      | OUT       | DUMP <-- VREF        VBP, VBPC --> [bias] --> VREF  VREF_F  VPB VPC VBN VCN
      v
    IN o--+--[ctia]  folded-cascode OTA, Cint 200 fF, lvt reset switch, 6 pF load  <-- VREF_F
    detector    | CTIA_OUT
                v
             [row_follower]  lvt PMOS follower, lvt row switch
                | COL
                v
             [cds]  Csmp 2.5 pF, clamp to a buffered copy of VREF_F, sample gate, Ch 1 pF,
                    P then N follower, 8 pF --> OUT
    sequencer --> kit drivers --> RST_N CLAMP_N SAMPLE ROW_N STARTUP PRECHARGE INJ[4:0]
              frame --> FRAME

Every DAC unit runs all the time and is steered either into IN or into a dump node held at VREF, the DC level of the virtual ground, so the unit drains never move and the charges of the two steering edges cancel. The test charge is set by a count of clock cycles: the selected cells inject for exactly 30 cycles of the 10 MHz clock.

Pins
----

The analog channel (``circuit/channel.spice``, subcircuit ``channel``):

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IREF
     - in
     - 1 uA reference, sunk by the chip's bias generator or the tester
   * - IN
     - in
     - detector input, virtual ground at VREF_F (1.07 V at tt, 0.75 to 1.41 V over the corners)
   * - OUT
     - out
     - held column voltage, drives 1 pF
   * - RESET_N, CLAMP, SAMPLE, ROW, STARTUP, PRECHARGE, INJ0 to INJ4, FRAME_IN, STROBE
     - in
     - sequencer outputs at CMOS levels
   * - FRAME
     - out
     - frame flag, buffered
   * - OVR
     - out
     - overrange flag, buffered: high from the strobe to the next frame start when the frame saturated the CTIA, valid while FRAME is high

The sequencer (``rtl/sequencer.sv``, module ``sequencer``):

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 10 MHz clock
   * - rst_n
     - in
     - asynchronous reset, low active, released through two flip-flops
   * - test_en
     - in
     - test mode, asynchronous, through a two-flop synchroniser, acting at the next frame start
   * - ctia_reset_n, clamp, sample, row
     - out
     - CTIA reset (low active), CDS clamp, CDS sample and row select
   * - startup, precharge
     - out
     - VREF_F filter short and DAC gate-line precharge after reset
   * - inject[4:0]
     - out
     - DAC cells, inject[0] the always-on unit and inject[4:1] the code
   * - strobe
     - out
     - overrange comparator clock: it decides on the rise, holds while high and clears when low
   * - frame
     - out
     - held output valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Reference IREF
     - 1 uA sunk, source impedance 100 MOhm or more
   * - Clock
     - 10 MHz
   * - Detector
     - photocurrent source with 1 pF and 1 GOhm shunt, current into IN
   * - Load on OUT
     - 1 pF

Corners named in this datasheet are tt (1.80 V, 25 C), ss_hot (1.62 V, 70 C), ss_cold (1.62 V, 0 C), ff_cold (1.98 V, 0 C) and ff_hot (1.98 V, 70 C), with the kit's resistors and capacitors high on the slow corners and low on the fast ones.

Frame timing
------------

A frame is 64 cycles of the 10 MHz clock (6.4 us). The sequencer's outputs change on the rising clock edge, and each entry gives the cycles in which the condition holds.

.. list-table::
   :header-rows: 1

   * - Condition
     - Test mode
     - Detector mode
   * - CTIA in reset (ctia_reset_n low)
     - 0 to 9
     - 46 to 63 and 0 to 9
   * - clamp
     - 8 to 14
     - 8 to 14
   * - inject (cells selected by the code)
     - 16 to 45, and all cells 54 to 63 in the code-15 frame
     - never
   * - strobe
     - 40 to 63
     - 40 to 63
   * - sample
     - 0 to 53
     - 0 to 44
   * - frame
     - 56 to 63
     - 47 to 63
   * - row
     - every cycle out of reset
     - every cycle out of reset

The CDS window runs from the clamp opening (cycle 15) to the sample opening, cycle 45 in detector mode. In test mode the charge is set by the 30 injection cycles, and the sample opens at cycle 54, so the CTIA settles for 8 cycles after the injection ends. The held output is valid while the frame flag is high. The output falls as the input charge rises.

In test mode the frame after code 15 is the overrange test frame. All five cells inject in every cycle of it, after the 10 cycles of full code at the end of the code-15 frame, and the CTIA is not reset until cycle 51, after the strobe, so it reaches its anti-blooming level before the strobe at cycle 40 at every corner. Clamp, sample, frame and strobe keep their test-mode timing. The frame after the overrange frame clamps from cycle 0 to 14, so the column, still rising from saturation, carries X at the clamp level rather than past it.

Sequencer
---------

The sequencer counts the 64 cycles of each frame and decodes the phases of the coming cycle into registered outputs. The code bits inject[4:1] are the AND of the registered code and the registered injection window, which cannot glitch because the code changes only at a frame start, where the window is low on both sides of the edge, or else the code holds 15 into the overrange frame or falls to 0 with the window. A rise of TEST_EN is taken from the second and a third synchroniser stage. The mode of each frame is TEST_EN, through the second stage of its synchroniser, at the clock edge that starts cycle 62 of the frame before, so a frame never mixes the timing of the two modes. In test mode the code steps by one at every frame start, holds 15 for the overrange frame and then starts again at 0. TEST_EN low at any rising clock edge restarts the code at 0 in the first test frame whose mode is sampled after that edge. A low of one clock period plus the flip-flop's setup and hold is always seen, and a shorter low between two edges is not (an 80 ns low in the sequencer bench). After reset the first frame is a detector frame, which starts 0.25 us after rst_n rises. The registers that change only at a frame start and the phase registers run from two of the kit's clock gates, each enabled only at the edges that change its registers, which more than halves the sequencer's power against free-running registers.

The sequencer is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd (``make flow``) and timed at the slow and fast Liberty corners, each hot and cold, with a 5% derate. The kit has no Liberty above 1.95 V. Its fast tables at 1.76 V and 1.95 V differ by 10 to 16% in delay, so the missing 30 mV is worth about 2 to 2.5%, within the derate.

.. include:: generated/flow.rst

Characteristics
---------------

Each row below is a row of the specification or one of the project's own, with the worst figure over the corners at which it is judged. The mismatch rows give the mean less and plus three standard deviations of 30 samples with fixed seeds (for dac_dnl_mismatch, of each sample's least DNL; 300 samples on the extracted DAC read -0.158 LSB, design notes, Merged devices drew the mismatch of one finger), dac_dnl_mismatch and the comparator's trip margins at tt and dac_inl_mismatch and full_scale_mismatch at every corner. Each row gives two worst figures. The first comes from the drawn column: the injection DAC and the four cells of the signal strip simulated from the netlists extracted from their layouts, the bias block and the kit's drivers from their SPICE subcircuits, and the wiring between them from the channel's estimates. The second comes from the schematic as it stood before the strip was drawn, with junction areas and estimated wire loads and the DAC extracted. The source column says where a row's figure comes from when it is not the transistors.

.. include:: generated/rows.rst

The noise stretch goal of 300 e- is not met, and with the column drawn and extracted supply_noise misses its 100 e- per mV at ss_cold and ff_cold. Just after the release of a frame at a hundred times full scale IN peaks up to 0.90 V above VREF_F for about 0.3 us, which stands in ``signoff/pending``. Rows that are still open stand in ``signoff/pending`` with their best figure and their reason.

Test mode and the production test
---------------------------------

In test mode the code steps from 0 to 15, one code a frame, then the overrange test frame follows, and the code starts again at 0. Code n injects (n + 1) times 2 nA for 3.0 us, so the 16 frames form a staircase from 2 to 32 nA. With no detector bonded the tester reads the conversion gain of each channel from this staircase:

1. Power the chip with IREF at 1 uA and the clock running, hold rst_n low for 100 us, then release it with test_en high.
2. Wait for the start-up frames to end (see Power-up below).
3. Read OUT once in each of 16 consecutive test frames while FRAME is high, starting at a frame of code 0, which follows a rise of test_en or the overrange test frame.
4. In the overrange test frame after code 15, check that OVR is high and OUT reads 0 V while FRAME is high, and that OVR is low in the 16 coded frames. A channel that fails either has a broken overrange path.
5. Fit the line through the two end points (codes 0 and 15). The slope over the 30 nA between them is the channel's transimpedance, and the difference of each level from the line, in units of the mean step, is its INL.
6. Compare the transimpedance of every channel with the mean of the die to read the spread, and hold each channel's INL at 0.5 LSB or less.

The figures to expect, from the channel bench (DAC and signal strip extracted, the run of the rows above):

.. include:: generated/tester.rst

.. image:: staircase_tt.png

The transimpedance follows Cint, which moves with the kit's capacitor corner, and the test current, which is within 10% of 32 nA at every corner. A channel's gain read in this way is the product of its Cint and its own test current, so the spread that the tester reads contains the full-scale spread of the DAC under mismatch (row ``full_scale_mismatch``) as well as the spread of Cint. At equal current the test-mode gain differs from the detector-mode gain by the settling of the CTIA with the detector attached, within 2% at every corner (row ``detector_gain``). The tester's reading over the nominal 30 nA also carries the DAC's full-scale error.

Detector mode, linear range and overrange
-----------------------------------------

In detector mode the CTIA integrates from the reset release at cycle 10 to the sample at cycle 45, and the CDS takes the move from the clamp opening at cycle 15. The linear photocurrent range is dark to 32 nA: at 32 nA the detector-mode gain is within 2% of the test-mode gain at equal current at every corner (row ``detector_gain``).

Above full scale the CTIA saturates, and three parts keep a saturated frame from reading inside the valid range:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Function
   * - Anti-blooming clamp
     - An NMOS from IN to CTIA_OUT on VBN, a scaled copy of the bias's sink stack. It holds a saturated CTIA where it carries the photocurrent and holds the loop closed on its own up to ten times full scale. Its width is set so that it takes little of the code-15 frame's charge at ss, 1.62 V, 0 C with low passives, where that frame ends about 0.15 V above ground. With its source at ground it carries only about 3 uA, so further up an overrange path takes over.
   * - Overrange path
     - A copy of the CTIA's PMOS load senses the mirror branch and holds BOOST at ground in every valid frame. When the input pair is steered far enough that the mirror branch falls below about half its current, BOOST rises, a second NMOS clamp from IN to CTIA_OUT on BOOST takes the photocurrent, and a triode sink on BOOST takes it from CTIA_OUT to ground. A 1.4 pF capacitor with 35 kohm in series and 0.34 pF beside it sets the path's speed. At sixty and a hundred times full scale the path does not settle, and IN rings around VREF_F until the end of integration. The flag, the forced level and the next frame are not affected. The saturated CTIA sits at 0.14 to 0.17 V at 64 nA and 0.030 to 0.035 V at 3.2 uA (model bench's block runs of the CTIA, schematic, every corner, sign-off run of 23 December 19:05 UTC).
   * - Threshold VOVR
     - Made in the bias from a follower and a sink on VBN, at the clamp's level for a current 3000 times below its full current: 0.26 to 0.32 V over the corners. It draws nothing from VREF_F.
   * - Comparator (``circuit/overrange.spice``)
     - A PMOS-input latch that compares CTIA_OUT with VOVR on the rise of STROBE (cycle 40 in both modes), holds its decision while STROBE is high and clears at the frame start. It draws no static current.
   * - Forced level
     - When the comparator trips, FORCE pulls the buffer's P stage and OUT to 0 V, closes the clamp switch so X and H sit at the clamp level, lifts the column through a small NMOS follower so it has settled before the next frame's clamp opens, and OVR rises. OUT reads 0 V for the rest of the frame, and OVR is high through the frame flag.

A frame between full scale and saturation at the strobe is not flagged at the sign-off corners, and reads beyond full scale by itself, compressed. At ss, 1.62 V, 0 C with low passives a frame at 1.1 times full scale is already flagged (``make crossings`` of 24 December 01:07 UTC, DAC and signal strip extracted), and a full-scale frame there lies within the comparator's mismatch of its trip level. Every frame at 1.5, 2, 10, 60 and 100 times full scale reads at least one LSB beyond the full-scale frame (row ``overrange_margin_lsb``), frames at 10 times full scale and above always raise OVR (row ``missed_flags``), and dark, half-scale and full-scale frames do not with nominal devices (row ``false_flags``). The held levels of the overrange bench (DAC and signal strip extracted, detector attached, the run of the rows above; OVR marks a raised flag):

.. include:: generated/transfer.rst

.. image:: transfer.png

The dark frame after a frame at a hundred times full scale reads within 0.5 LSB of the dark frame before it (row ``overrange_recovery_lsb``). At ten times full scale IN stays within 50 mV of VREF_F at the strobe (row ``input_rise``), and so it does at a hundred times full scale (row ``input_rise_100x``). Just after the release of a frame at a hundred times full scale, while CTIA_OUT slews down to the clamp at about 1.6 V/us, IN peaks 0.34 to 0.90 V above VREF_F for about 0.3 us, up to 1.75 V at ss_hot, above VDD (figure ``input_peak_100_mv`` of the overrange bench, schematic, sign-off run of 23 December 19:05 UTC; ``signoff/pending``). The channel's own rows are met there, but a bank of columns that shares VREF_F must budget for that peak.

The comparator's trip level lies on average 355 mV below the full-scale detector frame's CTIA output at the strobe and 150 mV above the clamp's level at full-scale current, and 270 mV and 101 mV at mean less three standard deviations (30 mismatch samples at tt, bench ``overrange_trip``, DAC and signal strip extracted, the run of the rows above; rows ``trip_margin_full_scale`` and ``trip_margin_clamp``).

Power-up
--------

After reset the sequencer holds STARTUP high for 32 frames and PRECHARGE high for the first 12. STARTUP shorts the VREF_F filter's pseudo-resistor, and PRECHARGE pulls the DAC's unit gate line down from VDD, so that the line has settled for 20 frames when STARTUP falls. The power-up bench ramps VDD and IREF over 10 us at ss_cold with rst_n held low for 100 us, and reads the injection current and VREF_F over the first whole frame after STARTUP falls, 305 us after VDD starts to rise: the injection current is within 0.062% and VREF_F within 0.224% of their settled values (rows ``powerup_current`` and ``powerup_vref_f``, one bench run on 23 December before the strobe was wired).

With TEST_EN high from reset, frame 0 is a detector frame, frames 1 to 16 carry codes 0 to 15 and frame 17 is the overrange frame, so the order repeats every 17 frames and frame 32, the first with STARTUP low, carries code 14. The first valid staircase starts with the code-0 frame 35, 224.25 us after rst_n rises, and is read by the end of its code-15 frame, 326.65 us after rst_n rises (sequencer bench, ``first_code_zero_us`` and ``first_staircase_read_us``). That is 324.25 and 426.65 us after power-up when rst_n is held low for the first 100 us. A tester that raises TEST_EN after the start-up frames instead starts its staircase in the first test frame after the rise.

Power
-----

.. include:: generated/power.rst

The channel's figure is averaged over one whole code order, the overrange frame included, whose forced output draws 4 uA from the buffer's P stage for part of that frame. The sequencer's figure is the larger of 17 test frames (one code order with its overrange frame) and 17 detector frames, with the activity of a simulation of its routed netlist. Most of it is the clock energy of the free-running flip-flops and the root clock buffer. A bank of columns that shares one sequencer shares its power too, but the kit drivers of every switch gate stay with each channel and are counted in the channel's figure.

Noise
-----

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench runs ``.noise`` in the three states of a detector-mode frame at ss_hot with the detector attached and its common on a fixed bench level, refers each part to the input with the conversion gain in volts per electron from the same deck, and adds the parts once each in quadrature:

.. include:: generated/noise.rst

.. image:: noise_ss_hot.png

The chain part is the spectrum at the CDS node in the integrating state weighted by the CDS transfer 4 sin^2(pi f T) with T = 3.0 us. The clamp part is the total noise at X and H in the clamp state, which the clamp opening freezes. The residue is the share of the reset sample that the CDS does not cancel because the CTIA is still settling when the clamp opens (19% of the release at ss_hot; with the detector's common on a fixed level this part also carries VREF_F's noise frozen on the detector at reset). The buffer part is read at OUT in the hold state, unweighted.

Slow supply changes are not rejected. VREF follows VDD by design and VREF_F passes it below its filter corner, so the clamp freezes it and the dark level follows VDD: a 1 mV rms sine at 1 Hz on VDD reads 420 to 1400 e- at the input (supply bench at tt, ss_hot, ff_cold and ff_hot, schematic). White noise of 1 mV rms on VDD from 1 Hz to 10 MHz reads 92 to 104 e- at the input over the five corners on the extracted column (row ``supply_noise``, 100 e- at most, missed at ss_cold and ff_cold and open in ``signoff/pending``), against 83 to 95 e- on the schematic. The design notes give its paths (Supply rejection of the drawn strip). A chip that uses this channel must hold VDD steady between frames or take the dark level from a reference column.

Layout
------

The signal path is drawn as a strip of four leaf cells, each 50 um wide, that abut from the top in the order ctia, overrange, row_follower, cds, so that the channels of a 25 um-pitch line array read out on both sides fit side by side. The kit's MIM lies over the devices in the middle of each cell, between x 11.0 and 40.5 um. Every port that runs along the strip is a metal4 rail over the full height of each cell that uses it, at the tracks below (x from the cell's left edge), but for the cds's COL rail, which runs from its top edge down to Csmp, the lowest device on COL. IN and FB leave the top edge of the ctia, and OUT the bottom edge of the cds, on metal4. The cds fills the empty VOVR and CTIA_OUT tracks with a VSS shield between VDD and COL, which stops 0.4 um short of its top edge.

.. list-table::
   :header-rows: 1

   * - Rail
     - x (um)
     - Rail
     - x (um)
   * - VSS
     - 0.0 to 1.2
     - RST_N
     - 41.0 to 41.5
   * - VREF_F (cds: VCLAMP)
     - 1.6 to 2.1
     - CLAMP_N
     - 41.9 to 42.4
   * - VBN
     - 2.5 to 3.0
     - SAMPLE
     - 42.8 to 43.3
   * - VCN
     - 3.4 to 3.9
     - SAMPLE_N
     - 43.7 to 44.2
   * - VPC
     - 5.0 to 5.5
     - ROW_N
     - 44.6 to 45.1
   * - VPB
     - 5.9 to 6.4
     - STROBE
     - 45.5 to 46.0
   * - VDD
     - 6.8 to 7.3
     - FORCE
     - 46.4 to 46.9
   * - VOVR
     - 7.7 to 8.2
     - OVR
     - 47.3 to 47.8
   * - CTIA_OUT
     - 9.0 to 9.5
     - VSS
     - 48.8 to 50.0
   * - COL
     - 10.0 to 10.5
     -
     -

The input pair of the CTIA is drawn in common centroid in two rows of eight two-finger units with dummies at the ends, its folding sinks interdigitated in pairs in a checkerboard, and its mirror loads and cascodes interdigitated. IN runs between a VSS and a VREF_F bus, and no switching line crosses it. Cint's top plate is on IN and Csmp's on X. The comparator's input pair sits between two dummies, and its latch and output inverters are mirror images about one axis. The injection DAC and its bias mirror are drawn apart from the strip.

.. image:: strip_layout.png

Area
----

The drawn cells' areas come from their layouts and the sequencer's from its die in the flow. The bias block is not drawn: its gate and resistor area is scaled by the drawn DAC's ratio of area to gate and resistor area, and each MIM plate is counted at 1.2 times its area. The fifteen kit cells that drive the switch gates and the OVR pin add about 60 um2, and the wiring between the DAC, the bias block, the drivers and the strip is estimated in the channel's netlist, not drawn.

.. include:: generated/area.rst

.. image:: injection_dac_layout.png

Real-number model
-----------------

``model/channel_model.sv`` models the channel for the chip's simulations. It takes the sequencer's outputs with the strobe, the code bits and a photocurrent as a ``real``, and gives CTIA_OUT and the held OUT level as ``real``, the frame flag and OVR. The CTIA output moves from its level after the reset release by the CTIA's transfer of the input charge, carried piecewise through the moves measured at four bench currents, because the anti-blooming clamp bends the transfer as the output nears it. The clamp holds the output where it carries the input current, linear in the log of that current between two measured points, and the excess charge leaves through it. Each DAC cell adds the net charge of its steering edges when it is steered back to the dump, less the charge its steered node keeps while IN sits above the virtual ground, and each pair of neighbouring cells steered in together adds the charge of their coupling. At the rise of the strobe the comparator sets OVR when the CTIA output lies below its measured trip level; while OVR is high OUT sits at the forced level and the clamp is closed. The CDS takes the move from the clamp opening to the sample opening, and the follower chain carries it to OUT as a cubic in that move.

The model bench (``signoff run``, bench ``model``) measures every parameter at each corner from block runs: the current of each DAC cell and the charge of its edges and of each pair from the DAC into the CTIA, the reset level, release step and transfer from the CTIA with its real load integrating known bench currents, the clamp's levels at 64 nA and 3.2 uA, the comparator's first trip on a slow ramp, the forced level, and the chain's offset, gain, curvature and cubic term from the row follower and CDS. It then runs the model in Icarus with those parameters against its own transistor run of the whole channel (two dark frames, codes 0 to 15 as the sequencer gives them, the overrange frame and code 0 after it) and compares the full-code step (``model_agreement``), the 16 levels code by code (``model_levels_lsb``, at most 0.1 LSB) and the flags of every frame (``model_flags``):

.. include:: generated/model.rst

The model has no memory of earlier frames beyond the clamp: the comparator's decisions near its trip level depend on the frames before (``signoff/pending``), and the model takes the level of the first trip. The charge that the sequencer's start of full-code injection at the code-15 frame's sample puts on H is not carried, which leaves code 15 0.01 to 0.04 LSB lower on the transistors than in the model.

The parameter defaults of ``model/channel_model.sv`` are nominal design values (2 nA a unit, Cint 200 fF, chain gain 0.6), which the sequencer's own testbench uses.
