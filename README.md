# Log-PV light-sensing column for SKY130

This IP is one column of 64 logarithmic pixels with its readout, for SKY130 microcontrollers. Each pixel is a Log-PV photoreceptor: a p+/n-well photodiode works in photovoltaic mode, so its open-circuit voltage follows the log of the light at about 60 mV per decade with no integration. A row is read twice. The first read takes the open-circuit voltage through a pfet_01v8_lvt follower, then a reset switch shorts the diode and the second read takes the dark reference through the same follower. A switched-capacitor stage subtracts the two on chip, so the follower threshold and the column offsets cancel, and drives an output that falls as light rises. A SystemVerilog sequencer drives the rows and the column phases, and a bias generator mirrors a 100 nA reference into a slow (about 2 uA) and a fast (about 14 uA) mode.

```
        sel[k] rst[k]          phi1 phi2 phi3              phi2
           |     |               |    |    |                |
 pd[k] -> logpv_pixel[k] -col-> logpv_sample_hold --x--> logpv_fpn ----> out (2 pF)
 (photo-    x64, plus a   1 pF   load, C_sig, C_dark,    logpv_ota, C_f,
  diode)    dummy row            crowbar S3              auto-zero
                                        ^                    ^
 iref (100 nA), fast_q ----------> logpv_bias --------------+
 run, fast --> logpv_sequencer --> sel, rst_row, park, phi1, phi2, phi3, fast_q, row, valid
```

The output is out = vcm - G (V_sig - V_dark), with G = (C_dark / C_f) C_sig / (C_sig + C_dark) near 1.1. The signal is held on C_sig and joined to C_dark by a crowbar switch in evaluation, so the output falls with light although the signal is read first.

## Results

Every figure below comes from one run of the sign-off tool, `signoff run signoff/column.toml` on commit 0ff3261 (2026-12-21), called run 0ff3261 below, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C), on the schematic netlists (no layout is drawn yet). The worst value over the corners and modes is given.

| row | limit | result (worst) | where | from |
|---|---|---|---|---|
| log_slope | 45 to 85 mV/decade | 55.6 to 70.4 mV/decade | ss_cold fast, ff_hot slow | schematic |
| log_deviation | 12 mV or less | 1.43 mV | ss_cold fast | schematic |
| fpn_10p (sigma, 20 samples) | 3 mV or less | 0.99 mV | ff_hot slow | schematic |
| fpn_10n (sigma, 20 samples) | 3 mV or less | 1.22 mV | ff_hot slow | schematic |
| settle_fast | 1 us or less | 0.61 us | ss_cold | schematic (open: layout not drawn) |
| settle_slow | 10 us or less | 4.38 us | ss_cold | schematic (open: layout not drawn) |
| current_fast, iref included | 16 uA or less | 13.70 uA | tt | schematic |
| current_slow, iref included | 2.5 uA or less | 1.95 uA | tt | schematic |
| lag (stretch) | 5 mV or less | 0.12 mV | ff_hot | schematic |
| frame_read | 45 mV or more | 56.4 mV | ss_cold fast | schematic, sequencer co-simulated |
| column_read | 12 mV or less | 1.98 mV | tt | schematic, sequencer co-simulated |
| stability | 60 degrees or more | 80.3 degrees | ss_cold | schematic |
| logic_reset | 0 unknowns | 0 | Icarus | RTL |
| model_match | 5 mV or less | open: no model yet | | |
| logic_bench | 0 failures | open: waits for the model | | |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | open: no flow run yet | | |
| selection_kick (own row) | within 6 mV | 5.40 mV | ff_hot fast | schematic |
| idle_read (own row) | 5 mV or less | 0.21 mV | tt | schematic |

Other figures of the same run: the lowest output-side fold node in evaluation is 1.15 V (ss_cold fast), the drift of an unselected 10 pA pixel while three brighter rows are read is under 0.005 mV, and the output moves by at most 2.1 mV between the start and the end of its valid window (ff_hot slow).

Figures marked open are listed in signoff/pending with their reason. The CPU time of each bench run of run 0ff3261 is in doc/cpu_time.rst.

## Ports of logpv_column

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 100 nA reference current, sunk by the bias generator |
| vcm | in | 0.9 V common mode of the FPN stage |
| fast_q | in | speed: low for slow mode, high for fast mode |
| park | in | selects the dummy row, whose follower gate is on vss, to set col to the dark level before a frame |
| phi1, phi2, phi3 | in | signal read, dark read with auto-zero, evaluation; never two high together |
| sel0 to sel63, rst0 to rst63 | in | row select and pixel reset, 1.8 V logic |
| pd0 to pd63 | analog | photodiode anodes (the diode cathode is on vss) |
| out | out | compensated output, valid from the end of evaluation until the next phi2 |

## Row timing

The sequencer runs at 10 MHz. Each frame takes the requested speed, parks col with the dummy row and phi2, reads the rows in order, and idles to the frame period (5 ms by default). Between frames phi3 stays high.

| step (cycles) | fast | slow |
|---|---|---|
| sel and phi1 (signal read, load on) | 15 | 150 |
| gap | 1 | 5 |
| rst and phi2 (dark read, auto-zero, load on) | 10 | 100 |
| gap, then sel and rst fall | 1 | 5 |
| phi3 (evaluation), valid after 11 or 110 cycles | 11 | 115 |
| gap | 1 | 5 |
| row | 39 (3.9 us) | 380 (38 us) |

## Files

| folder | contents |
|---|---|
| xschem | leaf cells: logpv_pixel, logpv_sample_hold, logpv_ota, logpv_fpn, logpv_bias |
| layout | Magic scripts of the drawn cells: logpv_sample_hold, logpv_fpn, logpv_ota |
| spice | logpv_readout and logpv_column, the bench photodiode, and the co-simulation harness of the sequencer |
| rtl | logpv_sequencer and its co-simulation wrapper |
| benches | ngspice testbenches, one a row group |
| scripts | log fit, output steps and settling time of the benches, the column netlist writer, the CPU and crossings tables and the layout pictures |
| tests | unit tests of the scripts, the Icarus tests of the sequencer, test inputs and the planted faults |
| signoff | the sign-off configurations, the locked limits and the list of open items |
| crossings | the configuration of the crossings run, outside CI |
| doc | the design review, the crossings and CPU tables, layout pictures and the notes on design failures |

## Building and checking

The project needs the sign-off tool `signoff`, which judges what the project builds against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 (with XSPICE and its vlnggen script), Verilator, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys with read_slang, Python 3 and the sky130A PDK under $PDK_ROOT. The layout pictures need a Python with KLayout's module, named by $PYTHON_EXE.

```
make demo       # reads a frame at typical and prints the outputs
make check      # what CI runs: netlists, layouts, co-simulation libraries, tests, then signoff run on every configuration
make figures    # layout pictures in doc/figures, from build/layout
make crossings  # every short bench at the crossings of the corners, into doc/crossings.rst (outside CI)
```

Each layout script writes build/layout/CELL.gds when Magic runs it. GDS, extracted netlists and waveforms are build products and are not kept in the repository.

The sequencer runs inside ngspice through d_cosim with ngspice's Verilator shim. The Icarus shim was tried first, but it prints an error after every time step that ngspice rejects (doc/notes/cosim-time-reversal.rst). ngspice lower-cases the path of the co-simulation library, so the project must sit in a path with no capitals.
