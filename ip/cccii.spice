.subckt cccii VDD VSS Y X Z I0P I0N VBN VBP
* One instance a drawn finger: the extraction simulates each finger in its own model bin.
* Mirror copies take their reference's finger: VBP copies w = 0.75, l = 2 (the bias's VBP
* reference is eight of them) and VBN copies w = 0.5, l = 2 (its VBN reference is four).

* TRANSLINEAR LOOP
* Mixed translinear loop of 'High-performance Second-Generation Controlled Current Conveyor
* CCCII and High Frequency Applications', section II. Bodies are tied to sources for headroom.
* The copies are drawn at their diodes' width: their drains follow Y (TOP BIAS, BOTTOM BIAS),
* so their V_DS no longer moves with the supply; they sit a fixed step below the diodes' V_GS,
* what the shunts' headroom at 1.71 V leaves.
* Moderate inversion, l = 0.7 (n) and 0.35 (p): Rx holds at 1.11x the I0 of the weak-inversion
* loop. In weak inversion i_x = 2 I0 sinh(v / n U_T), and cc_b's X swing at the 50 uA peak gave
* up to 1.07% THD at the low codes that -40 C with passives low trims to. Deeper in strong
* inversion (l = 1.0 and 0.45, 1.22x I0) the n and p halves' gm/Id part at sf and HD2 grows;
* p at l = 0.35, the stronger half, holds HD2 lowest at sf, -40 C.
* Each diode is drawn as two mirrored halves in wells Y | X X | Y, each copy in the middle well.
xm1a I0P I0P Y Y sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ n diode, moderate inversion; two fingers a Y well
xm1b I0P I0P Y Y sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ finger of xm1
xm1c I0P I0P Y Y sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ finger of xm1
xm1d I0P I0P Y Y sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ finger of xm1
xm2a top_in I0P X X sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ copy of xm1
xm2b top_in I0P X X sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ finger of xm2
xm2c top_in I0P X X sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ finger of xm2
xm2d top_in I0P X X sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ finger of xm2
xm3a I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ p diode, W/L 6x the n side's; l = 0.35 gave the least HD2 at sf, -40 C (doc/failures.md); four fingers a Y well
xm3b I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm3
xm3c I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm3
xm3d I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm3
xm3e I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm3
xm3f I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm3
xm3g I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm3
xm3h I0N I0N Y Y sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm3
xm4a bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ copy of xm3
xm4b bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm4
xm4c bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm4
xm4d bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm4
xm4e bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm4
xm4f bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm4
xm4g bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm4
xm4h bottom_in I0N X X sky130_fd_pr__pfet_01v8_lvt w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ finger of xm4

* BOTTOM FVF MIRROR
* No input cascode: the shunt drain is the FVF input, so its V_DS is the bias below and not
* what a cascode leaves of V_GS. The loop device xm4 gives up the headroom.
xm5a bottom_in bottom_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt, gm/Id 5 for noise, 56 uA peak
xm5b bottom_in bottom_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finger of xm5
xm7a bottom_gate bottom_follow bottom_in VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ follower, weak inversion; xm12's finger
xm7b bottom_gate bottom_follow bottom_in VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ finger of xm7
xm7c bottom_gate bottom_follow bottom_in VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ finger of xm7
xm7d bottom_gate bottom_follow bottom_in VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ finger of xm7
xm7e bottom_gate bottom_follow bottom_in VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ finger of xm7
xm8a bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ I_B 8 uA at tt: 13 VBP unit fingers
xm8b bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8c bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8d bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8e bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8f bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8g bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8h bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8i bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8j bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8k bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8l bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8m bottom_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm9a bottom_out bottom_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xm5
xm9b bottom_out bottom_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finger of xm9
* Its gate is the follower's and it is wide, so the copy's V_DS stays near the shunt's.
xm10a Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode, weak inversion
xm10b Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10c Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10d Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10e Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10f Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10g Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10h Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10i Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10j Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10k Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10l Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10m Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10n Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10o Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10p Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10q Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10r Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10s Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xm10t Z bottom_follow bottom_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm10
xc1 bottom_gate VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ loop compensation

* BOTTOM BIAS
* bottom_in = bottom_follow - V_GS(xm7) = Y - V_GS(xm14) + I R: the replica cancels the
* follower's V_GS and xm14 follows Y, so V_DS of xm4 is V_GS(xm14) - I R at every supply.
* An nfet follows the n shunt's need: at fs, 1.71 V, 85 C xm5 needs 0.63 V at the 50 uA peak.
xm11a bottom_follow VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ bias 3.1 uA: 5 VBP unit fingers, few for supply current
xm11b bottom_follow VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm11
xm11c bottom_follow VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm11
xm11d bottom_follow VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm11
xm11e bottom_follow VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm11
xm12a bottom_follow bottom_follow bottom_rep VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ replica of xm7, its finger and current density
xm12b bottom_follow bottom_follow bottom_rep VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ finger of xm12
* Drawn as four segments; each extra pair of heads is worth 1 um of body, so 4 x (l/4 - 0.75).
xr1a bottom_rep r1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=17.65 $ V_DS of xm4 below V_GS of xm14; as 73.6 um in one piece
xr1b r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=17.65 $ segment of xr1
xr1c r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=17.65 $ segment of xr1
xr1d r1_3 bottom_y VSS sky130_fd_pr__res_high_po w=0.35 l=17.65 $ segment of xr1
xm14 VDD Y bottom_y bottom_y sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower of Y, body at source
xm16a bottom_y VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA: replica 3.1, follower 1.9; 4 VBN unit fingers
xm16b bottom_y VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm16
xm16c bottom_y VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm16
xm16d bottom_y VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm16
xm13a VSS bottom_follow VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ decoupling
xm13b VSS bottom_follow VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger of xm13

