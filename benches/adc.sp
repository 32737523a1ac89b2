adc: a 10 pA row sampled in its valid window by a microcontroller's SAR ADC, against the same read with no ADC
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

.options reltol=1e-4
.param vdd=1.8 vcm=0.9 iref=100n fast=1 last=0 adc=1
.param grid={fast > 0.5 ? 10n : 50n}

* sampling capacitance and times of the datasheet's ADC interface; the last row of a frame needs longer
.param csample=4p
.param tsample={fast > 0.5 ? (last > 0.5 ? 2.2u : 1.4u) : (last > 0.5 ? 16u : 11u)}

.include adc_column.spice

* the ADC holds its capacitor's voltage as the switch opens, which must be inside the window
.param thold={tsample_on + tsample + tswitch}
.param tgrid_off={thold + 100n}
.csparam thold={thold}
.csparam tstop={min(thold + 100n, tclose)}

.control
set num_threads=1
save v(out) v(held)
tran 100n $&tstop 0 2u
meas tran held_v find v(held) at=$&thold
alterparam adc=0
reset
tran 100n $&tstop 0 2u
meas tran reference_v find v(out) at=$&thold
let error_mv = (tran1.held_v - reference_v) * 1000
print reference_v error_mv
rusage time
.endc
.end
