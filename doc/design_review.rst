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
     - settle (fast_us, slow_us, and fold_fast_v and fold_slow_v, the lowest output-side fold node in evaluation)
     - fixed, rows met, fold node at least 1.16 V
   * - R7
     - With evaluation as the last step of a row, valid lasts one cycle.
     - minor
     - valid runs from the end of evaluation until the next phi2 rises.
     - Icarus bench (width and position of valid), frame (valid_hold, the largest move of out through the window)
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
     - valid_hold, the project's own row (frame.hold_mv within 2 mV through the valid window)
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
     - fixed in the RTL, logic_bench met; the move was seen in the model only and was not simulated on the transistors
   * - M2
     - With the follower's n-well on vss, the faulty readout at ss_cold gives the model bench an evaluation step with no exponential tail, so the bench stops there with an error and model_match, which fails at tt and ff_hot, cannot count as the row that catches the fault.
     - minor
     - fault_follower_well is judged by log_slope, which the same fault fails with a figure. The model's fitted figures still move under it, as recorded in the README.
     - fault_follower_well, caught by log_slope
     - accepted, since the model bench fits a working circuit only
