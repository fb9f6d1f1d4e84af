.subckt trim_mirror VDD VSS VBN VBP T0 T1 T2 T3 T4 T5 P1 N1 P2 N2 P3 N3
* VBN is not used: both sides are derived from VBP so that P and N share one current

* N REFERENCE
* two VBP copies give 11.2 uA into 32 units, 0.35 uA a unit
* reference units = (N0 + 32) x 10 uA / 16 uA, so they change with N0
xfeed1a gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ VBP reference copy in its unit finger, 9 of its 8: 12% over the bias to centre f0
xfeed1b gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1c gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1d gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1e gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1f gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1g gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1h gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1i gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed2a gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ VBP reference copy in its unit finger, 9 of its 8: 12% over the bias to centre f0
xfeed2b gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2c gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2d gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2e gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2f gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2g gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2h gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2i gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xcasr gate_cn gate_cn gate_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the density of xcasc
xnref32 gate_n gate_n VSS trim_mirror_n32 $ reference diode, 32 units

* P REFERENCE
* the cascoded copy sits near the N pin voltage, so P matches N there
xncopy32 copy gate_n VSS trim_mirror_n32 $ 32 unit copy
xcasc gate_p gate_cn copy VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds copy near the N pin voltage
xpref32 gate_p gate_p VDD trim_mirror_p32 $ reference diode, 32 units

* GATE BUS FILTERS
* with the output gates (about 24 pF p side, 9 pF n side) each R puts a pole near
* 1.5 MHz on its bus; 30 and 15 kOhm left the ss_cold start-up at 12 us
xrfn gate_n gate_nf VSS sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 10 kOhm
xrfp gate_p gate_pf VSS sky130_fd_pr__res_high_po w=0.35 l=5.1 $ 5 kOhm

* BIT INVERTERS AND GATE LINES
* an off bit ties its p line to VDD and its n line to VSS
xinvp0 bit_b0 T0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn0 bit_b0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp0 gate_p0 bit_b0 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage into the bus
xoffp0 gate_p0 T0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn0 gate_n0 T0 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn0 gate_n0 bit_b0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp1 bit_b1 T1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn1 bit_b1 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp1 gate_p1 bit_b1 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage into the bus
xoffp1 gate_p1 T1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn1 gate_n1 T1 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn1 gate_n1 bit_b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp2 bit_b2 T2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn2 bit_b2 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp2 gate_p2 bit_b2 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage into the bus
xoffp2 gate_p2 T2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn2 gate_n2 T2 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn2 gate_n2 bit_b2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp3 bit_b3 T3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn3 bit_b3 T3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp3 gate_p3 bit_b3 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage into the bus
xoffp3 gate_p3 T3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn3 gate_n3 T3 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn3 gate_n3 bit_b3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp4 bit_b4 T4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn4 bit_b4 T4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp4 gate_p4 bit_b4 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage into the bus
xoffp4 gate_p4 T4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn4 gate_n4 T4 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn4 gate_n4 bit_b4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp5 bit_b5 T5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn5 bit_b5 T5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp5 gate_p5 bit_b5 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage into the bus
xoffp5 gate_p5 T5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn5 gate_n5 T5 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn5 gate_n5 bit_b5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off

* OUTPUTS 1
* base of N0 = 19 units: x16 + x2 + x1, edit both sides together
xpbase16_1 P1 gate_pf VDD trim_mirror_p16 $ base
xpbase2_1 P1 gate_pf VDD trim_mirror_p2 $ base
xpbase1_1 P1 gate_pf VDD trim_mirror_p1 $ base
xpbit0_1 P1 gate_p0 VDD trim_mirror_p1 $ bit 0
xpbit1_1 P1 gate_p1 VDD trim_mirror_p2 $ bit 1
xpbit2_1 P1 gate_p2 VDD trim_mirror_p4 $ bit 2
xpbit3_1 P1 gate_p3 VDD trim_mirror_p8 $ bit 3
xpbit4_1 P1 gate_p4 VDD trim_mirror_p16 $ bit 4
xpbit5_1 P1 gate_p5 VDD trim_mirror_p32 $ bit 5
xnbase16_1 N1 gate_nf VSS trim_mirror_n16 $ base
xnbase2_1 N1 gate_nf VSS trim_mirror_n2 $ base
xnbase1_1 N1 gate_nf VSS trim_mirror_n1 $ base
xnbit0_1 N1 gate_n0 VSS trim_mirror_n1 $ bit 0
xnbit1_1 N1 gate_n1 VSS trim_mirror_n2 $ bit 1
xnbit2_1 N1 gate_n2 VSS trim_mirror_n4 $ bit 2
xnbit3_1 N1 gate_n3 VSS trim_mirror_n8 $ bit 3
xnbit4_1 N1 gate_n4 VSS trim_mirror_n16 $ bit 4
xnbit5_1 N1 gate_n5 VSS trim_mirror_n32 $ bit 5

