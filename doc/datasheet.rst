Log-PV light-sensing column for SKY130
======================================

logpv_column is one column of 64 logarithmic photoreceptors with its readout, for SKY130 microcontrollers. Each pixel is a Log-PV photoreceptor: a p+/n-well photodiode in photovoltaic mode, whose open-circuit voltage follows the log of the photocurrent at about 60 mV per decade with no integration time. A row is read twice through the pixel's pfet_01v8_lvt follower, first at the open-circuit voltage and then with the diode shorted by its reset switch. A switched-capacitor stage subtracts the two reads, so the follower threshold and the column offsets cancel, and drives a single-ended output that falls as light rises:

    out = vcm - G (V_sig - V_dark),  G = (C_dark / C_f) C_sig / (C_sig + C_dark) = 1.125

The column runs in a fast mode (5.0 us a row, about 14 uA) or a slow mode (38 us a row, about 2 uA), chosen by one pin. The logpv_sequencer block drives the rows and the three column phases from a 10 MHz clock.

Every figure in this manual names the run that made it and says whether it comes from the schematic, the extracted layout or the model. "Extracted" means that the pixel, the readout strip (logpv_sample_hold, logpv_fpn and logpv_ota extracted together) and the bias generator were simulated from their extracted layouts, each extracted alone, and "whole macro" that logpv_column was extracted as one. The kit's logic cells in the benches (the phase buffers, and the row inverters except in the whole macro) come from their SPICE netlists, and the bias lines between the strip and the bias generator are the estimates of spice/logpv_readout.spice. The results below come from |run|, a run of ``.ci/run`` on a clean clone that calls ``signoff run`` on every configuration in signoff/.

Block diagram
-------------

::

          sel[k] rst[k]          phi1 phi2 phi3              phi2
             |     |               |    |    |                |
   pd[k] -> logpv_pixel[k] -col-> logpv_sample_hold --x--+--> logpv_fpn ---+--> out
   (photo-    x64, plus a   1 pF   load, C_sig, C_dark,   |    C_f,         |
    diode)    dummy row            crowbar S3             |    auto-zero    |
                                          ^               +--> logpv_ota ---+
                                          |                    (inn = x, inp = vcm)
   iref (100 nA), fast_q ----------> logpv_bias -----------------^
   run, fast --> logpv_sequencer --> sel, rst_row, park, phi1, phi2, phi3, fast_q, row, valid, power_down

The pixel contains the follower, a select switch (CMOS pair) between the follower's source and the column line, a sel-driven switch in the follower's drain, an nfet_g5v0d10v5 reset switch across the diode and a 5.75 x 5.75 um MIM capacitor on pd. An unselected pixel is isolated from the column line. The column load is switched on only while phi1 or phi2 is high, so between reads the line holds the last dark level. Before each frame the sequencer selects the dummy row (park), whose follower gate is on vss, together with phi2, to set the line to the dark level.

logpv_sample_hold holds the signal on C_sig (nine 7.3 x 7.3 um MIM units) and the dark level on C_dark (nine units, bottom plate on x). In evaluation the crowbar switch S3 joins their top plates. logpv_fpn contains C_f (four units), the auto-zero switch and the switches of C_f's far plate. logpv_ota is a folded cascode with an NMOS input pair. logpv_bias mirrors iref into the load and OTA biases and adds mirror units when fast_q is high. Every current derives from iref, so no start-up circuit is needed.

Pins
----

Ports of the subcircuit logpv_column (spice/logpv_column.spice), in order:

