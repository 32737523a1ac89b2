# Log-PV light-sensing column for SKY130

This IP is one column of 64 logarithmic pixels with its readout, for SKY130 microcontrollers. Each pixel is a Log-PV photoreceptor: a p+/n-well photodiode works in photovoltaic mode, so its open-circuit voltage follows the log of the light at about 60 mV per decade with no integration. A row is read twice. The first read takes the open-circuit voltage through a pfet_01v8_lvt follower, then a reset switch shorts the diode and the second read takes the dark reference through the same follower. A switched-capacitor stage subtracts the two on chip, so the follower threshold and the column offsets cancel, and drives an output that falls as light rises. A SystemVerilog sequencer drives the rows and the column phases, and a bias generator mirrors a 100 nA reference into a slow (about 2 uA) and a fast (about 14 uA) mode.

```
        sel[k] rst[k]          phi1 phi2 phi3              phi2
           |     |               |    |    |                |
 pd[k] -> logpv_pixel[k] -col-> logpv_sample_hold --x--+--> logpv_fpn ---+--> out (2 pF)
 (photo-    x64, plus a   1 pF   load, C_sig, C_dark,   |    C_f,         |
  diode)    dummy row            crowbar S3             |    auto-zero    |
                                        ^               +--> logpv_ota ---+
                                        |                    (inn = x, inp = vcm)
 iref (100 nA), fast_q ----------> logpv_bias -----------------^
 run, fast --> logpv_sequencer --> sel, rst_row, park, phi1, phi2, phi3, fast_q, row, valid, power_down
```

The output is out = vcm - G (V_sig - V_dark), with G = (C_dark / C_f) C_sig / (C_sig + C_dark) = 1.125. The signal is held on C_sig and joined to C_dark by a crowbar switch in evaluation, so the output falls with light although the signal is read first.

The user's reference is the datasheet, doc/datasheet.rst: pins, operating conditions, the electrical table with its plots, row timing, the sequencer, current, area and an estimate of the temporal noise.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 191d3c2 with an empty HOME, called run 191d3c2 below, which runs `signoff run` on the eight configurations in signoff/. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and capacitors) and ff_hot (1.98 V, 70 C, low resistors and capacitors), and the worst value over the corners and modes is given. The last column says which levels were simulated from their extracted layouts. In signoff/column.toml these are the pixel, the readout strip (logpv_sample_hold, logpv_fpn and logpv_ota, extracted together) and the bias generator, each extracted alone, with the five bias lines between the strip and the bias generator and power_down as 10 fF estimates (spice/logpv_readout.spice). signoff/logpv_column.toml runs the column bench on the whole extracted macro, and signoff/logpv_strip.toml the settle bench on the extracted strip. The kit's logic cells in the benches (phase buffers, and row inverters but in the whole macro) come from their SPICE netlists, so signoff's own table writes a figure of signoff/column.toml as met "on the schematic".

