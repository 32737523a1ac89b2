Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and a second reading of the plan and the specification found two more cases (C1 and C2). Each finding below names its failing case, the fix that the design carries, and the run or row that covers it. Status is as of run 07ba216, the sign-off run recorded in the README, at the typical corner and at the two corners of the locked limits, with the three drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - With the load always on, col rises to vdd between reads, and selecting a 10 pA row then pulls about 0.1 V out of pd (106 mV/dec and 27 mV deviation at tt fast).
     - serious
     - The load in logpv_sample_hold is switched by a NOR of phi1 and phi2, so col holds the last dark level between reads.
     - transfer (kick_mv, row selection_kick), log_slope, log_deviation, fpn_10p, column_read
     - fixed, rows met
   * - R2
     - With the select switch in the follower drain, every read swings the source and n-well of every unselected follower, and dim rows drift by up to 30 mV.
     - serious
     - The select pair sits between the follower source and col, and a second switch on sel opens the follower drain, so an unselected follower floats with its gate.
     - frame (drift_mv of the unselected 10 pA row), column_read
     - fixed, drift under 0.005 mV at every corner
   * - R3
     - A local phi3 made from phi1 and phi2 is also high in the gap between them and mixes the fresh signal with the previous row.
     - serious
     - The sequencer drives phi3, which rises a cycle after phi2 falls and falls a cycle before the next phi1.
     - Icarus bench of the sequencer (order, exclusion, one-cycle gaps), frame_read, log_slope
     - fixed, rows met
   * - R4
     - The only configuration is of kind models, so the extracted settle rows and a layout fault can't be judged.
     - serious
     - Each drawn block gets a configuration of kind analog and its layout key.
     - settle_fast, settle_slow on the extracted netlist, lvs
     - fixed, logpv_sample_hold, logpv_fpn and logpv_ota each pass drc, lvs and pex in their own configuration, the settle rows run on the extracted netlists, and fault_missing_via is caught by lvs
   * - R5
     - A 10 MHz clock as an ngspice source makes two 5 ms frames take 7 to 19 minutes.
     - serious for CI time
     - The clock and reset are generated inside the co-simulated sequencer, the phase sources of the other benches pulse only in the slots of a frame, and the column run stops at the 64th read.
     - CPU time table in doc/cpu_time.rst
     - fixed for CI: the whole .ci/run took 21.2 minutes on 8 cores in run 07ba216. Frame runs took under 37 s and the 64-row column run 531 s, on ngspice's sparse solver
   * - R6
     - Fold sources that carry less than the tail let the output-side fold node collapse during evaluation, and settling is about 0.8 us against a 0.65 us budget.
     - minor
     - Each fold source is 27 units against a tail of 25 units, so it carries the tail plus the output branch.
     - settle (fast_us and slow_us; until the strip was extracted whole, also fold_fast_v and fold_slow_v, the lowest output-side fold node in evaluation, whose name now differs between configurations)
     - fixed, rows met; the fold node stood at least 1.16 V in the runs that printed it
   * - R7
     - With evaluation as the last step of a row, valid lasts one cycle.
     - minor
     - valid runs from the end of evaluation until the next phi2 rises.
     - Icarus bench (width and position of valid), frame (valid_hold)
     - fixed
   * - R8
     - A select pfet in the follower's well forward-biases when a bright row lifts col above a dim pixel's source.
     - minor
     - The select pfet sits in its own n-well on vdd. It is a low-threshold device, because a standard one does not pass the upper signal range at ss.
     - frame (drift_mv)
     - fixed
   * - C1
     - After deselection a follower drains its own source, so one frame later s must rise by about 0.5 V and the 10 pA row reads with a kick of 22 mV (pixel bench, tt and ss, second read after 5 ms). Transfer and fpn read from the operating point would not see it.
     - serious
     - A sel-driven switch in the follower drain, 1 um long, keeps s at its last level, and a MIM on pd (5.75 x 5.75 um, about 73 fF, enlarged after the crossings run) brings the kick under 6 mV at every corner and crossing. Transfer, fpn and frame read on the second frame, after reset and a 5 ms exposure.
     - selection_kick (kick_mv at most 6 mV), transfer, fpn, frame
     - held for the plan, fixed
   * - C2
     - Between frames col floats, and leakage moves it. With minimum-length load switches col reached 1.86 V in a 5 ms idle at ff and 70 C, and the next read kicked pd by minus 150 mV.
     - serious
     - The load switch devices are 1 um long, and the sequencer parks col at the dark level before each frame by selecting a dummy row with its follower gate on vss, together with phi2.
     - idle_read (idle.error_mv, the first read of a 10 pA row from the operating point against the next frame), Icarus bench (park step)
     - held for the plan, fixed

