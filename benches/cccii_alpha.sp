cccii_alpha: current gain i_z / i_x of one conveyor at 100 kHz, on the real bias, trim mirror and signal ground, code 32
.include benches/fixture.spice
.include ip/bias.spice
.include ip/trim_mirror.spice
.include ip/vref_div.spice
.include ip/vcm_amp.spice
.include ip/rload.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY; BIAS, TRIM MIRROR AND SIGNAL GROUND AT CODE 32
vdd VDD 0 {vdd}
xrig VDD VCM VBN VBP P1 N1 X2 X2 VDD 0 0 0 0 0 conveyor_rig

* CONVEYOR UNDER TEST: X from the Norton source, Z into the output load and the ADC capacitor
xdut VDD 0 VCM XM Z P1 N1 VBN VBP cccii
vx X XM 0
iin VCM X dc 0 ac 1
xsource X VCM 0 source_impedance
vz Z ZL 0
xload ZL VCM 0 rload
xadc ZL VCM adc_capacitor

.control
ac lin 1 100k 100k
* i(vx) enters X, i(vz) leaves Z
let alpha = real(-i(vz) / i(vx))
echo "alpha = $&alpha"
.endc
.end
