lpf: whole filter, AC, code 32, low range, then the high range
.include ip/sikquad.spice
.include benches/fixture.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY AND PINS: code 32 (T5 high), RANGE low until altered
vdd VDD 0 {vdd}
vrange RANGE 0 0
xdut VDD 0 IN IOUT OUT VCM RANGE VDD 0 0 0 0 0 sikquad

* NORTON SOURCE AND ADC LOAD
iin VCM IN dc 0 ac 1
xsource IN VCM 0 source_impedance
vmeas IOUT OUT 0
xadc OUT VCM adc_capacitor

.control
op
let idd_op = -i(vdd)
echo "idd_op = $&idd_op"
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
