cccii_alpha: current gain i_z / i_x of one conveyor at 100 kHz, on the real bias, trim mirror and signal ground, code 32
.include benches/fixture.spice
.include ip/bias.spice
.include ip/trim_mirror.spice
.include ip/vref_div.spice
.include ip/vcm_amp.spice
.include ip/rload.spice

* SUPPLY, BIAS, SIGNAL GROUND
vdd VDD 0 {vdd}
xbias VDD 0 VBN VBP bias
xtrim VDD 0 VBN VBP 0 0 0 0 0 VDD P1 N1 P2 N2 P3 N3 trim_mirror
xref VDD 0 REF vref_div
xvcm VDD 0 VBN REF VCM VCM vcm_amp

* CONVEYOR UNDER TEST: X from the Norton source, Z into the output load and the ADC capacitor
xdut VDD 0 VCM XM Z P1 N1 VBN VBP cccii
vx X XM 0
iin VCM X dc 0 ac 1
xsource X VCM 0 source_impedance
vz Z ZL 0
xload ZL VCM 0 rload
xadc ZL VCM adc_capacitor

* THE OTHER TRIM OUTPUTS INTO TWO CONVEYORS
xcc_2 VDD 0 VCM VCM2 VCM P2 N2 VBN VBP cccii
xcc_3 VDD 0 VCM VCM3 VCM P3 N3 VBN VBP cccii
xr2 VCM2 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm, an Rx-like X load
xr3 VCM3 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm, an Rx-like X load

.control
ac lin 1 100k 100k
* i(vx) enters X, i(vz) leaves Z
let alpha = real(-i(vz) / i(vx))
echo "alpha = $&alpha"
.endc
.end