============================ ========= ===================================================================
port                         direction function
============================ ========= ===================================================================
vdd, vss                     supply    1.62 to 1.98 V, and ground; vss also ties the substrate
iref                         in        100 nA reference current, sunk from the pin by the bias generator
vcm                          in        0.9 V common mode of the FPN stage
fast_q                       in        speed: low for slow mode, high for fast mode
power_down                   in        turns off the bias generator and every branch it feeds, and pulls out to vss
park                         in        selects the dummy row, to set the column line to the dark level
phi1, phi2, phi3             in        signal read, dark read with auto-zero, evaluation
out                          out       compensated output, for a load of 2 pF
col                          analog    column line, brought out so that the benches and an array can load it (the specification's 1 pF)
sel0 to sel63                in        row select, 1.8 V logic, one row at a time
rst0 to rst63                in        pixel reset, 1.8 V logic
pd0 to pd63                  analog    photodiode anodes; each diode's cathode (its n-well) is on vss
============================ ========= ===================================================================

phi1, phi2 and phi3 must never be high together, and a clock cycle must separate any two of them. The subcircuit contains one kit inverter per row (sky130_fd_sc_hd__inv_1) to make the complement of each select line.

The photodiodes are not part of the subcircuit. The bench photodiode (spice/photodiode.spice) is a p+/n-well junction with 1 fA saturation current at 27 C, 10 fF and an ideal photocurrent source, and every figure below uses it. Each drawn pixel reserves a window for its diode (Light shield, below).

vcm is switched onto the far plate of C_f (about 0.43 pF) in every row's phi2, so the system's vcm source must settle that charge step within the dark read, 1 us in fast mode. The benches drive it from an ideal 0.9 V source through 100 ohm. vcm's noise and offset go straight to out. iref must be a 100 nA current source into the pin, which sits at the gate-source voltage of the bias generator's diode-connected nfets, so the source must hold its current down to that voltage above vss. Neither source is part of this IP.

Operating conditions
--------------------

=========================== =============== ======= =============== ======================================
parameter                   least           typical greatest        note
=========================== =============== ======= =============== ======================================
supply vdd                  1.62 V          1.8 V   1.98 V
temperature                 0 C             27 C    70 C
iref                                        100 nA                  sunk from the iref pin
vcm                                         0.9 V                   driven through 100 ohm in the benches
photocurrent of a pixel     10 pA                   10 nA           range of the transfer rows
load on out                                 2 pF
clock of logpv_sequencer                    10 MHz
frame period                                5 ms                    shorter frames were not simulated
=========================== =============== ======= =============== ======================================

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and capacitors) and ff_hot (1.98 V, 70 C, low resistors and capacitors). The short benches also ran at the crossings of these ranges (ss and ff at both supplies and temperatures, sf and fs at 1.62 V, and ss and ff with their passives reversed), where every row but adc_error was met (ADC interface).

Electrical characteristics
--------------------------

The table is generated from signoff's report of the run named in its first line. Least and greatest are taken over the corners tt, ss_cold and ff_hot, typical is the value at tt, and a row with a mode column was run in each speed mode. FPN figures are the sigma of 20 fixed-seed mismatch samples at each corner and mode.

.. include:: datasheet_electrical.rst

================ ==========================================================================================================
row              measurement
================ ==========================================================================================================
log_slope        fall of out per decade of photocurrent, fitted from 10 pA to 10 nA over seven half-decade rows
log_deviation    largest distance of a read from that fitted line
fpn_10p          sigma of out over 20 mismatch samples with a 10 pA row, read on the frame after its reset, no trim
fpn_10n          the same at 10 nA
settle_fast      time from the start of evaluation until out stays within 2 mV of its final value, 10 nA row, fast mode
settle_slow      the same in slow mode
current_fast     average supply current over a row period in steady reading, fast mode, the 100 nA reference included
current_slow     the same in slow mode
lag              error of the first read after a step from 10 nA down to 10 pA and one reset, 5 ms frame
frame_read       smallest output step per decade of four rows lit a decade apart, read by the sequencer in the second frame
column_read      deviation from the fitted log line of all 64 rows lit from 10 pA to 10 nA, one fast frame
stability        phase margin of the OTA loop in auto-zero and evaluation, 2 pF load
model_match      largest difference between the real-number model and the transistors over the transfer points
logic_bench      failed checks of the sequencer's self-checking bench around the column model
logic_reset      sequencer outputs unknown after reset, in Icarus
flow_violations  routing, DRC and antenna violations of the routed sequencer
flow_setup       worst setup slack of the routed sequencer at the slow and fast corners, 5% derate
flow_hold        worst hold slack of the routed sequencer at the slow and fast corners, 5% derate
selection_kick   lift of a 10 pA pixel's pd from before its selection to the end of phi1
valid_hold       largest move of out from one clock cycle after valid rises across the next phi1
row_memory       every read of rows lit in descending and alternating order, less the ascending read at the same photocurrent
idle_read        first read of a 10 pA row after a long idle, against the read one frame later
adc_error        sampled error of an empty 4 pF ADC capacitor on a 10 pA row, at the least sampling times of the ADC interface
================ ==========================================================================================================

