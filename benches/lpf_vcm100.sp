lpf_vcm100: whole filter, AC, code 32, low range then high range, 100 Ohm in series with the buffer output
.include ip/sikquad_core.spice
.include benches/fixture.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY AND PINS: code 32 (T5 high), RANGE low until altered
vdd VDD 0 {vdd}
vrange RANGE 0 0

* BIAS, TRIM AND SIGNAL GROUND AS IN THE TOP LEVEL, 100 OHM BETWEEN THE BUFFER AND VCM
xbias VDD 0 VBN VBP bias
xtrim VDD 0 VBN VBP 0 0 0 0 0 VDD P1 N1 P2 N2 P3 N3 trim_mirror
xref VDD 0 REF vref_div
xvcm VDD 0 VBN REF VBUF VBUF vcm_amp
xrvcm VBUF VCM 0 sky130_fd_pr__res_high_po w=10 l=2.3 $ about 100 Ohm

* FILTER CORE
xcore VDD 0 IN IOUT OUT VCM RANGE VBN VBP P1 N1 P2 N2 P3 N3 sikquad_core

* NORTON SOURCE AND ADC LOAD
iin VCM IN dc 0 ac 1
xsource IN VCM 0 source_impedance
vmeas IOUT OUT 0
xadc OUT VCM adc_capacitor

.control
op
let range_high = v(vdd)
set range_high = $&range_high

* LOW RANGE
ac dec 40 10k 300meg
wrdata lpf_ac.txt real(i(vmeas)) imag(i(vmeas)) real(v(out)-v(vcm)) imag(v(out)-v(vcm))

* HIGH RANGE
alter vrange dc = $range_high
ac dec 40 10k 300meg
wrdata lpf_ac_hi.txt real(i(vmeas)) imag(i(vmeas)) real(v(out)-v(vcm)) imag(v(out)-v(vcm))
.endc
.end
