startup: whole filter from a 10 us supply ramp, I0 of cc_in through two ammeters, and the supply current
.include ip/sikquad_core.spice
.include benches/fixture.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY RAMP AND PINS: code 32, RANGE low
vdd VDD 0 pwl(0 0 10u {vdd})

* BIAS, TRIM AND SIGNAL GROUND AS IN THE TOP LEVEL
xbias VDD 0 VBN VBP bias
xtrim VDD 0 VBN VBP 0 0 0 0 0 VDD P1 N1 P2 N2 P3 N3 trim_mirror
xref VDD 0 REF vref_div
xvcm VDD 0 VBN REF VCM VCM vcm_amp

* FILTER CORE, AMMETERS IN cc_in's I0 LINES
vsource P1 P1M 0
vsink N1M N1 0
xcore VDD 0 IN IOUT OUT VCM 0 VBN VBP P1M N1M P2 N2 P3 N3 sikquad_core

* IDLE SOURCE AND ADC LOAD
xsource IN VCM 0 source_impedance
vmeas IOUT OUT 0
xadc OUT VCM adc_capacitor

* gear and a tight reltol: trapezoidal steps read the ammeters up to 1% wrong
.option method=gear reltol=1e-5
.control
tran 10n 40u
wrdata startup.txt i(vsource) i(vsink) i(vdd)
.endc
.end
