Valid window claimed wider than it holds
========================================

The datasheet let an ADC sample the last row of a frame anywhere in the idle, and any row from the rise of valid. Neither was ever measured: valid_hold (benches/frame.sp) starts at a first sample 0.1 us after valid rises and ends each window at the next phi2, so no bench holds a row through the idle or judges the first clock cycle after phi3 falls.

Both were seen in co-simulations of the extracted cells read by logpv_sequencer, outside the project's benches, which are not recorded here and give no figure to the datasheet.

- Through the idle, phi3 holds the crowbarred sig and drk node behind the open switches S1 and S2. At 70 C the junction leakage of their diffusions charges it, and out follows at C_dark / C_f = 9/4 times that drift, linearly in time, past 2 mV within the 5 ms idle. At tt and ss_cold it stayed far inside 2 mV. ngspice's default gmin (1e-12 S across every junction) leaks about 1 pA a volt from each switch junction on that node, makes the drift look as large at 27 C and 0 C and reverses its sign at 70 C, so such a run needs a much smaller gmin.
- As phi3 falls, the crowbar switch S3 injects charge, and in fast mode most of the step in out falls within the first clock cycle after valid rises. From one clock cycle on, the move stayed within valid_hold's 2 mV.

Fix: the datasheet defines valid_hold from one clock cycle after valid rises, asks the ADC to start its sample no earlier, and asks for the last row to be sampled early in its window, as the other rows are. The circuit is unchanged; the step at the edge is the one that valid_hold's 0.5 mV design target (signoff/pending) still names.