* OUTPUTS 2
* base of N0 = 19 units: x16 + x2 + x1, edit both sides together
xpbase16_2 P2 gate_pf VDD trim_mirror_p16 $ base
xpbase2_2 P2 gate_pf VDD trim_mirror_p2 $ base
xpbase1_2 P2 gate_pf VDD trim_mirror_p1 $ base
xpbit0_2 P2 gate_p0 VDD trim_mirror_p1 $ bit 0
xpbit1_2 P2 gate_p1 VDD trim_mirror_p2 $ bit 1
xpbit2_2 P2 gate_p2 VDD trim_mirror_p4 $ bit 2
xpbit3_2 P2 gate_p3 VDD trim_mirror_p8 $ bit 3
xpbit4_2 P2 gate_p4 VDD trim_mirror_p16 $ bit 4
xpbit5_2 P2 gate_p5 VDD trim_mirror_p32 $ bit 5
xnbase16_2 N2 gate_nf VSS trim_mirror_n16 $ base
xnbase2_2 N2 gate_nf VSS trim_mirror_n2 $ base
xnbase1_2 N2 gate_nf VSS trim_mirror_n1 $ base
xnbit0_2 N2 gate_n0 VSS trim_mirror_n1 $ bit 0
xnbit1_2 N2 gate_n1 VSS trim_mirror_n2 $ bit 1
xnbit2_2 N2 gate_n2 VSS trim_mirror_n4 $ bit 2
xnbit3_2 N2 gate_n3 VSS trim_mirror_n8 $ bit 3
xnbit4_2 N2 gate_n4 VSS trim_mirror_n16 $ bit 4
xnbit5_2 N2 gate_n5 VSS trim_mirror_n32 $ bit 5

* OUTPUTS 3
* base of N0 = 19 units: x16 + x2 + x1, edit both sides together
xpbase16_3 P3 gate_pf VDD trim_mirror_p16 $ base
xpbase2_3 P3 gate_pf VDD trim_mirror_p2 $ base
xpbase1_3 P3 gate_pf VDD trim_mirror_p1 $ base
xpbit0_3 P3 gate_p0 VDD trim_mirror_p1 $ bit 0
xpbit1_3 P3 gate_p1 VDD trim_mirror_p2 $ bit 1
xpbit2_3 P3 gate_p2 VDD trim_mirror_p4 $ bit 2
xpbit3_3 P3 gate_p3 VDD trim_mirror_p8 $ bit 3
xpbit4_3 P3 gate_p4 VDD trim_mirror_p16 $ bit 4
xpbit5_3 P3 gate_p5 VDD trim_mirror_p32 $ bit 5
xnbase16_3 N3 gate_nf VSS trim_mirror_n16 $ base
xnbase2_3 N3 gate_nf VSS trim_mirror_n2 $ base
xnbase1_3 N3 gate_nf VSS trim_mirror_n1 $ base
xnbit0_3 N3 gate_n0 VSS trim_mirror_n1 $ bit 0
xnbit1_3 N3 gate_n1 VSS trim_mirror_n2 $ bit 1
xnbit2_3 N3 gate_n2 VSS trim_mirror_n4 $ bit 2
xnbit3_3 N3 gate_n3 VSS trim_mirror_n8 $ bit 3
xnbit4_3 N3 gate_n4 VSS trim_mirror_n16 $ bit 4
xnbit5_3 N3 gate_n5 VSS trim_mirror_n32 $ bit 5

.ends trim_mirror

* UNIT DEVICES
* equal instances only: wider kit devices do not scale in weak inversion
.subckt trim_mirror_p1 D G VDD
xm D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/Id 17; w = 4, l = 4 settled 9 us late at sf, -40 C
.ends trim_mirror_p1
.subckt trim_mirror_n1 D G VSS
xm D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ moderate inversion for noise
.ends trim_mirror_n1
.subckt trim_mirror_p2 D G VDD
xa D G VDD trim_mirror_p1
xb D G VDD trim_mirror_p1
.ends trim_mirror_p2
.subckt trim_mirror_p4 D G VDD
xa D G VDD trim_mirror_p2
xb D G VDD trim_mirror_p2
.ends trim_mirror_p4
.subckt trim_mirror_p8 D G VDD
xa D G VDD trim_mirror_p4
xb D G VDD trim_mirror_p4
.ends trim_mirror_p8
.subckt trim_mirror_p16 D G VDD
xa D G VDD trim_mirror_p8
xb D G VDD trim_mirror_p8
.ends trim_mirror_p16
.subckt trim_mirror_p32 D G VDD
xa D G VDD trim_mirror_p16
xb D G VDD trim_mirror_p16
.ends trim_mirror_p32
.subckt trim_mirror_n2 D G VSS
xa D G VSS trim_mirror_n1
xb D G VSS trim_mirror_n1
.ends trim_mirror_n2
.subckt trim_mirror_n4 D G VSS
xa D G VSS trim_mirror_n2
xb D G VSS trim_mirror_n2
.ends trim_mirror_n4
.subckt trim_mirror_n8 D G VSS
xa D G VSS trim_mirror_n4
xb D G VSS trim_mirror_n4
.ends trim_mirror_n8
.subckt trim_mirror_n16 D G VSS
xa D G VSS trim_mirror_n8
xb D G VSS trim_mirror_n8
.ends trim_mirror_n16
.subckt trim_mirror_n32 D G VSS
xa D G VSS trim_mirror_n16
xb D G VSS trim_mirror_n16
.ends trim_mirror_n32
