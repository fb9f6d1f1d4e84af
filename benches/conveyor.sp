conveyor: one cccii on the real bias, trim mirror and signal ground, code 32
.include benches/fixture.spice

* SUPPLY, BIAS, SIGNAL GROUND
vdd VDD 0 {vdd}
xbias VDD 0 VBN VBP bias
xtrim VDD 0 VBN VBP 0 0 0 0 0 VDD P1 N1 P2 N2 P3 N3 trim_mirror
xref VDD 0 REF vref_div
xvcm VDD 0 VBN REF VCM VCM vcm_amp

* CONVEYOR UNDER TEST: X from the Norton source, Z into the output load
vy YS VCM dc 0 ac 0
xdut VDD 0 Y XM Z P1 N1 VBN VBP cccii
vyprobe YS Y 0
vx X XM 0
iin VCM X dc 0 ac 1
xsource X VCM 0 source_impedance
vz Z ZL dc 0 ac 0
xload ZL VCM 0 rload
xadc ZL VCM adc_capacitor

* THE OTHER TWO TRIM OUTPUTS INTO CONVEYORS; THE SECOND ONE'S X CAN BE DRIVEN
xcc_2 VDD 0 VCM X2 VCM P2 N2 VBN VBP cccii
vx2 VCM2 X2 0
iin2 VCM VCM2 dc 0 ac 0
xcc_3 VDD 0 VCM VCM3 VCM P3 N3 VBN VBP cccii
xr2 VCM2 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm, an Rx-like X load
xr3 VCM3 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm, an Rx-like X load

.control
op
let vds_source = 1000 * (v(VDD) - v(P1))
let vds_sink = 1000 * v(N1)
echo "vds_src_mv = $&vds_source"
echo "vds_src_mv = $&vds_sink"
* X driven: Rx and alpha
ac dec 20 10k 200meg
wrdata conveyor_x.txt real(v(X)-v(VCM)) imag(v(X)-v(VCM)) real(i(vx)) imag(i(vx)) real(i(vz)) imag(i(vz))
* Y driven: beta, ry and cy
alter iin ac = 0
alter vy ac = 1
ac dec 20 10k 200meg
wrdata conveyor_y.txt real(v(X)-v(VCM)) imag(v(X)-v(VCM)) real(i(vyprobe)) imag(i(vyprobe)) real(v(Y)-v(VCM)) imag(v(Y)-v(VCM)) real(i(vx)) imag(i(vx))
* Z driven: rz and cz
alter vy ac = 0
alter vz ac = 1
ac dec 20 10k 200meg
wrdata conveyor_z.txt real(i(vz)) imag(i(vz)) real(v(Z)-v(VCM)) imag(v(Z)-v(VCM))
* X of the second conveyor driven: its Rx, for the split of Rx mismatch into common and own parts
alter vz ac = 0
alter iin2 ac = 1
ac dec 20 10k 200meg
wrdata conveyor_x2.txt real(v(X2)-v(VCM)) imag(v(X2)-v(VCM)) real(i(vx2)) imag(i(vx2))
.endc
.end