| row | limit | result (worst) | where | extracted |
|---|---|---|---|---|
| log_slope | 45 to 85 mV/decade | 57.7 to 71.0 mV/decade | ss_cold fast (least) | pixel, strip, bias (each extracted alone) |
| log_deviation | 12 mV or less | 1.63 mV | ss_cold fast | pixel, strip, bias (each extracted alone) |
| fpn_10p (sigma, 20 samples) | 3 mV or less | 0.91 mV | ff_hot slow | pixel, strip, bias (each extracted alone) |
| fpn_10n (sigma, 20 samples) | 3 mV or less | 1.04 mV | ff_hot slow | pixel, strip, bias (each extracted alone) |
| settle_fast | 1 us or less | 0.698 us | ss_cold | pixel, strip, bias (each extracted alone) |
| settle_fast (signoff/logpv_strip.toml) | 1 us or less | 0.701 us | ss_cold | the strip whole, bias |
| settle_slow | 10 us or less | 4.93 us | ss_cold | pixel, strip, bias (each extracted alone) |
| current_fast, iref included | 16 uA or less | 13.88 uA | tt | pixel, strip, bias (each extracted alone) |
| current_slow, iref included | 2.5 uA or less | 1.96 uA | tt | pixel, strip, bias (each extracted alone) |
| lag (stretch) | 5 mV or less | 0.151 mV | ss_cold | pixel, strip, bias (each extracted alone) |
| frame_read | 45 mV or more | 55.6 mV | ss_cold fast | pixel, strip, bias (each extracted alone), sequencer co-simulated |
| column_read (signoff/column.toml) | 12 mV or less | 2.38 mV | tt | pixel, strip, bias (each extracted alone), sequencer co-simulated |
| column_read (signoff/logpv_column.toml) | 12 mV or less | 2.84 mV | ss_cold (1.68 at ff_hot) | the whole macro, sequencer co-simulated |
| stability | 60 degrees or more | 84.6 degrees | ss_cold | pixel and bias; readout cells from schematics, because the loop is opened at x inside the strip (83.9 degrees with the readout cells extracted, signoff/logpv_ota.toml) |
| logic_reset | 0 unknowns | 0 | Icarus | RTL |
| model_match | 5 mV or less | 1.23 mV | ss_cold | model against pixel, strip, bias (each extracted alone) |
| logic_bench | 0 failures | 0 | Icarus | RTL with the column model |
| flow_violations | 0 | 0 | routed block | OpenROAD flow, sky130hd |
| flow_setup | 0 ns or more | 10.69 ns | slow corner | OpenROAD flow, 50 MHz, 5% derate |
| flow_hold | 0 ns or more | 0.113 ns | fast corner | OpenROAD flow, 50 MHz, 5% derate |
| selection_kick (own row) | within 6 mV | 4.18 mV | ff_hot fast | pixel, strip, bias (each extracted alone) |
| valid_hold (own row) | within 2 mV | -1.29 mV | ss_cold slow | pixel, strip, bias (each extracted alone), sequencer co-simulated |
| row_memory (own row) | within 2 mV | -0.34 mV | tt fast | pixel, strip, bias (each extracted alone) |
| idle_read (own row) | 5 mV or less | 0.46 mV | tt | pixel, strip, bias (each extracted alone) |
| adc_error (own row, 4 pF, 1 kohm) | within 1 mV | -0.79 mV | ff_hot fast | pixel, strip, bias (each extracted alone) |
| power_down_current (own row) | 10 nA or less at tt | 1.88 nA | tt fast | pixel, strip, bias (each extracted alone) |
| power_down_out (own row) | within 1 mV of vss | -0.016 mV | ss_cold fast | pixel, strip, bias (each extracted alone) |
| wake_error (own row, 50 us wait) | within 2 mV | 0.64 mV | tt slow | pixel, strip, bias (each extracted alone) |
| strip_width (own rows) | exactly 50 um | 50.0 um | logpv_sample_hold, logpv_fpn, logpv_ota, logpv_strip | layout |

Other figures of the same run: the power-down current is 127 nA at ff_hot and 0.38 nA at ss_cold (printed, judged at tt only), the drift of an unselected 10 pA pixel while three brighter rows are read is at most 0.10 mV (ff_hot slow), and the model differs from the transistors by 0.83 mV at tt, 1.23 mV at ss_cold and 0.97 mV at ff_hot. valid_hold meets its row but not its 0.5 mV design target, which stays in signoff/pending: the strip's own wiring moved it by about 0.02 mV, and the rest is the tail of out after phi3 falls.

All eight configurations gave SIGNOFF PASS. Every drawn cell and level passed DRC, LVS, extraction and the light-shield check, the macro's LEF passed signoff's check, and Magic's antenna check found no violation on the extracted macro. The column configuration's three planted faults were caught: fault_phase_swap by log_slope (the output rises with light, down to -71.2 mV/decade), fault_follower_well by model_match (6.9 to 16.7 mV against 5 mV, 16.7 mV at ss_cold), and fault_phase_overlap by logic_bench (4062 failed checks). The follower-well fault changes the pixel's schematic and its layout script alike, so that LVS matches and the extracted pixel carries it. The layout fault fault_missing_via was caught by lvs in signoff/logpv_fpn.toml.

signoff/pending lists what is not built or not met: the 16-column array, the unit-by-unit checkerboard of C_sig and C_dark (their centroids meet, by column), and valid_hold's design target. `make check` prints it first. The CPU time of each bench run of run 191d3c2 is in doc/cpu_time.rst. The whole of .ci/run took 23.0 minutes on 8 cores, with signoff/logpv_column.toml running beside the other configurations.

## Drawn cells and the column macro

