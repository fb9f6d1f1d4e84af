.subckt bias VDD VSS VBN VBP
* CONSTANT-GM CORE
* m1 and m2 near gm/Id 16 at 5 uA, like the conveyor loop nfets; l = 2 for matching,
* since in weak inversion a 1 mV offset moves I_REF by about 2%
xm1 gate_n gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, W/L 4
xm2a drain_2 gate_n source_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4, finger 1
xm2b drain_2 gate_n source_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4, finger 2
xm2c drain_2 gate_n source_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4, finger 3
xm2d drain_2 gate_n source_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4, finger 4
* R_B sets I_REF = 5 uA at tt
xrb source_2 VSS VSS sky130_fd_pr__res_high_po w=1 l=37.5 $ about 12.5 kOhm
* nmos cascodes hold m2 at the VDS of m1 (l = 0.5 has strong DIBL)
xmc1 gate_c gate_c gate_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode bias diode
xmc2 gate_p gate_c drain_2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x mc1, equal density
* l = 4 mirror; low-voltage cascodes hold m3, m4, m5 and m8 at one V_SD, VDD - vpc - V_SG
* of a cascode (0.24 V at tt, 0.17 V at ss_cold), which gate_c leaves room for at 1.71 V
xm3 drain_3 gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 mirror
xmcp3 gate_c vpc drain_3 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ cascode, l = 2 for low DIBL, weak inversion for headroom
xm4 drain_4 gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror diode, through xmcp4
xmcp4 gate_p vpc drain_4 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ cascode, as xmcp3

* CASCODE BIAS
* trim_mirror makes the same voltage with the same devices for its VBP copies
xpb vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ V_SG = V_SD of the copies + V_SG of a cascode
xpbn vpc gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=2 ad=0.464 as=0.464 pd=4.18 ps=4.18 $ m1 / 5, 1 uA for supply current; a bias, so not m1's finger
* xpbn carries nothing while the core is off: vpc follows gate_p down while ms1 kicks
xms4 vpc start gate_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode kick

* VBN OUTPUT
xm5 drain_5 gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of m4, at its V_SD
xmcp5 vbn_raw vpc drain_5 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ cascode, as xmcp3
xm6a vbn_raw vbn_raw VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ VBN reference device, four fingers: the copies' unit
xm6b vbn_raw vbn_raw VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm6
xm6c vbn_raw vbn_raw VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm6
xm6d vbn_raw vbn_raw VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm6
* The reference's noise reaches the output through every I_B of the conveyors, so VBN and VBP
* are low-passed near 600 kHz; start-up then settles in 2.5 us at ss_cold.
xrfn vbn_raw VBN VSS sky130_fd_pr__res_high_po w=0.35 l=46 $ about 50 kOhm
xcfn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF

* VBP OUTPUT
* m7 and mc7 copy m1 and mc1 exactly, so m7 sees the VDS of m1
xm7 drain_7 gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of m1
xmc7 vbp_raw gate_c drain_7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of mc1
xm8a drain_8 vbp_raw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ VBP reference device, eight fingers: the copies' unit; through xmcp8
xm8b drain_8 vbp_raw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8c drain_8 vbp_raw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8d drain_8 vbp_raw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8e drain_8 vbp_raw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8f drain_8 vbp_raw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8g drain_8 vbp_raw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xm8h drain_8 vbp_raw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xm8
xmcp8 vbp_raw vpc drain_8 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ cascode, as xmcp3
xrfp vbp_raw VBP VSS sky130_fd_pr__res_high_po w=0.35 l=46 $ about 50 kOhm
xcfp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF

* WIRE LOAD ESTIMATES
cw_vbn VBN VSS 12f $ wire load estimate: xrfn to xcfn and the cell edge, 80 um at 0.15 fF/um
cw_vbp VBP VSS 12f $ wire load estimate: xrfp to xcfp and the cell edge, 80 um at 0.15 fF/um
cw_source_2 source_2 VSS 8f $ wire load estimate: xm2 sources to the far end of xrb, 50 um at 0.15 fF/um

* START-UP
* ms3 charges start while the core is off, ms1 then pulls gate_p down
* once VBN rises ms2 holds start near VSS and ms1 is off
xms1 gate_p start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick device
xms2 start VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks 5 uA, beats ms3
xms3 start VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
.ends bias