column_read and the two current rows ran at tt only. lag is a stretch row and gates nothing. row_memory is a row of the project's own and is met in both modes.

Transfer
~~~~~~~~

.. figure:: figures/datasheet_transfer.png

   Output against photocurrent at tt, ss_cold and ff_hot in both modes, all analog cells extracted, from the transfer bench of |run|. Each point is one row read on the frame after its reset. |model_note|

The slope follows the diode's open-circuit voltage, which rises with absolute temperature, so the output spans about 0.79 V at 10 pA and ff_hot down to 0.37 V at 10 nA and ss_cold. In the dark out sits near vcm.

Settling
~~~~~~~~

.. figure:: figures/datasheet_settle.png

   out minus its final value from the start of evaluation, for a 10 nA row after a dark park, all analog cells extracted, from the settle bench of |run|. The scale is linear inside the 2 mV band and logarithmic outside it.

Fixed-pattern noise
~~~~~~~~~~~~~~~~~~~

.. figure:: figures/datasheet_fpn.png

   Spread of out over 20 mismatch samples at each corner and mode, at 10 pA and 10 nA, all analog cells extracted, from the fpn bench of |run|. The sigma of each set is printed above it.

Temporal noise
~~~~~~~~~~~~~~

The temporal noise at the output is an estimate from ngspice's .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The deck benches/noise.sp holds the chain in each phase of a row at tt, with one pixel on the column and the drawn cells extracted, and integrates the noise of the node that the phase samples. The signal read gives the noise of C_sig's top plate. The dark read with auto-zero gives the combination that evaluation carries to the output, G v(drk) - (1 + G) v(x) + v(f), where f is C_f's far plate. Evaluation gives the noise of out itself. The sampled parts and the evaluation part are added in power, with the signal read scaled by G.

