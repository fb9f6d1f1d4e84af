psrr: whole filter, AC ripple on VDD to v(OUT, VCM), code 32, low range, then the high range
* The post step prints the gain v(OUT, VCM) / v(VDD) in dB: a negative number, the rejection with
* its sign; the worst is the largest gain (least rejection) from 1 kHz to 300 MHz.
.include ip/sikquad.spice
.include benches/fixture.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY WITH RIPPLE AND PINS: code 32 (T5 on VDD, so it ripples with it), RANGE low until altered;
* high, RANGE ripples with VDD too, as a pin driven from the same supply does
vdd VDD 0 dc {vdd} ac 1
vrange RANGE 0 dc 0 ac 0
xdut VDD 0 IN IOUT OUT VCM RANGE VDD 0 0 0 0 0 sikquad

* IDLE NORTON SOURCE AND ADC LOAD
xsource IN VCM 0 source_impedance
vmeas IOUT OUT 0
xadc OUT VCM adc_capacitor

.control
save v(vdd) v(out) v(vcm)
op
let range_high = v(vdd)
set range_high = $&range_high

* LOW RANGE
ac dec 40 1k 300meg
wrdata psrr_ac.txt real(v(out)-v(vcm)) imag(v(out)-v(vcm)) real(v(vdd)) imag(v(vdd))

* HIGH RANGE
alter vrange dc = $range_high
alter vrange acmag = 1
ac dec 40 1k 300meg
wrdata psrr_ac_hi.txt real(v(out)-v(vcm)) imag(v(out)-v(vcm)) real(v(vdd)) imag(v(vdd))
.endc
.end
