trim_step: I0 at codes 31 and 32 on the real bias, each output into a conveyor
.include ip/bias.spice
.include ip/cccii.spice
.include ip/vref_div.spice
.include ip/vcm_amp.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY RAMP; BITS AT THE RAILS: code 31 until 30 us, then code 32
vdd VDD 0 pwl(0 0 10u {vdd})
vt0 T0 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0)
vt1 T1 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0)
vt2 T2 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0)
vt3 T3 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0)
vt4 T4 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0)
vt5 T5 0 pwl(0 0 30u 0 30.1u {vdd})

* BIAS, TRIM MIRROR, SIGNAL GROUND
xbias VDD 0 VBN VBP bias
xtrim VDD 0 VBN VBP T0 T1 T2 T3 T4 T5 P1 N1 P2 N2 P3 N3 trim_mirror
xref VDD 0 REF vref_div
xvcm VDD 0 VBN REF VCM VCM vcm_amp

* LOADS: three conveyors, Y on VCM, X into an Rx-like resistor, Z on VCM; ammeters in I0
vp1 P1 P1M 0
vn1 N1M N1 0
vp2 P2 P2M 0
vn2 N2M N2 0
vp3 P3 P3M 0
vn3 N3M N3 0
xcc_1 VDD 0 VCM X1 VCM P1M N1M VBN VBP cccii
xcc_2 VDD 0 VCM X2 VCM P2M N2M VBN VBP cccii
xcc_3 VDD 0 VCM X3 VCM P3M N3M VBN VBP cccii
xr1 X1 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm
xr2 X2 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm
xr3 X3 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm

* gear: trapezoidal steps read the ammeters up to 1% wrong
.option method=gear reltol=1e-5
.control
tran 20n 50u
meas tran a_p1 avg i(vp1) from=25u to=30u
meas tran a_n1 avg i(vn1) from=25u to=30u
meas tran a_p2 avg i(vp2) from=25u to=30u
meas tran a_n2 avg i(vn2) from=25u to=30u
meas tran a_p3 avg i(vp3) from=25u to=30u
meas tran a_n3 avg i(vn3) from=25u to=30u
meas tran b_p1 avg i(vp1) from=45u to=50u
meas tran b_n1 avg i(vn1) from=45u to=50u
meas tran b_p2 avg i(vp2) from=45u to=50u
meas tran b_n2 avg i(vn2) from=45u to=50u
meas tran b_p3 avg i(vp3) from=45u to=50u
meas tran b_n3 avg i(vn3) from=45u to=50u
let s_p1 = 100 * (b_p1 - a_p1) / a_p1
let s_n1 = 100 * (b_n1 - a_n1) / a_n1
let s_p2 = 100 * (b_p2 - a_p2) / a_p2
let s_n2 = 100 * (b_n2 - a_n2) / a_n2
let s_p3 = 100 * (b_p3 - a_p3) / a_p3
let s_n3 = 100 * (b_n3 - a_n3) / a_n3
let i31 = 1e6 * a_p1
echo "i0_code31_ua = $&i31"
echo "step_pct = $&s_p1"
echo "step_pct = $&s_n1"
echo "step_pct = $&s_p2"
echo "step_pct = $&s_n2"
echo "step_pct = $&s_p3"
echo "step_pct = $&s_n3"
.endc
.end
