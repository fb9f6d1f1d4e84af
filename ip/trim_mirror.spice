.subckt trim_mirror VDD VSS VBN VBP T0 T1 T2 T3 T4 T5 P1 N1 P2 N2 P3 N3
* both sides' currents come from VBP so that P and N share one current; VBN biases cascodes only

* N REFERENCE
* two VBP copies give 12.5 uA into 32 units, 0.39 uA a unit (nominal ratio 2 x 10/8 of 5 uA)
* reference units = (N0 + 32) x 10 uA / 16 uA, so they change with N0
xfeed1a feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ VBP reference copy in its unit finger, 10 of its 8: I0 for the loop's moderate inversion
xfeed1b feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1c feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1d feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1e feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1f feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1g feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1h feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1i feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed1j feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed1
xfeed2a feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ VBP reference copy in its unit finger, 10 of its 8: I0 for the loop's moderate inversion
xfeed2b feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2c feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2d feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2e feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2f feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2g feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2h feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2i feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
xfeed2j feed_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xfeed2
* a cascode holds the copies at the V_SD of xm8 in bias (0.24 V at tt, 0.17 V at ss_cold),
* where a drain fixed above VSS would leave it to follow VDD
xfcasa gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feed cascode, 96 um in the P unit's finger; l = 1 for low DIBL
xfcasb gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcasc gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcasd gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcase gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcasf gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcasg gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcash gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcasi gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcasj gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcask gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfcasl gate_n feed_bias feed_d VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xfcas
xfb feed_bias feed_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xpb in bias
xfbn feed_bias VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode bias 1 uA
* gate_cn for the copy's cascode xcasc comes from a replica of the reference diode and xcasr at
* their densities, so the feed cascode drains into gate_n: stacked on xcasr (0.6 V with its
* body effect) it left the feed 0.34 V from VDD at fs, 1.71 V, and the feed fell 1.7%
xreppa gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ VBP copy, 2 of its 8 fingers: 1.25 uA, a tenth of the feed
xreppb gate_cn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ finger of xrepp
xcasr gate_cn gate_cn rep_n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger at 1.25 uA: half the density of xcasc, copy's V_DS near the N pins
xrep2 rep_n rep_n VSS trim_mirror_n2 $ replica diode, 3 units at the reference's 0.39 uA a unit
xrep1 rep_n rep_n VSS trim_mirror_n1 $ third unit of the replica
xnref32 gate_n gate_n VSS trim_mirror_n32 $ reference diode, 32 units

* P REFERENCE
* the cascoded copy sits near the N pin voltage, so P matches N there
xncopy32 copy gate_n VSS trim_mirror_n32 $ 32 unit copy
xcasca gate_p gate_cn copy VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds copy near the N pin voltage
xcascb gate_p gate_cn copy VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xcasc
xcascc gate_p gate_cn copy VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xcasc
xcascd gate_p gate_cn copy VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xcasc
xcasce gate_p gate_cn copy VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of xcasc
xpref32 pref_d gate_p VDD trim_mirror_p32 $ reference diode, 32 units, through xprc
xprca gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ cascode: 15 fingers to the outputs' 24 at 32 to 51 units, one density at code 32
xprcb gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprcc gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprcd gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprce gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprcf gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprcg gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprch gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprci gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprcj gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprck gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprcl gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprcm gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprcn gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc
xprco gate_p out_bias pref_d VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xprc

* P OUTPUT CASCODES
* the units sit at the reference's V_SD (VDD - out_bias - V_SG of a cascode: 0.18 V at tt,
* 0.14 V at ss_cold), not at VDD - P, which follows VDD/2 through the conveyor's diode
xpob out_bias out_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ V_SG = unit V_SD + cascode V_SG
xpobn out_bias VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode bias 1 uA
xpc1a P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ output cascode, weak inversion for headroom at code 63; l = 1 for low DIBL
xpc1b P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1c P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1d P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1e P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1f P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1g P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1h P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1i P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1j P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1k P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1l P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1m P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1n P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1o P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1p P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1q P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1r P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1s P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1t P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1u P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1v P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1w P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc1x P1 out_bias p1_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc1
xpc2a P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ output cascode, weak inversion for headroom at code 63; l = 1 for low DIBL
xpc2b P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2c P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2d P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2e P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2f P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2g P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2h P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2i P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2j P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2k P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2l P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2m P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2n P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2o P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2p P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2q P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2r P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2s P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2t P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2u P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2v P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2w P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc2x P2 out_bias p2_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc2
xpc3a P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ output cascode, weak inversion for headroom at code 63; l = 1 for low DIBL
xpc3b P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3c P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3d P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3e P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3f P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3g P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3h P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3i P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3j P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3k P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3l P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3m P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3n P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3o P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3p P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3q P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3r P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3s P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3t P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3u P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3v P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3w P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3
xpc3x P3 out_bias p3_units VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ finger of xpc3

