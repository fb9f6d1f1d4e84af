.subckt sikquad_core VDD VSS IN IOUT OUT VCM RANGE VBN VBP P1 N1 P2 N2 P3 N3

* CONVEYORS
* cc_in: low-impedance input, Z feeds node A
xcc_in VDD VSS VCM IN A P1 N1 VBN VBP cccii
* cc_a: floating Rx from A to B
xcc_a VDD VSS B A B P2 N2 VBN VBP cccii
* cc_b: grounds B through Rx, Z is the output current
xcc_b VDD VSS VCM B IOUT P3F N3F VBN VBP cccii

* CC_B BIAS LINE FILTERS
xfilt_b VSS VCM P3 N3 P3F N3F i0_filter

* FILTER CAPACITORS, BOTTOM PLATES ON VCM
xcap1 VDD VSS A VCM RANGE capbank1
xcap2 VDD VSS B VCM RANGE capbank2

* OUTPUT LOAD
xload OUT VCM VSS rload

* WIRE LOAD ESTIMATES
* Floorplan: the conveyors (60 x 60 um each) in one row, cc_a beside cc_b, the trim mirror
* (150 x 150 um) at the cc_in end, the banks (250 x 500 um of MIM, bank 1 nearer) below the
* row. Signal lines are metal2/3 at 0.15 fF/um (area and fringe to substrate, one neighbour);
* VCM is a 5 um metal3 strap at 0.2 fF/um.
cw_in IN VSS 30f $ wire load estimate: IN pin to cc_in X, 200 um
cw_a A VSS 45f $ wire load estimate: cc_in Z, cc_a X, bank 1 top plates, 300 um
cw_b B VSS 75f $ wire load estimate: cc_a Y and Z, cc_b X, bank 2 top plates past bank 1, 500 um
cw_iout IOUT VSS 23f $ wire load estimate: cc_b Z to the IOUT pin, 150 um
cw_out OUT VSS 23f $ wire load estimate: OUT pin to the load, 150 um
cw_vcm VCM VSS 160f $ wire load estimate: buffer to both banks, cc_in and cc_b Y, the load and the pin, 800 um of 5 um strap
cw_vbn VBN VSS 60f $ wire load estimate: bias line along the row and into the trim mirror, 400 um
cw_vbp VBP VSS 60f $ wire load estimate: bias line along the row and into the trim mirror, 400 um
cw_p1 P1 VSS 15f $ wire load estimate: trim mirror to cc_in, 100 um
cw_n1 N1 VSS 15f $ wire load estimate: trim mirror to cc_in, 100 um
cw_p2 P2 VSS 24f $ wire load estimate: trim mirror to cc_a, 160 um
cw_n2 N2 VSS 24f $ wire load estimate: trim mirror to cc_a, 160 um
cw_p3 P3 VSS 33f $ wire load estimate: trim mirror to cc_b, 220 um
cw_n3 N3 VSS 33f $ wire load estimate: trim mirror to cc_b, 220 um
.ends sikquad_core
