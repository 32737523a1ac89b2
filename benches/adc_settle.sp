adc_settle: the ADC's switch held closed from two cycles into the valid window of a 10 pA row to its end, against the same row with no ADC
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

.options reltol=1e-4
.param vdd=1.8 vcm=0.9 iref=100n fast=1 last=0 adc=1
.param grid={fast > 0.5 ? 10n : 50n}
.param csample=4p

* the switch opens 10 ns before the window closes
.param tsample={last > 0.5 ? (fast > 0.5 ? 10u : 50u) - 2 * tclk - 10n : trow + delay_phi2 - delay_valid - 2 * tclk - 10n}
.include adc_column.spice
.param tgrid_off={tclose}

.csparam close={tclose}
.csparam sample_on_s={tsample_on}

.control
set num_threads=1
* times 5 ms into the run need more than wrdata's eight digits
set numdgt=12
save v(out) v(held)
tran 100n $&close 0 2u
wrdata adc_closed.dat v(held)
alterparam adc=0
reset
tran 100n $&close 0 2u
wrdata adc_reference.dat v(out)
echo sample_on_s = $&sample_on_s
rusage time
.endc
.end