* TOP FVF MIRROR
* The pfet shunt's V_SG is too small at ff and 85 C to hold both its own V_DS and the
* follower's, so the follower drain sits a level shift below the shunt gate. A resistor
* shift (not a source follower) is used because it does not grow at -40 C, where the shunt
* already needs 1 V of V_SG at the peak.
xm15a top_in top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt, gm/Id 8.5 for noise, 58 uA peak
xm15b top_in top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm15
xm15c top_in top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm15
xm15d top_in top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm15
xm17a top_shift top_follow top_in VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ follower, weak inversion
xm17b top_shift top_follow top_in VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger of xm17
xm17c top_shift top_follow top_in VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger of xm17
xm17d top_shift top_follow top_in VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger of xm17
xm17e top_shift top_follow top_in VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger of xm17
xm18a top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I_B 8 uA at tt: 6 VBN unit fingers
xm18b top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm18
xm18c top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm18
xm18d top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm18
xm18e top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm18
xm18f top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm18
xm19a top_out top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xm15
xm19b top_out top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm19
xm19c top_out top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm19
xm19d top_out top_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of xm19
* Wide, so its V_SG moves little with the output current and the copy's V_SD tracks the shunt's.
xm20a Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ output cascode
xm20b Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20c Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20d Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20e Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20f Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20g Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20h Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20i Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20j Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20k Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20l Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20m Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20n Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20o Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20p Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20q Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20r Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20s Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20t Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20u Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20v Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20w Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20x Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20y Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20z Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20aa Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20ab Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20ac Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20ad Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20ae Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xm20af Z top_follow top_out VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ finger of xm20
xc2 top_shift VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ loop compensation on the high-impedance node

* TOP LEVEL SHIFT
* 4 uA through 94 kOhm: 0.39 V. The MIM bypasses it above 0.8 MHz so the loop sees no pole.
* Its current enters the follower's drain, so it is kept small: its noise reaches Z.
xm30a top_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ shift current 4 uA: 7 VBP unit fingers
xm30b top_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm30
xm30c top_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm30
xm30d top_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm30
xm30e top_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm30
xm30f top_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm30
xm30g top_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm30
xr3a top_gate r3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=22.75 $ shift resistor; as 94 um in one piece
xr3b r3_1 r3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=22.75 $ segment of xr3
xr3c r3_2 r3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=22.75 $ segment of xr3
xr3d r3_3 top_shift VSS sky130_fd_pr__res_high_po w=0.35 l=22.75 $ segment of xr3
xc4 top_gate top_shift sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF bypass
xm31a top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ returns the shift current: 3 VBN unit fingers
xm31b top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm31
xm31c top_shift VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm31

* TOP BIAS
* top_in = top_follow + V_SG(xm17) = top_hi + V_SG(xm17) - V_SG(xm25) = top_hi, and
* top_hi = top_rep + I R = I0P - V_GS(xm22) + I R: V_DS of xm2 is V_GS(xm1) - V_GS(xm22) + I R,
* set against Y through the n diode's gate, not VDD, and free of the followers' V_SG, which
* falls with temperature. I is a VBP copy less a VBN copy, both set by R_B, so I R follows
* R over R_B rather than a threshold.
xm24a top_hi VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 3.75 uA into the shift and the replica: 6 VBP unit fingers
xm24b top_hi VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm24
xm24c top_hi VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm24
xm24d top_hi VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm24
xm24e top_hi VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm24
xm24f top_hi VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm24
xr2a top_hi r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=24.25 $ 2.5 uA: the step I R of V_DS of xm2; as 100 um in one piece
xr2b r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=24.25 $ segment of xr2
xr2c r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=24.25 $ segment of xr2
xr2d r2_3 top_rep VSS sky130_fd_pr__res_high_po w=0.35 l=24.25 $ segment of xr2
xm25 top_follow top_follow top_hi VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of xm17, its finger, near its density at 1.25 uA
xm26 top_follow VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the replica's 1.25 uA: 1 VBN unit finger
xm22 VDD I0P top_rep top_rep sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower of I0P, body at source, 1.25 uA
xm21a top_rep VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3.75 uA: the shift's 2.5 and the follower's 1.25; 3 VBN unit fingers
xm21b top_rep VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm21
xm21c top_rep VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm21
xm23a VDD top_follow VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ decoupling
xm23b VDD top_follow VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger of xm23

.ends cccii