The photodiode node is reset between the two reads, so its sources (the diode's shot noise, the photocurrent's shot noise, which the deck adds because ngspice's current sources are silent, and the reset switch) are integrated from 1 Hz. Every other source is seen by both reads of a pair and partly cancels, so it is integrated only above 1 / (2 pi t), where t is the time between the two samples: 1.1 us and 10.5 us between the signal and dark samples in fast and slow mode, and 1.2 us and 11.5 us between the end of auto-zero and the sample of out. The reset switch is an nfet_g5v0d10v5, for which the kit can give negative thermal noise when it is fully on. Its part was checked in the dark read and is positive and small (0.04 mV at the sampled node). The switches S1, S2 and S3 and the auto-zero switch are 1.8 V devices. The reference current and vcm come from the bench and are taken as noiseless apart from vcm's 100 ohm.

.. include:: datasheet_noise.rst

The pixel and column part is dominated by the bias generator's reference mirror, which modulates the follower's load current. The photodiode part (about 0.25 mV at 10 pA) is smaller than the 0.7 mV kT/C figure of the design review, because the MIM capacitor added on pd raises the node to about 75 fF. Run ``make noise`` to repeat the estimate; it runs the noise bench through datasheet/noise.toml at tt, outside CI.

Row timing
----------

Each frame takes the requested speed, parks the column line with the dummy row and phi2, reads the rows in order, and then idles to the frame period. Between frames phi3 stays high and valid holds the last row. The first frame after reset is not valid data, although valid is asserted in it: each read must follow the pixel's reset in the previous frame by at least one frame, and in that frame no such reset has taken place. The system must discard it. The first frame after a power-down is valid if power_down was high for at least one frame period. Step lengths are in cycles of the 10 MHz clock:

=============================================== ============ =============
step                                            fast         slow
=============================================== ============ =============
sel[k] and phi1 (signal read, load on)          20           150
gap                                             1            5
rst_row[k] and phi2 (dark read, auto-zero)      16           100
gap, then sel[k] and rst_row[k] fall            1            5
phi3 (evaluation)                               11           115
gap before the next row's phi1                  1            5
row                                             50 (5.0 us)  380 (38 us)
=============================================== ============ =============

valid rises as phi3 falls at the end of evaluation, and out steps as the crowbar switch opens, within the next clock cycle in fast mode. valid falls when the next phi2 rises. The last row of a frame keeps phi3 high through the idle, and its valid falls at the next frame's start, as phi3 falls or the speed changes. At 70 C, junction leakage onto the held sig and drk node moves the last row's out by more than valid_hold's 2 mV over a 5 ms idle, so the last row must be sampled early in its window, as the other rows are. An ADC may sample out while valid is high, within the limits of the ADC interface below, and row gives the row that is on out. The fast reads are long enough for col and C_dark to settle from whatever row came before, so a read does not depend on the light of the previous row (row_memory, doc/notes/row-memory.rst). A speed change takes effect at the next frame boundary, after SETTLE_CYCLES for the bias to settle, or as power_down falls. A pixel is exposed for one frame between its reset and its next read.

ADC interface
~~~~~~~~~~~~~

out is sampled directly by the microcontroller's SAR ADC. The ADC closes a switch between the pin and its sampling capacitor for the sampling time, and the OTA must then recharge the capacitor from whatever level the previous conversion left on it. In slow mode the OTA can deliver only about 0.6 uA, its tail current, so the sampling time must grow with the capacitance. The figures assume the class of the general-purpose 12-bit ADC of the STM32F1 microcontrollers (Cortex-M3): a sampling switch of 1 kohm, a sampling capacitor of at most 8 pF, and sampling times of 1.5 to 239.5 ADC clocks, which are 0.107 to 17.1 us at 14 MHz (STM32F103x8 and STM32F103xB datasheet, Electrical characteristics, section 12-bit ADC characteristics).

The sample must start at least one clock cycle after valid rises and end before valid falls. The error below is the capacitor's voltage as the switch opens, less out of the same read with no ADC, for a capacitor emptied to vss before the switch closes and a switch that closes two clock cycles (0.2 us) after valid rises. It is largest for a 10 pA row, whose out is the highest of the signal range. The last row of a frame needs a longer sampling time, because phi3 stays high after it and the OTA then drives out with a smaller feedback factor, and it must be sampled early in its window (Row timing).

=================================================== =========== ============================== =========== ==============================
with a 4 pF sampling capacitor                      fast rows   fast last row                  slow rows   slow last row
=================================================== =========== ============================== =========== ==============================
sampling time, least                                1.4 us      2.2 us                         11 us       16 us
sampling time, greatest (end of the valid window)   2.0 us      early in the idle (Row timing) 15.8 us     early in the idle (Row timing)
shortest time to 1 mV (worst corner, ff_hot)        1.31 us     2.02 us                        9.58 us     14.6 us
sampled error at the least sampling time (worst)    -0.79 mV    -0.65 mV                       -0.52 mV    -0.70 mV
=================================================== =========== ============================== =========== ==============================

The largest sampling capacitance that settles within 1 mV inside a row's valid window is 4 pF in fast mode (found with the earlier 1.5 us fast window, as the present 2.0 us window has not been swept) and 6 pF in slow mode (14.1 us at ff_hot, against 15.8 us). With 2 pF the shortest times are 0.77 us and 5.57 us for the rows and 1.25 us and 9.05 us for the last row. An ADC with a larger capacitor, such as the 8 pF of the class above, needs a buffer between out and its pin.

The sampled error at the least sampling times is the row adc_error (bench benches/adc.sp), and its worst values above come from run 191d3c2 (the pixel, the strip and the bias generator extracted, the fast row of 20 signal and 16 dark cycles), all at ff_hot. The shortest times come from the same read with the switch held closed to the end of the window (benches/adc_settle.sp, run by ``signoff sim datasheet/adc.toml adc_settle`` at the three corners on commit aa631e5, outside CI), as the time at which the error last leaves the 1 mV band. That commit still had the earlier fast row of 15 signal and 10 dark cycles, which does not change how out recovers inside the window but made the fast window 0.5 us shorter. Both benches drive the column from sources with the row timing of the sequencer and read the row one frame after its reset.

At the fourteen crossings of ``make crossings`` on commit 583c885 (the strip drawn, the present fast row) the row missed at three, all hot at 1.62 V: -1.19 mV at ff in fast mode, -1.15 mV at fs in fast mode and -1.02 mV at fs in slow mode on the last row (doc/crossings.rst). The sampling times above therefore hold at the three corners, and were not swept at the hot, low-supply crossings, where they fall short. With the earlier fast row and the readout cells extracted one by one (commit 13bdb80) the row had held at every crossing, at worst -0.93 mV.

Sequencer
---------

logpv_sequencer (rtl/logpv_sequencer.sv) is synchronous to clk, with an asynchronous active-low reset that is released through a two-stage synchroniser. run and fast are synchronised on entry. Every line to the column comes straight from a flip-flop.

============= ========= ==================================================================================
port          direction function
============= ========= ==================================================================================
clk           in        clock, 10 MHz nominal
rst_n         in        asynchronous reset, active low
run           in        frames repeat while high
fast          in        requested speed, taken at a frame boundary or as power_down falls
sel[63:0]     out       row select, one-hot
rst_row[63:0] out       pixel reset, one-hot
park          out       dummy row select, before each frame and in the wake-up wait
phi1          out       signal read
phi2          out       dark read and auto-zero
phi3          out       evaluation, high between frames
fast_q        out       speed pin of the column
row[5:0]      out       row whose value is on out
valid         out       out may be sampled
power_down    out       column powered down, with phi2 high; high in reset and while idle with run low
============= ========= ==================================================================================

============== ======= ================================================================
parameter      default meaning
============== ======= ================================================================
ROWS           64      rows read in each frame
FRAME_CYCLES   50000   frame period in clock cycles (5 ms at 10 MHz)
SETTLE_CYCLES  200     wait after a speed change before the first row (20 us at 10 MHz)
WAKE_CYCLES    500     wait from the fall of power_down to the park step (50 us)
============== ======= ================================================================

When run falls, the frame in progress is finished. phi3 then falls, and one gap later phi2 rises together with power_down, so valid falls as at any phi2. While power_down is high, phi2 holds the auto-zero switch closed so that x is tied to out and does not float, and phi1, phi3, park, every sel and rst_row line and valid are low. An asynchronous reset sets the same levels at once. A reset inside a frame can therefore raise phi2 as phi1 or phi3 falls, without the gap, and that read is lost.

power_down falls two to three clock cycles after run rises, through the synchroniser, and a frame starts there. The sequencer takes the requested speed at that clock and raises park, and keeps park and phi2 high for WAKE_CYCLES cycles while the bias and the OTA come up. The dummy row then holds the column line at its dark level, because the load, switched on by phi2, would otherwise pull the line to vdd and with it the sources of the unselected followers, whose step at selection would disturb the first frame. The park step follows one gap later. No SETTLE_CYCLES wait is added, because the bias starts in the new mode. The next frame is due one frame period after the fall of power_down. The default WAKE_CYCLES comes from the wake bench (Power-down, below): the first reads met wake_error from a 1 us wait at every corner and in both modes, and the bias lines settle to 1 mV within 30 us in slow mode, so 50 us leaves margin.

The sequencer passed its Icarus reset test and its self-checking bench around the column model in |run| (logic_reset and logic_bench in the table), before power-down was added. With power-down (``make -s logic-signoff`` on commit 1237b78) it passed both again, with no failed check and no output unknown after reset. The bench runs two fast frames and one slow frame with the rows lit from 10 pA to 10 nA, lets run fall halfway through the slow frame, keeps the column powered down for 5 ms and wakes it into fast mode for a fourth frame. It checks the row order, the phases, the park step, the valid window, the speed change, the levels in power-down and the wake-up wait, and holds each read within 2 mV of the model's law, the frame after the wake-up included. The reads lay within 0.020 mV of the law.

valid falls at a change of speed as well as at the next phi2, because the bias then settles in the new mode while phi3 holds the last row of the frame, and out moves by a few millivolts (-3.86 mV for a 10 nA row at tt, from benches/speed_change.sp on commit b4b5f8d with all five cells extracted, outside CI). It also falls as phi3 falls at a frame's start, because an ADC sample still recovering at that fall would leave its error on C_sig and C_dark (doc/notes/adc-sampling.rst).

The sequencer was taken through the kit's OpenROAD flow on sky130hd at 50 MHz, five times its nominal clock, with a 5% derate and timing repaired at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. Both corners were timed with the flow's one extraction of the routed wires. Figures of ``make flow`` on commit 1237b78, with power-down:

================================= ===========================================================
figure                            value
================================= ===========================================================
standard cells                    1240, 10,134 um2 of cells
die                               33,326 um2, core 25% full at placement
worst setup slack                 9.38 ns (slow corner), 15.1 ns (fast corner)
worst hold slack                  0.110 ns (fast corner), 0.300 ns (slow corner)
routing, DRC and antenna errors   0
================================= ===========================================================

.. figure:: figures/logpv_sequencer.png

   The routed sequencer, from the flow's final GDS of that run.

Behavioural model
-----------------

model/logpv_column.sv (module logpv_column_model) is a real-number SystemVerilog model of the column for system simulation. It takes the photocurrent of each row, vdd, the temperature, fast_q and the phases, and gives out:

    out = vcm - G g (V_oc + V_kick exp(-t_phi1 I / (n (kT/q) C_pd)) - I R_reset) + V_os

with the diode's open-circuit voltage V_oc over temperature, the follower and select gain g and the readout gain G (each with a second-order term), the selection kick V_kick that the diode drains within phi1, and the reset switch's drop. out follows vcm plus its offset through phi2, as the auto-zeroed circuit does, holds between phi2 and phi3, and settles in phi3 from there with the slew rate and time constant of the mode. model/params/tt.txt holds the parameters fitted at tt from block simulations in the run that its first line names. Over the seven transfer points in both modes the model lay within 0.55 mV of the transistors at tt, 1.18 mV at ss_cold and 0.97 mV at ff_hot (model_match). Away from 27 C only the diode law carries temperature in the model. doc/model_records.rst holds the model's 64-row transfer from 0 C to 70 C and its output from 1 pA to 1 uA, where reads below about 10 pA have not settled in a 5 ms frame and reads above about 100 nA turn back up with the reset switch's drop.

Supply current
--------------

The supply current is the average over a row period in steady reading, with the 100 nA reference included, and is given in the electrical table as current_fast and current_slow. In |run| it was 13.78 uA in fast mode and 1.96 uA in slow mode at tt, which is 24.8 uW and 3.5 uW at 1.8 V (all analog cells extracted). The specification bounds the current at the typical corner only, and it was not simulated at the other corners. The follower load draws current only during phi1 and phi2, and the sequencer's current is not included.

Power-down
----------

The input power_down (active high, 1.8 V logic, a port of logpv_readout and logpv_column) turns off the bias generator and every branch that it feeds. In logpv_bias, nfets pull iref, vbn and vbnc to vss and pfets driven by a local inverter pull vbp, vbpc and vbp_load to vdd, so that the mirrors, the OTA and the column load are off and no bias gate is left floating. In logpv_ota, nfets pull out and the gates of the output mirror to vss. The switches are off in operation. Adding them moved the transfer, settling, current, stability and idle figures at tt by at most 0.03 degrees of phase margin, 7 ns of settling, 0.001 uA of supply current and 0.01 mV on out (those benches on commit dd0b10b against commit d8dee79, all five analog cells extracted).

While power_down is high the sequencer holds phi2 high, so that the auto-zero switch ties x to out, and holds phi1, phi3, park and every sel and rst low. fast_q keeps its last value. The system must gate the reference off (iref = 0), because the pull-down on the iref pin would otherwise sink it.

The figures below come from signoff sim of the power_down and wake benches on commit dd0b10b (all five analog cells extracted), called the power-down run. Node levels after 2 ms in power-down, at every corner and in both modes:

========================================= =================================================
node                                      level
========================================= =================================================
out                                       vss, within 0.02 mV
x (the OTA's inverting input)             vss, within 0.2 mV, through the auto-zero switch
iref, vbn, vbnc, gates of the OTA mirror  vss, within 0.001 mV
vbp, vbpc, vbp_load                       vdd, within 0.01 mV
========================================= =================================================

The current is the average drawn from vdd and vcm by the whole 64-row column (pixels and row inverters included) over the second millisecond in power-down, with iref gated off:

=========== ========== ==========
corner      slow       fast
=========== ========== ==========
tt          1.84 nA    1.88 nA
ss_cold     0.36 nA    0.38 nA
ff_hot      127 nA     127 nA
=========== ========== ==========

power_down_current holds the tt figure to the 10 nA design target, and power_down_out holds out within 1 mV of vss at every corner. At ff_hot the current is mostly the leakage of the short-channel switch logic in logpv_fpn (64 nA) and logpv_sample_hold (42 nA) and of the bias generator's mirror units (21 nA), from a run of the same bench on the schematics outside CI.

When power_down falls, iref must be back at 100 nA. The sequencer raises park as power_down falls and holds park and phi2 high for the wake-up wait, so that the dummy row holds col at its dark level while the bias comes up, and the park step of the first frame follows (Sequencer, above, and doc/notes/wake-up-column-line.rst). After the release every bias line is within 1 mV of its final level in 6 us in fast mode and 30 us in slow mode (worst of the three corners, from the wake deck of the power-down run with the bias lines saved, outside CI). wake_error compares the first reads of a 10 pA and a 10 nA row after power-down with the same reads one frame later. With a 50 us wait, the 10 pA row gave:

=========== ========== ==========
corner      slow       fast
=========== ========== ==========
tt          0.65 mV    0.40 mV
ss_cold     0.17 mV    -0.34 mV
ff_hot      0.11 mV    0.06 mV
=========== ========== ==========

and the 10 nA row stayed within 0.01 mV. A sweep of the wait from 0.3 us to 200 us in the same bench and commit met the 2 mV limit from a 1 us wait on, with at most 1.2 mV there. After 0.3 us the fast-mode error was 2.30 mV at tt and 15.8 mV at ss_cold. From 20 us to 200 us the reads moved by at most 0.3 mV. wake_error is judged with a wait of 500 cycles of the 10 MHz clock (50 us), which also covers the bias lines in slow mode, and WAKE_CYCLES should be no shorter. The remaining error is the 10 pA pixel's own: after a long power-down it sits at its open-circuit voltage, while at the later read it has had one frame since its reset, as in idle_read.

Area
----

The five analog cells, the readout strip and the column macro are drawn, each by one Magic script in layout/ that sources the drawing helpers of layout/draw.tcl, and were checked by DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction in |run|. Area and wiring capacitance (the sum of the extracted capacitors) are signoff's figures, and so are the widths, which the readout cells' and the strip's configurations hold to exactly 50 um. The heights are the cells' boxes.

================= ========== =========== ========= ================== =============================
cell              width (um) height (um) area      wiring capacitance picture
================= ========== =========== ========= ================== =============================
logpv_pixel       25.0       16.0        400 um2   40.0 fF            figures/logpv_pixel.png
logpv_sample_hold 50.0       127.96      6398 um2  473 fF             figures/logpv_sample_hold.png
logpv_fpn         50.0       46.2        2310 um2  240 fF             figures/logpv_fpn.png
logpv_ota         50.0       55.31       2766 um2  392 fF             figures/logpv_ota.png
logpv_bias        50.0       29.8        1490 um2  171 fF             figures/logpv_bias.png
logpv_strip       50.0       229.47      11474 um2 1105 fF            figures/logpv_strip.png
logpv_column      50.0       1301.27     65064 um2 4818 fF            figures/logpv_column.png
================= ========== =========== ========= ================== =============================

Column macro
------------

logpv_column is one macro of 50.0 x 1301.27 um (0.065 mm2). The bias generator stands at its bottom, the readout strip on it, and above a 2 um gap the park row and the 64 pixel rows at a 16 um pitch in x 0 to 25 um, row 0 nearest the strip. Each row has one sky130_fd_sc_hd__inv_1 with a kit tap cell in x 25 to 50 um. One vss metal5 sheet covers the macro, open only over the 65 windows. The macro is 50 um wide as placed alone. In the 16-column array the columns stand at 25 um, with the readouts alternating above and below the pixels and the row drivers at the array's edge, which is not built yet.

The strip stacks logpv_sample_hold on logpv_fpn on logpv_ota, each exactly 50 um wide. Every line that crosses a cell edge runs at a fixed place from the strip's left edge, set in one track plan at the top of layout/logpv_strip.tcl, with 1 um clear at each edge that meets another cell. x runs on metal4 at 47.2 um between two vss shields and crosses no phase line. The bias generator's outputs leave its top edge on the same tracks, and the strip's other lines pass over it to the macro's bottom edge.

Magic writes the macro's LEF (build/layout/logpv_column.lef) beside its GDS: CLASS BLOCK, each pin on its top metal, and everything else one obstruction a layer. The pins stand on the outline's edges, but pd, which stands at its window's edge:

=================================== ======== =========================================================================
pin                                 layer    place (um, from the lower left corner)
=================================== ======== =========================================================================
vdd, phi1, phi2, phi3, vcm, out     metal4   bottom edge, x = 1.6, 3.0, 4.0, 5.0, 23.815, 40.0
iref, fast_q, power_down            metal3   bottom edge, x = 8.0, 9.5, 41.6
vss                                 metal5   the sheet, which covers the macro
col                                 metal3   top edge, x = 0.5
park, sel0 to sel63, rst0 to rst63  metal2   right edge, park at y = 267.87, sel k at 283.87 + 16 k, rst k at 284.87 + 16 k
pd0 to pd63                         metal4   0.6 um pad inside each window's lower edge, x = 20.0, y = 285.8 + 16 k
=================================== ======== =========================================================================

The windows take 64 x 130.8 um2 of the macro's 65,064 um2, a fill factor of 12.9% for the macro and 32.7% over the pixel rows. The long lines (the phases, col, the row lines and the bias lines) were checked with Magic's antenna check on the extracted macro, which found no gate over the kit's ratio. Each phase carries a 0.45 x 0.45 um antenna diode (sky130_fd_pr__diode_pw2nd_05v5) at the macro's bottom.

Light shield
------------

Every drawn cell and level is covered by one metal5 sheet on vss, at least 2 um past every diffusion and poly shape, with via stacks down to the substrate taps. The only openings are the pixels' light windows, each 21.2 x 6.17 um (130.8 um2), which is a fill factor of 32.7% at the 25 x 16 um pitch. A window is marked by a rectangle on the metal5 fill blockage (GDS 117/4), which reads back as no metal. It holds no device, and no metal but the 0.6 x 0.6 um metal4 pad of pd at its lower edge, where the photodiode is attached. It is reserved for the photodiode, which is the bench model in every simulation and is not drawn. The hold nodes of the readout (sig, drk and x), the pixel's transistors and its pd capacitor are dark. ``make shield`` (scripts/light_shield.py, part of ``make check``) flattens each drawn GDS, the strip and the macro included, and fails on any diffusion or poly that is not under the sheet by 2 um, on an opening that is not exactly a marked window, on any count of windows other than one a pixel, and on a sheet that the via stacks do not tie to the substrate taps.

What was not simulated
----------------------

- In the benches of signoff/column.toml the pixel, the strip and the bias generator are each extracted alone, and the five bias lines between the strip and the bias generator and power_down are 10 fF estimates in spice/logpv_readout.spice. The column and power-down benches take logpv_column, which holds the strip and the bias generator with no estimate between them. Only column_read (signoff/logpv_column.toml) runs on the whole extracted macro, at the three corners.
- The row lines and the phases reach the macro from bench sources through kit inverters and buffers taken from their SPICE netlists. The specification's 1 pF on col stands in the benches beside the macro's own wiring.
- The photodiode is a bench model with an ideal photocurrent source. Spectral response, dark current of a drawn diode, light leaking under the shield's edges and optical crosstalk are not modelled.
- Temporal noise is an estimate from .noise at held operating points, at tt only, not a transient noise simulation.
- The supply current ran at tt only. frame_read covers the main function at every corner with four rows.
- Supply rejection, supply and reference noise, power-up, and ESD were not simulated. The reference current and vcm come from bench sources.
- The model's parameters come from the three corners only. The sequencer's flow is a timing and routing check of the block alone, with no placement beside the column.
- The ADC interface was simulated with a bench model of the ADC's switch and capacitor, which has no charge injection, on a 10 pA row driven from sources with the sequencer's row timing.
- The 16-column array with shared bias is not part of this IP.