Drawn core
----------

The plan for the drawn core was reviewed the same way, against the first circuit's netlists and the kit's extraction tables. Status is as of run 07ba216 (the README), on the extracted layouts of the three drawn cells, and of the crossings run in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - D1
     - The stability bench biased off the OTA inside logpv_fpn and measured a second logpv_ota beside it, so the loop that runs in the product, with its drawn parasitics, was never measured.
     - serious
     - logpv_ota is its own leaf, connected by logpv_readout between x and out, and logpv_fpn keeps C_f, its switches and their non-overlap logic. The stability bench builds the readout from the real cells, with a pixel in its dark read on col, and breaks the loop at the OTA's inverting input in auto-zero and evaluation, both modes.
     - stability in signoff/column.toml and signoff/logpv_ota.toml
     - fixed, 84.3 to 90.8 degrees over the corners, extracted
   * - D2
     - A phase line beside C_dark's bottom plate (x) couples about 70 aF per um, and with x isolated after phi2 each 1.8 V edge moves out by about 4 mV a fF inside the valid window.
     - serious
     - In logpv_sample_hold the phase and load-control lines run on the logic side, each beside its complement and at least 12 um from the capacitor array, over a metal1 vss sheet under the array. In logpv_fpn x is a short stack from the auto-zero switch to C_f. The extracted coupling of any phase line to x is under 0.07 fF. Adding the hold row also showed the crowbar switch's own injection (2.2 mV at ff_hot slow), fixed by a half-size dummy (doc/notes/crowbar-injection.rst).
     - valid_hold, the project's own row (frame.hold_mv, 2 mV)
     - fixed, valid_hold at most -1.32 mV at the corners and -1.71 mV at the crossings
   * - D3
     - A constant selection kick in the model puts it about 6.4 mV off at 10 nA, because the kick decays through the diode in 0.17 us at 10 nA and stays at 10 pA.
     - serious
     - The kick decays with I over C_pd in the model, and a reset-drop term is added. The model bench takes the kick and C_pd from a one-frame pixel transient at each corner, and the reset drop from an operating point at 10 nA.
     - model_match
     - fixed, model_match 0.67 mV at tt, 1.12 mV at ss_cold and 0.55 mV at ff_hot in run 07ba216 (.ci/run on a clean clone, drawn cells extracted)
   * - D4
     - Once logpv_sample_hold is simulated from its layout, a patch of its schematic alone leaves the simulated netlist unchanged, so the sign fault would fail only LVS.
     - serious
     - The fault patch swaps the phases of S1 and S2 in the schematic and in the layout script alike, so LVS matches and the output rises with light.
     - fault_phase_swap, caught by log_slope
     - fixed, the fault is caught by log_slope
   * - D5
     - netgen holds each MIM's w and l to 1% and ignores MF, so a single 22 x 22 um C_dark cannot match nine drawn units, and the old ratio has no small unit count.
     - minor
     - C_sig and C_dark are nine units of 7.3 x 7.3 um each and C_f four of the same unit (G = 1.125), entered as repeated instances with the top plate first.
     - lvs of each drawn cell
     - fixed, every cell matches
   * - D6
     - A cell's own configuration would simulate the other drawn cells as bare schematics, which have lost their wire loads.
     - minor
     - Each configuration of kind analog lists all three drawn cells with their layouts, and column.toml gives them their layout keys.
     - the note lines of every run, which name no drawn cell among the schematics
     - fixed

Model and sequencer
-------------------

