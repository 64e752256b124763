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

Sequencer and co-simulation
---------------------------

Missed clock edges
   Frames came out 4.3 to 5.5 us long. An adc_bridge with in_low below in_high gives an unknown value between the two, and Verilog counts both 0 to x and x to 1 as a rising edge. Both thresholds are set to VDD/2.

Kit transistors as M devices
   ``could not find a valid modelname``: the kit's devices are subcircuits and take the X prefix.

Outputs unknown before the first clock in Icarus
   A testbench that declares ``rst_n`` low from time zero makes no falling edge, so the asynchronous reset never acts. The reset test must drive ``rst_n`` from high or unknown to low. In d_cosim the inputs start unknown and fall to zero, so reset takes hold at once.

Benches
-------

The channel deck ran its transient twice
   A ``.tran`` line together with ``run`` in the control block made ngspice run the analysis twice, and the second start of the Icarus process fails (``This VVP simulation has already run and can not be reused``). Measures placed as ``.meas`` lines were also evaluated again on the plot that ``linearize`` makes and failed there. Every co-simulated deck runs one ``tran`` from its control block and measures there.

The power-up deck could not take an operating point after its transient
   For the same reason the settled values of the power-up bench come from a copy of the bias block and the DAC on a steady supply in the same transient. The injection current was also read at one instant at first, which caught the charge currents of a steering edge (errors of 0.01 to 3% from one sample to the next). It is averaged over the first whole frame after STARTUP falls.

Detector-mode gain 4.5% above test-mode gain with the detector attached
   With the detector's 1 pF on IN the CTIA settles with a time constant of about 0.3 to 0.35 us, and the test frame gave it 4 cycles after the injection before the sample opened, so the test step read about 5% short (tt). The test-mode sample now opens at cycle 54 and the frame flag runs from 56 to 63, 8 cycles after the injection ends. The difference at tt is now 0.2%.

Detector-mode gain 3.7% below test-mode gain at ff
   The detector bench first took the test-mode gain from codes 0 to 3 only, to save frames. Each steered cell adds a small net charge at its two edges (about 0.3 fC at ff and 70 C, 0.05 LSB), which inflated a slope taken over three codes by about 3%, while the CTIA integrated the same slope (177.7 fF effective at ff and 70 C) in both modes. The bench now runs all 16 test frames and takes the end-point slope of the whole staircase, as the tester does. The difference at ff and 70 C is now 0.2%.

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
   The extracted DAC has 418 transistors where the schematic has 55 transistor instances, because every reference finger and unit is its own device and 122 dummies are simulated too. One channel run at tt took 256 s of wall time on one core (``signoff sim signoff/channel.toml channel --corner tt``, with other runs on the machine) against 78 s on the schematic, within the bench's 10 minutes. The detector bench holds the DAC three times (the channel's and two copies for its reference currents), and one run at ss_cold did not finish within its 10 minutes, so detector_gain and detector_recovery were not read on the extracted DAC. This stands on the pending list.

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

Run times
---------

One channel run at tt (``make channel``, 116.5 us of transient with the sequencer in Icarus) took 78 s of user time on one core and 80 s of wall time on an idle machine with 8 cores, against a budget of 3 minutes. A whole ``signoff run signoff/channel.toml`` took 9 minutes 22 s of wall time (29 minutes 46 s of CPU) on the same 8-core machine, and the whole of ``.ci/run`` on a clean clone with an empty HOME took 9 minutes 1 s (29 minutes 17 s of CPU), against a budget of 30 minutes. The longest single bench is the power-up run at ss_cold (312 us of transient), about 5 minutes on one core.
