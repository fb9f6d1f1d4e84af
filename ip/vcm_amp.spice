.subckt vcm_amp VDD VSS VBN INP INN OUT
* BIAS
xm5a TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8x the VBN reference in its unit finger, 40 uA tail
xm5b TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5c TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5d TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5e TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5f TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5g TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5h TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5i TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5j TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5k TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5l TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5m TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5n TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5o TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5p TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5q TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5r TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5s TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5t TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5u TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5v TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5w TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5x TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5y TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5z TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5aa TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5ab TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5ac TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5ad TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5ae TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm5af TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm5
xm8a BIAS_P VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2x the VBN reference in its unit finger, 10 uA
xm8b BIAS_P VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm8
xm8c BIAS_P VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm8
xm8d BIAS_P VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm8
xm8e BIAS_P VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm8
xm8f BIAS_P VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm8
xm8g BIAS_P VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm8
xm8h BIAS_P VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger of xm8
xm9 BIAS_P BIAS_P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pfet diode
xm10 BIAS_N BIAS_P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA into xm11
* xm11 sits at V_DS 0.58 V against 0.9 V on xm7, so the ratio comes out near 90 rather than 75.
xm11 BIAS_N BIAS_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ sets xm7 near 980 uA
* 20 kOhm and not more: the start-up ramp couples D2 onto the sink gate through xcb, and with 100 kOhm
* the gate took 13.5 us to come back at ss_cold, drawing 2.66 mA meanwhile (1.67 mA and 2.4 us now).
xrb BIAS_N GATE_N VSS sky130_fd_pr__res_high_po w=0.35 l=19 $ about 20 kOhm, coupling corner near 1 MHz

* INPUT PAIR
xm1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id 20, 0.43 mS
xm2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id 20, 0.43 mS

* MIRROR LOAD
xm3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror pole near 0.5 GHz
xm4 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xm3

* CLASS AB OUTPUT STAGE
* xcb drives the sink gate with D2 above 1 MHz, so both devices add their gm (24 mS at tt)
* where the loop gain runs out; xm7 still carries 980 uA at DC, which covers 150 uA of sinking.
* The stage runs at twice the current its swing needs: above the loop's crossover its gm alone
* sets VCM's impedance, and the filter's stopband rests on that with VCM wiring in series.
xm6a OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ both fingers 8 mS at 980 uA
xm6b OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ finger 2
xm7a OUT GATE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ both fingers 16 mS at 980 uA
xm7b OUT GATE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ finger 2
xcb D2 GATE_N sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8 pF, 9x xm7 gate

* MILLER COMPENSATION
xrz D2 CZ VSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm, zero in the left half plane
xcc CZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, crossover near 35 MHz

* OUTPUT SNUBBER
* The resistor is needed: a bare capacitor on OUT resonates with the loop's inductive output.
* On the first, single-finger output stage it damped the output peak near 300 MHz from 160 Ohm to
* about 100 Ohm; that peak was not measured again after the stage was doubled.
xrs OUT SNUBBER VSS sky130_fd_pr__res_high_po w=8 l=1 $ 94 Ohm, near the mid-band Z
xcs SNUBBER VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, corner 0.4 GHz

* WIRE LOAD ESTIMATES
* Floorplan: 120 x 160 um, the output devices (four 180 um gates as 20 fingers each) along one
* side, the input pair and bias beside them, the three MIMs (64, 45 and 30 um square) stacked on the
* other side; metal1/2 at 0.15 fF/um.
cw_tail TAIL VSS 5f $ wire load estimate: xm5 to the pair's sources, 30 um
cw_d1 D1 VSS 6f $ wire load estimate: xm1 and xm3 to the xm4 gate, 40 um
cw_bias_p BIAS_P VSS 5f $ wire load estimate: xm8, xm9 and the xm10 gate, 30 um
cw_bias_n BIAS_N VSS 6f $ wire load estimate: xm10, xm11 and xrb, 40 um
cw_cz CZ VSS 3f $ wire load estimate: xrz to xcc, 20 um
cw_snubber SNUBBER VSS 3f $ wire load estimate: xrs to xcs, 20 um
cw_out OUT VSS 39f $ wire load estimate: output bus along xm6 and xm7 to xcc and xrs, 260 um of metal3 at 0.15 fF/um
cw_d2 D2 VSS 24f $ wire load estimate: xm2 and xm4 to the xm6 gates, xcb and xrz, 160 um at 0.15 fF/um
cw_gate_n GATE_N VSS 21f $ wire load estimate: xcb and xrb to the xm7 gates, 140 um at 0.15 fF/um
.ends vcm_amp
