margins: one cccii at rest and at both 50 uA peaks, V_DS - V_DSAT of every device, codes 32 and 63
.include benches/fixture.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY; BIAS, TRIM MIRROR AND SIGNAL GROUND AT CODE 32 (T5 HIGH) UNTIL ALTERED
vdd VDD 0 {vdd}
vt5 T5 0 {vdd}
vt4 T4 0 0
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
xrig VDD VCM VBN VBP P1 N1 X2 X2 T5 T4 T3 T2 T1 T0 conveyor_rig

* CONVEYOR UNDER TEST: X from the Norton source, Z into the output load
xdut VDD 0 VCM X Z P1 N1 VBN VBP cccii
iin VCM X dc 0
xsource X VCM 0 source_impedance
xload Z VCM 0 rload
xadc Z VCM adc_capacitor

.control
op
let vdd_value = v(VDD)
set vdd_value = $&vdd_value
save all @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm4a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm4a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm7a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm7a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm8a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm8a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm9a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm9a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm10a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm10a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm15a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm15a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm17a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm17a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm18a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm18a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm19a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm19a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm20a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm20a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm30a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm30a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm31a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm31a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* X CURRENT -50, 0 AND +50 uA, CODE 32
dc iin -50u 50u 50u
wrdata margins_c32.txt v(X)-v(VCM) v(VDD)-v(P1) v(N1) @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm4a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm4a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm7a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm7a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm8a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm8a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm9a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm9a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm10a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm10a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm15a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm15a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm17a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm17a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm18a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm18a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm19a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm19a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm20a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm20a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm30a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm30a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm31a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm31a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* CODE 63
alter vt4 dc = $vdd_value
alter vt3 dc = $vdd_value
alter vt2 dc = $vdd_value
alter vt1 dc = $vdd_value
alter vt0 dc = $vdd_value
dc iin -50u 50u 50u
wrdata margins_c63.txt v(X)-v(VCM) v(VDD)-v(P1) v(N1) @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm4a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm4a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm7a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm7a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm8a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm8a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm9a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm9a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm10a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm10a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm15a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm15a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm17a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm17a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm18a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm18a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm19a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm19a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm20a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm20a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm30a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm30a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm31a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm31a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end
