.subckt capbank1 VDD VSS TOP BOT RANGE
* UNIT SIZE
* Four sides, set on the extracted core (trim bench's AC, the pole pair of the rational fit) at tt,
* code 32: f_hi / (4 f_lo) - 1 = +0.76%, Q 0.716 high and 0.698 low, f0_lo 1.998 MHz. The ratio's
* offset centres its spread over codes 16, 48 and the trimmed code at the five corners, -0.96%
* (sf_cold_lv_low, code 16) to +0.95% (tt, code 48), as the trim bench reads it with the mean of
* its agreeing fits; Q_hi 0.716 puts the high range's -3 dB point on f0 under its excess poles,
* Q_lo 0.698 keeps the low range's within 1.1% of f0 above its doublets.
.param fixed_side=60.88 switched_side=62.12

* FIXED PART, ALWAYS ON
xcf1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} $ C1 high range

* SWITCHED PART, LOW RANGE
* Switch on the top plates: off, TOP keeps only its junction and overlap capacitance, where a
* bottom-plate switch would also leave the metal3 plate's substrate capacitance on TOP.
xcs1 PLATE BOT sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ 3 units, 3.12x C1_hi: the node parasitics weigh more in the high range
xcs2 PLATE BOT sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ switched unit
xcs3 PLATE BOT sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ switched unit

* RANGE SWITCH
* Both bodies sit on BOT (pfet in its own n-well, nfet in an isolated p-well) so neither
* device has body effect at VCM; R_on is about 21 Ohm at ss_cold, 1.71 V: R_on C_x 0.57 ns there,
* 0.65 ns at fs_hot_lv; the off residual 2.34 to 2.74% of C1_hi over the five corners (AC of the bank).
xmn1 TOP GATE_N PLATE BOT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 160 um, R_on x C_x under 0.7 ns
xmn2 TOP GATE_N PLATE BOT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ nfet finger 2
xmn3 TOP GATE_N PLATE BOT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ nfet finger 3
xmn4 TOP GATE_N PLATE BOT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ nfet finger 4
xmp1 TOP GATE_P PLATE BOT sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um, flattens R_on over corners
xmp2 TOP GATE_P PLATE BOT sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pfet finger 2

* PLATE TIE, HIGH RANGE
xmt PLATE GATE_P BOT BOT sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the floating plate at BOT

* RANGE INVERTERS
xmi1n GATE_N RANGE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first inverter
xmi1p GATE_N RANGE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 160 um of nfet gate
xmi2n GATE_P GATE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second inverter
xmi2p GATE_P GATE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives pfet gates and tie

* WIRE LOAD ESTIMATES
* The kit's MIM model has no bottom-plate capacitance, so the plates' metal3 is counted here.
cw_bot BOT VSS 230f $ wire load estimate: a 61 um and three 62 um metal3 plates to substrate, 12.4 aF/um2 and 41 aF/um edge
cw_plate PLATE BOT 25f $ wire load estimate: metal4 strap over the three switched units to the switch, 250 um at 0.1 fF/um
cw_top TOP VSS 15f $ wire load estimate: fixed unit to the switch and the pin, 100 um at 0.15 fF/um
.ends capbank1
