conveyor: one cccii on the real bias, trim mirror and signal ground, code 32, and its Rx at three supplies
.include benches/fixture.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY; BIAS, TRIM MIRROR AND SIGNAL GROUND AT CODE 32
vdd VDD 0 {vdd}
xrig VDD VCM VBN VBP P1 N1 X2 LOAD2 VDD 0 0 0 0 0 conveyor_rig

* CONVEYOR UNDER TEST: X from the Norton source, Z into the output load; its I0 lines carry cc_a's
* wire-load estimate of sikquad_core (24 fF each): cc_a's Y swings with node B, and the lines follow Y
cw_p1 P1 0 24f
cw_n1 N1 0 24f
vy YS VCM dc 0 ac 0
xdut VDD 0 Y XM Z P1 N1 VBN VBP cccii
vyprobe YS Y 0
vx X XM 0
iin VCM X dc 0 ac 1
xsource X VCM 0 source_impedance
vz Z ZL dc 0 ac 0
xload ZL VCM 0 rload
xadc ZL VCM adc_capacitor

* THE SECOND CONVEYOR'S X, DRIVEN THROUGH AN AMMETER
vx2 LOAD2 X2 0
iin2 VCM LOAD2 dc 0 ac 0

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
* Rx at 100 kHz at the three supplies, code 32 (design review R11)
alter iin2 ac = 0
alter iin ac = 1
alter vdd dc = 1.71
op
ac lin 1 100k 100k
let rx_1v71 = real((v(X)-v(VCM))/i(vx))
echo "rx_ohm_1v71 = $&rx_1v71"
alter vdd dc = 1.80
op
ac lin 1 100k 100k
let rx_1v80 = real((v(X)-v(VCM))/i(vx))
echo "rx_ohm_1v80 = $&rx_1v80"
alter vdd dc = 1.89
op
ac lin 1 100k 100k
let rx_1v89 = real((v(X)-v(VCM))/i(vx))
echo "rx_ohm_1v89 = $&rx_1v89"
.endc
.end
