* Bench fixture: the driver's source impedance and the ADC's sampling capacitor

* 20 kOhm || 2 pF Norton source impedance, returned to VCM
.subckt source_impedance IN VCM VSS
xr IN VCM VSS sky130_fd_pr__res_high_po w=1 l=60.37 $ 20 kOhm at tt
xc IN VCM sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
.ends source_impedance

* ADC sampling capacitor, sampled against VCM
.subckt adc_capacitor OUT VCM
xc OUT VCM sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
.ends adc_capacitor

* One conveyor's surroundings: the real bias, trim mirror and signal ground at code T5..T0, and the
* trim mirror's other two outputs each into a conveyor. The second conveyor's X is the port X2, and
* LOAD2 is an Rx-like resistor to VCM that a bench ties to X2, directly or through an ammeter.
* The conveyor under test takes the trim mirror's second output, cc_a's lines, which the drawing
* keeps apart from the others: its Y port then sees their capacitance as cc_a's Y (node B) does.
.subckt conveyor_rig VDD VCM VBN VBP P1 N1 X2 LOAD2 T5 T4 T3 T2 T1 T0
xbias VDD 0 VBN VBP bias
xtrim VDD 0 VBN VBP T0 T1 T2 T3 T4 T5 P2 N2 P1 N1 P3 N3 trim_mirror
xref VDD 0 REF vref_div
xvcm VDD 0 VBN REF VCM VCM vcm_amp
xcc_2 VDD 0 VCM X2 VCM P2 N2 VBN VBP cccii
xcc_3 VDD 0 VCM X3 VCM P3 N3 VBN VBP cccii
xr2 LOAD2 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm, an Rx-like X load
xr3 X3 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm, an Rx-like X load
.ends conveyor_rig