* GATE BUS FILTERS
* with the output gates (about 24 pF p side, 9 pF n side) each R puts a pole near
* 1.5 MHz on its bus; 30 and 15 kOhm left the ss_cold start-up at 12 us
xrfn gate_n gate_nf VSS sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 10 kOhm
xrfp gate_p gate_pf VSS sky130_fd_pr__res_high_po w=0.35 l=5.1 $ 5 kOhm

* BIT INVERTERS AND GATE LINES
* an off bit ties its p line to VDD and its n line to VSS
xinvp0 bit_b0 T0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn0 bit_b0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp0 gate_p0 bit_b0 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage into the bus; w = 4 on every bit, for bit 5's line of 96 unit gates (about 14 pF) at start-up
xoffp0 gate_p0 T0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn0 gate_n0 T0 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn0 gate_n0 bit_b0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp1 bit_b1 T1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn1 bit_b1 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp1 gate_p1 bit_b1 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage into the bus; w = 4 on every bit, for bit 5's line of 96 unit gates (about 14 pF) at start-up
xoffp1 gate_p1 T1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn1 gate_n1 T1 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn1 gate_n1 bit_b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp2 bit_b2 T2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn2 bit_b2 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp2 gate_p2 bit_b2 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage into the bus; w = 4 on every bit, for bit 5's line of 96 unit gates (about 14 pF) at start-up
xoffp2 gate_p2 T2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn2 gate_n2 T2 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn2 gate_n2 bit_b2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp3 bit_b3 T3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn3 bit_b3 T3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp3 gate_p3 bit_b3 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage into the bus; w = 4 on every bit, for bit 5's line of 96 unit gates (about 14 pF) at start-up
xoffp3 gate_p3 T3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn3 gate_n3 T3 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn3 gate_n3 bit_b3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp4 bit_b4 T4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn4 bit_b4 T4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp4 gate_p4 bit_b4 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage into the bus; w = 4 on every bit, for bit 5's line of 96 unit gates (about 14 pF) at start-up
xoffp4 gate_p4 T4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn4 gate_n4 T4 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn4 gate_n4 bit_b4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off
xinvp5 bit_b5 T5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xinvn5 bit_b5 T5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xpassp5 gate_p5 bit_b5 gate_pf VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage into the bus; w = 4 on every bit, for bit 5's line of 96 unit gates (about 14 pF) at start-up
xoffp5 gate_p5 T5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage
xpassn5 gate_n5 T5 gate_nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n line switch
xoffn5 gate_n5 bit_b5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n line off

* OUTPUTS 1
* base of N0 = 19 units: x16 + x2 + x1, edit both sides together
xpbase16_1 p1_units gate_pf VDD trim_mirror_p16 $ base
xpbase2_1 p1_units gate_pf VDD trim_mirror_p2 $ base
xpbase1_1 p1_units gate_pf VDD trim_mirror_p1 $ base
xpbit0_1 p1_units gate_p0 VDD trim_mirror_p1 $ bit 0
xpbit1_1 p1_units gate_p1 VDD trim_mirror_p2 $ bit 1
xpbit2_1 p1_units gate_p2 VDD trim_mirror_p4 $ bit 2
xpbit3_1 p1_units gate_p3 VDD trim_mirror_p8 $ bit 3
xpbit4_1 p1_units gate_p4 VDD trim_mirror_p16 $ bit 4
xpbit5_1 p1_units gate_p5 VDD trim_mirror_p32 $ bit 5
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
xpbase16_2 p2_units gate_pf VDD trim_mirror_p16 $ base
xpbase2_2 p2_units gate_pf VDD trim_mirror_p2 $ base
xpbase1_2 p2_units gate_pf VDD trim_mirror_p1 $ base
xpbit0_2 p2_units gate_p0 VDD trim_mirror_p1 $ bit 0
xpbit1_2 p2_units gate_p1 VDD trim_mirror_p2 $ bit 1
xpbit2_2 p2_units gate_p2 VDD trim_mirror_p4 $ bit 2
xpbit3_2 p2_units gate_p3 VDD trim_mirror_p8 $ bit 3
xpbit4_2 p2_units gate_p4 VDD trim_mirror_p16 $ bit 4
xpbit5_2 p2_units gate_p5 VDD trim_mirror_p32 $ bit 5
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
xpbase16_3 p3_units gate_pf VDD trim_mirror_p16 $ base
xpbase2_3 p3_units gate_pf VDD trim_mirror_p2 $ base
xpbase1_3 p3_units gate_pf VDD trim_mirror_p1 $ base
xpbit0_3 p3_units gate_p0 VDD trim_mirror_p1 $ bit 0
xpbit1_3 p3_units gate_p1 VDD trim_mirror_p2 $ bit 1
xpbit2_3 p3_units gate_p2 VDD trim_mirror_p4 $ bit 2
xpbit3_3 p3_units gate_p3 VDD trim_mirror_p8 $ bit 3
xpbit4_3 p3_units gate_p4 VDD trim_mirror_p16 $ bit 4
xpbit5_3 p3_units gate_p5 VDD trim_mirror_p32 $ bit 5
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