Each drawn cell and level is one Magic script in layout/, which sources the drawing helpers of layout/draw.tcl (rectangles, wires, via stacks, taps, pins, device and cell placement). The leaf scripts place the kit's devices through Magic's sky130 generators and wire them by hand, and the level scripts (logpv_strip, logpv_column) place the level below and draw only the lines between. Each cell and level has its own configuration (signoff/NAME.toml, kind analog) that judges its row on the extracted netlists. All seven passed DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction in run 191d3c2.

| cell | width x height | area | wiring capacitance | row (worst of three corners) | picture |
|---|---|---|---|---|---|
| logpv_pixel | 25.0 x 16.0 um | 400 um2 | 40.0 fF | log_slope 57.7 to 71.0 mV/decade | doc/figures/logpv_pixel.png |
| logpv_sample_hold | 50.0 x 127.96 um | 6398 um2 | 473 fF | settle_fast 0.701 us, strip_width 50.0 um | doc/figures/logpv_sample_hold.png |
| logpv_fpn | 50.0 x 46.2 um | 2310 um2 | 240 fF | settle_fast 0.701 us, strip_width 50.0 um | doc/figures/logpv_fpn.png |
| logpv_ota | 50.0 x 55.31 um | 2766 um2 | 392 fF | stability 83.9 degrees, strip_width 50.0 um | doc/figures/logpv_ota.png |
| logpv_bias | 50.0 x 29.8 um | 1490 um2 | 171 fF | settle_slow 4.94 us | doc/figures/logpv_bias.png |
| logpv_strip | 50.0 x 229.47 um | 11474 um2 | 1105 fF | settle_fast 0.701 us, strip_width 50.0 um | doc/figures/logpv_strip.png |
| logpv_column | 50.0 x 1301.27 um | 65064 um2 | 4818 fF | column_read 2.84 mV | doc/figures/logpv_column.png |

Areas, wiring capacitance and widths are signoff's figures (NAME.area_um2, NAME.wiring_fF, NAME.width_um). The heights are the cells' boxes. The pictures are made by `make figures` (scripts/layout_figure.py) from the GDS that the scripts write; the macro's picture shows its lowest 330 um turned across the page.

The readout strip (layout/logpv_strip.tcl) stacks logpv_sample_hold on logpv_fpn on logpv_ota, each exactly 50 um wide with its metal5 sheet from edge to edge. A track plan at the top of that script sets where each line crosses a cell edge, from the strip's left edge: col on metal3 at 0.5 um and vdd on metal4 at 1.6 um (both meeting the pixels'), phi1, phi2, phi3 and vbp_load on metal4 at 3.0 to 6.0 um, the OTA's bias lines on metal3 at 16.985 to 31.87 um, vcm and out on metal4 at 23.815 and 40.0 um, power_down on metal3 at 41.6 um, and x on metal4 at 47.2 um between vss shields at 46.0 and 48.4 um, crossing no phase line. Every edge that meets another cell keeps 1 um clear but for those lines and the sheet. C_sig and C_dark alternate by column about a vss dummy column in the middle of the array, so that both centroids fall on it, and the follower-load dummies are the end fingers of the load row (doc/notes/strip-tracks.rst). C_f is four units of the same MIM, so G = 9/4 x 1/2 = 1.125. The lines onto the floating hold nodes are kept apart and shielded, because in the valid window each fF from col or sig onto drk or x moves the output (doc/notes/crowbar-injection.rst). The OTA's input pair is common-centroid with dummies, its fold sources stand in four interleaved rows and its tail in two. The pixel's follower has no guard ring, so that its n-well on s stays clear of the gate contact and pd (doc/notes/pixel-kick-crossing.rst). The bias generator's mirror units stand in two rows of 16 with dummies at their ends, the fast load units in the upper row (doc/notes/bias-mirror-rows.rst), and its bias lines leave its top edge on the strip's tracks, read from the track plan.

The column macro logpv_column (layout/logpv_column.tcl) is 50.0 x 1301.27 um. The bias generator stands at the bottom, the strip on it, and above a 2 um gap, where vdd crosses to the row drivers, the park row and the 64 pixel rows at a 16 um pitch in x 0 to 25 um, row 0 nearest the strip. Each row has one sky130_fd_sc_hd__inv_1 with a kit tap cell in x 25 to 50 um, which makes sel_n from sel. One vss metal5 sheet covers the macro, open only over the 65 windows, so the windows take 12.9% of the macro and 32.7% of the pixel rows. As placed alone the macro is 50 um wide. In the 16-column array the columns stand at 25 um, with the readouts alternating above and below the pixels and the row drivers at the array's edge. Magic writes build/layout/logpv_column.lef beside the GDS, an abstract with each pin on its top metal and everything else one obstruction a layer, which signoff/logpv_column.toml lists and checks. `make antenna` runs Magic's antenna check on the extracted macro and fails on any violation or a check that did not finish. Each phase carries an antenna diode at the macro's bottom (doc/notes/column-antenna.rst).