Two cases came up while the model, the sequencer's bench around it and the planted faults were built. Status is as of run 07ba216 (the README).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - M1
     - The sequencer changes fast_q at a frame boundary while phi3 still holds the last row of the previous frame, and valid stayed high until the next park. The bias then settles in the new mode against an offset stored in the old one, and the model moved that row's output by -3.6 mV inside its valid window.
     - minor
     - valid also falls on the clock at which fast_q changes (doc/notes/valid-speed-change.rst).
     - logic_bench (the checker fails a valid window that spans a change of speed)
     - fixed in the RTL, logic_bench met. On the transistors out moved by -3.86 mV within 60 us after fast_q fell, for a 10 nA row read in fast mode at tt (benches/speed_change.sp, signoff sim datasheet/speed_change.toml speed_change --corner tt on commit b4b5f8d, all five cells extracted)
   * - M2
     - With the follower's n-well on vss, the faulty readout at ss_cold gives the model bench an evaluation step with no exponential tail, so the bench stops there with an error and model_match, which fails at tt and ff_hot, cannot count as the row that catches the fault.
     - minor
     - fault_follower_well is judged by log_slope, which the same fault fails with a figure. The model's fitted figures still move under it, as recorded in the README.
     - fault_follower_well, caught by log_slope
     - superseded by E4: the bench now samples the evaluation finely, and the fault is judged by model_match

Drawn column
------------

