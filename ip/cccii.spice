.subckt cccii VDD VSS Y X Z I0P I0N VBN VBP
* TRANSLINEAR LOOP
* Mixed translinear loop of 'High-performance Second-Generation Controlled Current Conveyor
* CCCII and High Frequency Applications', section II. Bodies are tied to sources for headroom.
* The copies are 1.5% narrower than the diodes: their drains sit 0.4 V higher, and DIBL at
* l = 0.35 would otherwise raise the loop current and lower Rx by 10%.
xm1 I0P I0P Y Y sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ n diode, gm/Id 21 at 16 uA
xm2 top_in I0P X X sky130_fd_pr__nfet_01v8_lvt w=13.8 l=0.35 ad=4.002 as=4.002 pd=28.18 ps=28.18 $ copy of xm1
xm3 I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=42 l=0.35 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ p diode, gm/Id 15 at 16 uA
xm4 bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=41.4 l=0.35 ad=12.006 as=12.006 pd=83.38 ps=83.38 $ copy of xm3

* BOTTOM FVF MIRROR
* No input cascode: the shunt drain is the FVF input, so its V_DS is the bias below and not
* what a cascode leaves of V_GS. The loop device xm4 gives up the headroom.
xm5 bottom_in bottom_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shunt, gm/Id 5 for noise, 56 uA peak
xm7 bottom_gate bottom_follow bottom_in VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, weak inversion
xm8 bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ I_B 8 uA at tt
xm9 bottom_out bottom_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xm5
* Its gate is the follower's and it is wide, so the copy's V_DS stays near the shunt's.
xm10 Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ output cascode, weak inversion
xc1 bottom_gate VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ loop compensation

* BOTTOM BIAS
* bottom_in = bottom_follow - V_GS(xm7) = I R: the replica cancels the follower's V_GS,
* so the shunt V_DS is 0.53 V at tt, 0.41 V at ss_cold and 0.66 V at ff_hot.
xm11 bottom_follow VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bias 5 uA
xm12 bottom_follow bottom_follow bottom_rep VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ replica of xm7, its current density
xr1 bottom_rep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ sets V_DS of xm5
xm13 VSS bottom_follow VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ decoupling

* TOP FVF MIRROR
* The pfet shunt's V_SG is too small at ff and 85 C to hold both its own V_DS and the
* follower's, so the follower drain sits a level shift below the shunt gate. A resistor
* shift (not a source follower) is used because it does not grow at -40 C, where the shunt
* already needs 1 V of V_SG at the peak.
xm15 top_in top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ shunt, gm/Id 8.5 for noise, 58 uA peak
xm17 top_shift top_follow top_in VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ follower, weak inversion
xm18 top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.88 l=2 ad=0.8352 as=0.8352 pd=6.34 ps=6.34 $ I_B 8 uA at tt
xm19 top_out top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xm15
* Wide, so its V_SG moves little with the output current and the copy's V_SD tracks the shunt's.
xm20 Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 ad=58 as=58 pd=400.58 ps=400.58 $ output cascode
xc2 top_shift VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ loop compensation on the high-impedance node

* TOP LEVEL SHIFT
* 4 uA through 94 kOhm: 0.39 V. The MIM bypasses it above 0.8 MHz so the loop sees no pole.
* Its current enters the follower's drain, so it is kept small: its noise reaches Z.
xm30 top_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ shift current 4 uA
xr3 top_gate top_shift VSS sky130_fd_pr__res_high_po w=0.35 l=94 $ shift resistor
xc4 top_gate top_shift sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF bypass
xm31 top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.44 l=2 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ returns the shift current

* TOP BIAS
* top_in = top_follow + V_SG(xm17) = VDD - I R, as on the bottom side: 0.52 V of shunt V_SD at tt.
xm21 top_follow VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias 5 uA
xm22 top_follow top_follow top_rep VDD sky130_fd_pr__pfet_01v8_lvt w=18.38 l=0.35 ad=5.3302 as=5.3302 pd=37.34 ps=37.34 $ replica of xm17, its current density
xr2 VDD top_rep VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ sets V_SD of xm15
xm23 VDD top_follow VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ decoupling

.ends cccii