| pin | layer | place (um, from the lower left corner) |
|---|---|---|
| vdd, phi1, phi2, phi3, vcm, out | metal4 | bottom edge, x = 1.6, 3.0, 4.0, 5.0, 23.815, 40.0 |
| iref, fast_q, power_down | metal3 | bottom edge, x = 8.0, 9.5, 41.6 |
| vss | metal5 | the sheet |
| col | metal3 | top edge, x = 0.5 |
| park, sel0 to sel63, rst0 to rst63 | metal2 | right edge, park at y = 267.87, sel k at 283.87 + 16 k, rst k at 284.87 + 16 k |
| pd0 to pd63 | metal4 | 0.6 um pad inside each window's lower edge, x = 20.0, y = 285.8 + 16 k |

Every cell and level is covered by one metal5 sheet on vss, at least 2 um past every diffusion and poly. The only openings are the pixels' light windows, 21.2 x 6.17 um each, a fill factor of 32.7% at the 25 x 16 um pitch. The window is reserved for the photodiode, which stays the bench model in every simulation. It is marked by a rectangle on the metal5 fill blockage (GDS 117/4, obsm5 in Magic) that covers exactly the opening, because a label on metal5 would read back into Magic as a small metal5 box. pd leaves the pd capacitor's top plate on metal4 and ends in a 0.6 um pad just inside the window's lower edge, where the photodiode is attached and the pd port is labelled. `make shield` (scripts/light_shield.py) flattens every drawn GDS, the strip and the macro included, and fails on any diffusion or poly whose 2 um halo is not under metal5, on a window marker that is not exactly a metal5 opening, on any count of windows other than one in each logpv_pixel, and on metal5 over devices that the via stack does not tie to a substrate tap. Only diffusion under the kit's photodiode marker (81/81) inside a window may lie in the open (doc/notes/light-shield-windows.rst).

## Crossings

`make crossings` runs the short benches (transfer, settle, stability, frame, idle and adc) once at the crossings of the ranges, outside CI: ss and ff at 1.62 V and 1.98 V, each at 0 C and 70 C, sf and fs at 1.62 V at both temperatures, and ss and ff with their passives reversed. The last run (commit 583c885, with the pixel, the readout strip and the bias generator extracted) met every row of those benches at all fourteen crossings but adc_error, which read -1.19 mV at ff, 1.62 V, 70 C in fast mode, -1.15 mV at fs, 1.62 V, 70 C in fast mode and -1.02 mV at the same crossing in slow mode on the last row of a frame, against its 1 mV (doc/crossings.rst). The ADC's capacitor is then recharged by the weakest output branch at the hottest, lowest supply, and the datasheet's sampling times hold at the three corners only (doc/notes/adc-hot-crossing.rst, signoff/pending adc_crossings). valid_hold read -1.62 mV at its worst crossing (ss, 1.62 V, 0 C with low passives, slow mode). An earlier run, with the first drawing of the pixel, missed selection_kick at three crossings (7.83 mV at sf, 1.62 V, 70 C in fast mode), which was mended in the pixel's layout (doc/notes/pixel-kick-crossing.rst).

## Model

model/logpv_column.sv (module logpv_column_model) is a real-number SystemVerilog model of the column, written for the sequencer's bench in Icarus. It reads out = vcm - G g (V_oc + V_kick - I R_reset) + V_os, with the diode's open-circuit voltage over temperature, a selection kick that the diode drains within phi1, the reset switch's drop, and a follower and readout gain with a second-order term each. It follows each row's pd from its last reset and samples col at the phase edges. out follows vcm plus its offset through phi2, as the auto-zeroed circuit does, and settles in evaluation from there with the slew rate and time constant of the mode. The model bench (scripts/model_bench.py, row model_match) fits every parameter at each corner from block simulations of the drawn cells (benches/model_pixel.sp, model_kick.sp, model_readout.sp, whose last evaluation is sampled every 10 ns for the settling fit), runs the model at the seven transfer points in both modes, and compares it with the transistor transfer of the same corner. model/params/tt.txt holds the typical parameters of run 191d3c2, and `make model-records` writes doc/model_records.rst from them. A unit test compares the model's out through phi2 and evaluation with a transistor waveform of the frame bench at tt (tests/cases/frame_wave_tt.txt).