The drawn core, the model and the datasheet were reviewed again after run 07ba216, against the layout scripts, the extracted netlists of a clean-clone run, the model and its bench. The fixes follow. Status is as of run b4e24fd (the README), with all five drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - E1
     - Nothing shielded the readout from light. The diffusions on drk, x and sig are photodiodes too: at the 10 nA end about 0.7 nA would land on drk, some 25 mV at out over the slow valid window, and no bench could show it.
     - serious
     - Every drawn cell carries a vss metal5 sheet over its devices and wiring, at least 2 um past every diffusion and poly. The pixel's light window is the only opening. scripts/light_shield.py, run by make check on every drawn GDS, fails on an uncovered shape outside a window and on a sheet that does not reach vss (doc/notes/shield-via.rst).
     - make shield in CI, and every row with the sheets extracted
     - fixed, all five cells clean in run b4e24fd
   * - E2
     - The drk track and the crowbar dummy moved out inside the valid window: 0.82 fF from the next row's col and sig onto drk, and phi3_n 0.07 fF stronger than phi3 on drk.
     - serious
     - With the sheet on vss, valid_hold is -1.29 mV at worst (ss_cold, slow) and -0.95 mV at tt, against -1.32 mV before. Grouping the drk switches at the end of the row left col to drk at 0.33 fF and sig to drk at 0.60 fF, because most of that coupling sits inside S2 and S3 themselves, and it cost 3 um of width, so the row order was kept. The step left at the phi3 fall (-0.44 mV at tt, slow) would need a smaller crowbar dummy, and it is already the kit's smallest lvt nfet.
     - valid_hold (the project's own row, 2 mV)
     - row met at every corner; the 0.5 mV design target was not reached
   * - E3
     - logpv_ota was 131 um wide and two-thirds empty, and no column pitch was set.
     - serious
     - A 50 um readout strip. logpv_ota is redrawn with its fold sources in four interleaved rows and its tail in two (43.8 um wide, foldp to foldn 4.6 fF against 11.3 fF). logpv_sample_hold draws its MIM array upright above the switch row (doc/notes/strip-array-turn.rst). Each readout cell has a strip_width row of its own.
     - strip_width in the cells' configurations, stability
     - fixed, widths in the README
   * - E4
     - fault_follower_well was judged by a transistor row, because at ss_cold the model bench's settling fit found no tail in a step stored at 2 us intervals.
     - serious
     - benches/model_readout.sp takes a breakpoint every 10 ns through the last evaluation, the fit unchanged. The model bench then gives a figure at every corner on the faulty circuit, and the fault is judged by model_match.
     - fault_follower_well, caught by model_match
     - fixed, model_match 10.4, 16.8 and 6.9 mV at tt, ss_cold and ff_hot on the faulty circuit
   * - E5
     - The model moved out only in evaluation, so through phi2 it held the last row where the circuit sits at vcm, and at a change of speed it applied the other mode's gain to a charge already evaluated.
     - serious
     - The model's out follows vcm plus its offset through phi2 and evaluates from there. tests/test_model_sv.py compares it through phi2 and evaluation with a transistor waveform of the frame bench at tt (tests/cases/frame_wave_tt.txt). The speed-change figure of M1 comes from a transistor deck.
     - the model's waveform test, benches/speed_change.sp
     - fixed
   * - E6
     - Every bench lit its rows from dim to bright, so row-to-row memory through C_sig was never exercised.
     - moderate
     - benches/row_order.sp reads the transfer rows in ascending, descending and alternating order, and row_memory (the project's own, 2 mV) holds each read against the ascending read of its photocurrent.
     - row_memory
     - fixed (F4 below)
   * - E7
     - The datasheet printed tt-only rows as least and greatest, named the wrong run for the model parameters, and left out the first invalid frame and the vcm and iref sources. doc/cpu_time.rst named a machine path. One FPN sample found its operating point only through ngspice's transient fallback.
     - minor
     - The electrical table marks tt-only rows, each table names its run, the datasheet states the integration facts, and the CPU table names paths in the checkout. The FPN bench starts x at vcm (doc/notes/fpn-operating-point.rst).
     - the datasheet's generated tables and their tests
     - fixed
   * - E8
     - The x route between the cells was an estimate, C_f's four units had no dummies, and the follower-load dummies stood in guard rings of their own.
     - minor
     - C_f has dummy units on its left and above it (the strip's edge is on its right), and the C_sig and C_dark array a vss dummy column at each end. The x route is drawn when the readout is assembled.
     - lvs of logpv_fpn and logpv_sample_hold
     - partly: the load dummies still stand in their own guard rings (signoff/pending)

The column with all five cells drawn and shielded was reviewed again as an analog layout and integration review, aimed at what would stop the cells from being assembled into the column macro and the 16-column array. F4 and F5 changed what the macro assembles and were fixed first, F4 in the row timing and F5 in the valid window, with no change to a cell. F1 to F3 and F7 to F9 were fixed with the readout strip and the column macro. F6 belongs to the 16-column array and stays open until it is built (signoff/pending). Status is as of run 191d3c2 (the README).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - The light-shield check took any metal5-free region holding a light_window label as a window and found the sheet's net by its label, so a pixel with its window grown over its devices, its sheet cut to a frame, or its sheet floating passed.
     - serious
     - A window is a rectangle on the metal5 fill blockage that must equal one metal5 opening exactly, one in each logpv_pixel instance. The check flattens each GDS, fails on any diffusion or poly whose 2 um halo is not under metal5, and traces the sheet's net up from the substrate taps through the via stacks. It runs on all seven drawn levels, logpv_strip and logpv_column (65 windows) included (doc/notes/light-shield-windows.rst).
     - tests/test_light_shield.py: the window grown to 21.2 x 13.9 um, the sheet cut to a 2 um frame and the via4s removed each fail; make shield on every drawn GDS
     - fixed, every level clean in run 191d3c2
   * - F2
     - The readout cells' metal5 sheets are 49.82, 48.9 and 43.8 um wide, so the strip does not tile at a 50 um pitch.
     - serious
     - logpv_sample_hold, logpv_fpn and logpv_ota are each exactly 50.000 um wide with their sheets edge to edge, and logpv_strip stacks them at 50 um. The readouts alternating above and below a 25 um pixel pitch come with the array.
     - strip_width (min and max 50 um) in each readout cell's configuration and in signoff/logpv_strip.toml; drc of logpv_strip and logpv_column
     - fixed for the strip and the macro in run 191d3c2; the 2 x 2 tile and the array's drc come with the array
   * - F3
     - Butted readout cells give metal and capm spacing errors, and x, col and the bias lines leave each cell at a different place.
     - serious
     - One track plan at the top of layout/logpv_strip.tcl places col, vdd, the phases, vbp_load, the OTA's bias lines, vcm, out and power_down at fixed x from the strip's left edge, kept by all three cells, with 1 um clear at every edge that meets another cell. x runs on metal4 at 47.2 um between vss shields at 46.0 and 48.4 um and crosses no phase line. The bias generator's outputs leave its top edge on the same tracks (doc/notes/strip-tracks.rst).
     - drc and lvs of logpv_strip and logpv_column, settle_fast (signoff/logpv_strip.toml), valid_hold (signoff/column.toml)
     - fixed in run 191d3c2: settle_fast 0.701 us; valid_hold -1.29 mV, within the 2 mV row but above its 0.5 mV design target (signoff/pending valid_hold_target)
   * - F4
     - row_memory missed by 3.52 mV at ss_cold in fast mode, and the recorded cause (col's start level at phi1) explained about half of it.
     - serious
     - The nodes at the end of each phase, in each order, showed that C_dark carries the previous row: the crowbar leaves drk at the previous row's mid level, and the 1 us dark read left 1.6 to 2.7 mV of its settling. The fast signal read is now 20 cycles and the dark read 16 (a 5.0 us row), in the sequencer, its checker, the benches and the model's testbenches (doc/notes/row-memory.rst).
     - row_memory, at three corners in both modes
     - fixed, -0.31 mV at worst (ss_cold fast) in run 6d2baa3
   * - F5
     - An ADC's emptied sampling capacitor, switched onto out inside the valid window, read 94 to 207 mV low in slow mode at every corner.
     - serious
     - In slow mode valid rose five cycles before phi3 fell, so the sample started while the crowbar still joined C_sig and C_dark, and phi3's fall froze the disturbance into them. valid now rises as phi3 falls in both modes and falls as phi3 falls at a frame's start (doc/notes/adc-sampling.rst). benches/adc.sp samples out as a microcontroller's SAR ADC does, and the datasheet states the sampling capacitance and time for each speed.
     - adc_error (the project's own row, 1 mV), at three corners in both modes, for a row and for the last row of a frame
     - fixed, -0.62 mV at worst (ff_hot slow, last row) in run 6d2baa3
   * - F6
     - One bias generator loaded by 16 columns settles slowly after a speed change: 20 us after a change to slow mode the fold sources are still 33% high.
     - minor
     - The array's settle cycles set from the array's own bias run, and the bias lines' capacitance in its estimate.
     - the array's speed-change read
     - open, with the 16-column array
   * - F7
     - The light_window label reads back into Magic as a small metal5 box, giving met5 errors once a column is built from the pixel's GDS.
     - minor
     - The window is marked on the metal5 fill blockage (GDS 117/4, obsm5 in Magic), which reads back as no metal, is no device and keeps fill out of the window.
     - drc of logpv_column (the kit's KLayout deck and Magic's full rules) with 65 pixels abutted
     - fixed, clean in run 191d3c2
   * - F8
     - C_sig and C_dark stand in alternate MIM columns whose centroids lie 3.45 um apart.
     - minor
     - A vss dummy column now stands in the middle of the array, and C_sig and C_dark alternate by column about it, so that both centroids fall on that column in both directions. A unit-by-unit checkerboard was not drawn, because it would set x bottom plates beside sig top plates with no vss strip between them, and that coupling moves out in the valid window.
     - lvs of logpv_sample_hold and logpv_strip, fpn rows
     - partly: centroids meet; the checkerboard stays open (signoff/pending strip_array)
   * - F9
     - pd0 to pd63 are interior metal1 under the sheet, out of reach of a LEF pin.
     - minor
     - pd rises on metal4 from the pd capacitor's top plate to a 0.6 um pad just inside the window's lower edge, where the photodiode is attached and the macro's LEF names pd0 to pd63.
     - the lef check of logpv_column
     - fixed in run 191d3c2
   * - F10
     - The datasheet allowed sampling the last row through the idle (70 C leakage moves it past 2 mV) and from valid's rise (crowbar step).
     - minor
     - Sample one clock after valid rises; last row early.
     - valid_hold; idle unbenched
     - datasheet fixed
