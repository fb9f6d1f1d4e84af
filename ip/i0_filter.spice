.subckt i0_filter VSS VCM P N PF NF
* I0 LINE FILTERS
* A conveyor's I0 lines sit one loop diode from its Y port. Where Y is VCM, VCM ripple charges the
* trim mirror's output capacitance through them, and the conveyor copies that current to Z. The RC
* returns the line's capacitance to VCM above 8 MHz. The resistors take 19 mV of the I0 sources'
* V_DS at ss_cold_rc_low, code 63 (213 mV left). The floorplan puts the two MIMs, stacked, between
* cc_b and vcm_amp, so the filtered lines to cc_b stay short; that placement is not drawn.
xrf_p P PF VSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm, w = 1 for a low head share
xcf_p P VCM sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ about 20 pF, corner near 8 MHz
xrf_n N NF VSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
xcf_n N VCM sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ about 20 pF

* WIRE LOAD ESTIMATES
cw_pf PF VSS 3f $ wire load estimate: filter resistor to the conveyor, 20 um
cw_nf NF VSS 3f $ wire load estimate: filter resistor to the conveyor, 20 um
cw_cf VCM VSS 281f $ wire load estimate: metal3 plates of xcf_p and xcf_n to substrate, 12.4 aF/um2 and 41 aF/um edge
.ends i0_filter