## Ports of logpv_column

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 100 nA reference current, sunk by the bias generator |
| vcm | in | 0.9 V common mode of the FPN stage |
| fast_q | in | speed: low for slow mode, high for fast mode |
| power_down | in | high stops the bias generator, the OTA and the column load and holds out at vss, with phi2 high and iref gated off (Power-down in the datasheet) |
| park | in | selects the dummy row, whose follower gate is on vss, to set col to the dark level before a frame |
| phi1, phi2, phi3 | in | signal read, dark read with auto-zero, evaluation; never two high together |
| sel0 to sel63, rst0 to rst63 | in | row select and pixel reset, 1.8 V logic |
| pd0 to pd63 | analog | photodiode anodes (the diode cathode is on vss) |
| out | out | compensated output, valid from one clock cycle after the end of evaluation until the next phi2, a frame's start or a change of speed; the last row of a frame must be sampled early in its window (Row timing in the datasheet) |
| col | analog | column line, brought out so that the benches and an array can load it (the specification's 1 pF) |

## Row timing

The sequencer runs at 10 MHz. Each frame takes the requested speed, parks col with the dummy row and phi2, reads the rows in order, and idles to the frame period (5 ms by default). Between frames phi3 stays high. With run low the column is powered down between frames (Sequencer and flow, below).

| step (cycles) | fast | slow |
|---|---|---|
| sel and phi1 (signal read, load on) | 20 | 150 |
| gap | 1 | 5 |
| rst and phi2 (dark read, auto-zero, load on) | 16 | 100 |
| gap, then sel and rst fall | 1 | 5 |
| phi3 (evaluation), valid as it falls | 11 | 115 |
| gap | 1 | 5 |
| row | 50 (5.0 us) | 380 (38 us) |

## Sequencer and flow

With run low the sequencer finishes the frame in progress and then powers the column down: phi3 falls, and one gap later phi2 rises together with power_down, which stays high until run rises again. In power-down phi2 keeps x tied to out through the auto-zero switch, and phi1, phi3, park, the row lines and valid are low. Reset gives the same levels. When run rises, power_down falls and a frame starts at once with the requested speed. park rises with the fall of power_down, and park and phi2 stay high for WAKE_CYCLES cycles (500 by default, 50 us) while the bias comes up, so that the dummy row holds col at its dark level (doc/notes/wake-up-column-line.rst). The park step follows one gap later. The default comes from the wake bench (wake_error), which met its 2 mV from a 1 us wait, and from the 30 us that the bias lines take to settle in slow mode.

The sequencer's bench runs logpv_sequencer with the column model in Icarus (tests/logic/logpv_column_tb.sv) for two fast frames and one slow frame of 5 ms, the slow speed being requested halfway through the second frame, with the rows lit from 10 pA to 10 nA. run falls halfway through the slow frame, the column stays powered down for 5 ms, and run rises again with fast mode requested for a fourth frame. A checker shared with the sequencer's own bench (tests/logic/logpv_sequencer_checker.sv) checks the row order, one-hot rows, that no two phases are high together and that a cycle separates them, the park step, the valid window, the speed change, the levels in power-down and the wake-up wait from the fall of power_down to the park step. Each read, sampled as valid rises and on its last cycle, must lie within 2 mV of the model's law. The model counts the sequencer's own reset as a pixel reset, so the reads of the first frame after reset are checked for order and timing only. The frame after the power-down is held to the law like the others, because each row was reset in the slow frame more than 5 ms before its read. The sequencer's own bench adds five power-downs, one of them as short as the synchronisers allow and one with run falling in the wake-up wait, and its variants set WAKE_CYCLES to 0, 5, 300 and 500. signoff's logic bench (`make -s logic-signoff`) runs the bench around the model, three short variants of the sequencer's own bench and the reset test, and prints the total of failures and the unknowns after reset. On commit 1237b78 (`make -s logic-signoff`), with the model's typical parameters, every check passed, no output was unknown after reset (power_down included) and the reads lay within 0.020 mV of the law. In the bench's first run (`signoff sim signoff/column.toml logic` on commit 0d2ca5d) the reads lay within 0.004 mV of the law and the bench took 16 s. The planted fault fault_phase_overlap, with phi3 rising on the last cycle of the dark read, gave 2811 failed checks in run b4e24fd and 4062 when applied to a copy of commit 1237b78.

`make flow` (flow/run.sh) takes the sequencer with its default parameters through the kit's OpenROAD flow scripts on sky130hd at 50 MHz, five times its nominal clock, in build/flow. The flow repairs timing at the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty corner with a 5% derate, early and late. The script then times the routed block with OpenSTA at each corner alone, from the flow's extracted parasitics, and counts the routing, antenna and unrepaired max slew, capacitance and fanout violations from the flow's reports (scripts/flow_report.py). With the power-down output (`make flow` on commit 1237b78) the block routed with no violation in 1240 cells (10,134 um2 of cells on a 33,326 um2 die), a worst setup slack of 9.38 ns (slow) and a worst hold slack of 0.110 ns (fast), and the flow itself took 162 s of wall time on two threads. The core is 25% full, because the router then needs fewer passes, and has a 4 um margin that keeps the pins clear of the power grid (doc/notes/flow-pin-strap-spacing.rst). doc/figures/logpv_sequencer.png shows the routed block of that run (`make figures`).

## Files

| folder | contents |
|---|---|
| xschem | leaf cells: logpv_pixel, logpv_sample_hold, logpv_ota, logpv_fpn, logpv_bias |
| layout | the drawing helpers (draw.tcl), Magic scripts of the five cells, the readout strip and the column macro, and the antenna check |
| spice | logpv_strip, logpv_readout and logpv_column, the bench photodiode, and the co-simulation harness of the sequencer |
| rtl | logpv_sequencer and its co-simulation wrapper |
| flow | the OpenROAD flow script of the sequencer, its configuration and constraints |
| benches | ngspice testbenches, one a row group |
| scripts | log fit, output steps, settling time and row-order memory of the benches, the model bench, the light-shield check, the column netlist writer, the CPU and crossings tables, the datasheet tables and the layout pictures |
| tests | unit tests of the scripts, the Icarus tests of the sequencer, test inputs and the planted faults |
| signoff | the sign-off configurations, the locked limits and the list of open items |
| crossings | the configuration of the crossings run, outside CI |
| datasheet | the configurations of the noise estimate and the speed-change deck, outside CI |
| doc | the datasheet, the design review, the crossings and CPU tables, layout pictures and the notes on design failures |

## Building and checking

The project needs the sign-off tool `signoff`, which judges what the project builds against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 (with XSPICE and its vlnggen script), Verilator, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3 and the sky130A PDK under $PDK_ROOT. The light-shield check and the layout pictures need a Python with KLayout's module, named by $PYTHON_EXE (python3 with the klayout package from PyPI serves too, and .ci/run installs it where it is missing). The datasheet's plots need matplotlib for python3, installed here from PyPI with `pip install matplotlib` (or Debian's package python3-matplotlib). CI does not need it: the tests of the plot script read the run without plotting.

```
make demo       # reads a frame at typical and prints the outputs
make check      # what CI runs: netlists, layouts, co-simulation libraries, tests, the light-shield and antenna checks, then signoff run on every configuration
make shield     # the light-shield check on every drawn GDS
make antenna    # Magic's antenna check on the extracted column macro
make flow       # the sequencer through the OpenROAD flow, with its violations and slack
make figures    # layout pictures in doc/figures, from build/layout and build/flow
make crossings  # every short bench at the crossings of the corners, into doc/crossings.rst (outside CI)
make noise      # temporal noise estimate at tt, into doc/datasheet_noise.rst (outside CI)
make datasheet RUN=build/signoff/column RUN_NAME="run 1234abc"   # datasheet plots and electrical table from a finished run
```

Each layout script writes build/layout/NAME.gds when Magic runs it, and the macro's script also writes build/layout/logpv_column.lef. signoff/logpv_column.toml runs beside the other configurations in `make signoff`, and its report follows theirs. GDS, extracted netlists and waveforms are build products and are not kept in the repository.

The sequencer runs inside ngspice through d_cosim with ngspice's Verilator shim. The Icarus shim was tried first, but it prints an error after every time step that ngspice rejects (doc/notes/cosim-time-reversal.rst). ngspice lower-cases the path of the co-simulation library, so the project must sit in a path with no capitals.
