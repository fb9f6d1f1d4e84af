stability: vcm_amp loop gain and VCM impedance with the whole filter as its load, code 32, both ranges
.include ip/sikquad_core.spice
.include benches/fixture.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY
vdd VDD 0 dc {vdd} ac 0

* LOW RANGE
xbias_lo VDD 0 vbn_lo vbp_lo bias
xtrim_lo VDD 0 vbn_lo vbp_lo 0 0 0 0 0 VDD p1_lo n1_lo p2_lo n2_lo p3_lo n3_lo trim_mirror
xref_lo VDD 0 ref_lo vref_div
xamp_lo VDD 0 vbn_lo ref_lo inn_lo vcm_lo vcm_amp
* Middlebrook probe: 0 V source as injector and ammeter, x side on INN
vprobe_lo inn_lo vcm_lo dc 0 ac 1
iprobe_lo 0 inn_lo dc 0 ac 0
* impedance test current into VCM, loop closed
izvcm_lo 0 vcm_lo dc 0 ac 0
xcore_lo VDD 0 in_lo iout_lo out_lo vcm_lo 0 vbn_lo vbp_lo p1_lo n1_lo p2_lo n2_lo p3_lo n3_lo sikquad_core
xsource_lo in_lo vcm_lo 0 source_impedance
vmeas_lo iout_lo out_lo 0
xadc_lo out_lo vcm_lo adc_capacitor

* HIGH RANGE
xbias_hi VDD 0 vbn_hi vbp_hi bias
xtrim_hi VDD 0 vbn_hi vbp_hi 0 0 0 0 0 VDD p1_hi n1_hi p2_hi n2_hi p3_hi n3_hi trim_mirror
xref_hi VDD 0 ref_hi vref_div
xamp_hi VDD 0 vbn_hi ref_hi inn_hi vcm_hi vcm_amp
vprobe_hi inn_hi vcm_hi dc 0 ac 1
iprobe_hi 0 inn_hi dc 0 ac 0
izvcm_hi 0 vcm_hi dc 0 ac 0
xcore_hi VDD 0 in_hi iout_hi out_hi vcm_hi VDD vbn_hi vbp_hi p1_hi n1_hi p2_hi n2_hi p3_hi n3_hi sikquad_core
xsource_hi in_hi vcm_hi 0 source_impedance
vmeas_hi iout_hi out_hi 0
xadc_hi out_hi vcm_hi adc_capacitor

.control
save v(inn_lo) v(vcm_lo) i(vprobe_lo) v(inn_hi) v(vcm_hi) i(vprobe_hi) i(vdd)
op
let idd_op = -i(vdd)
echo "idd_op = $&idd_op"

* VOLTAGE INJECTION
ac dec 40 1e2 1e9
let tv_lo = -v(vcm_lo)/v(inn_lo)
let tv_hi = -v(vcm_hi)/v(inn_hi)

* CURRENT INJECTION
alter vprobe_lo acmag=0
alter vprobe_hi acmag=0
alter iprobe_lo acmag=1
alter iprobe_hi acmag=1
ac dec 40 1e2 1e9
let iy_lo = -i(vprobe_lo)
let iy_hi = -i(vprobe_hi)
let ti_lo = -iy_lo/(1 + iy_lo)
let ti_hi = -iy_hi/(1 + iy_hi)

* LOOP GAIN
let t_lo = (ac1.tv_lo*ti_lo - 1)/(ac1.tv_lo + ti_lo + 2)
let t_hi = (ac1.tv_hi*ti_hi - 1)/(ac1.tv_hi + ti_hi + 2)
wrdata stability.txt real(t_lo) imag(t_lo) real(t_hi) imag(t_hi)

* VCM IMPEDANCE: 1 A into VCM, so v(VCM) reads Z
alter iprobe_lo acmag=0
alter iprobe_hi acmag=0
alter izvcm_lo acmag=1
alter izvcm_hi acmag=1
ac dec 40 1e2 1e9
wrdata zvcm.txt real(v(vcm_lo)) imag(v(vcm_lo)) real(v(vcm_hi)) imag(v(vcm_hi))
.endc
.end
