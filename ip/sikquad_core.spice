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
* Floorplan, one row from left to right: bias and vref_div (60 x 100 um, not drawn), the drawn
* trim mirror (277 x 223 um), the drawn conveyors cc_in, cc_a, cc_b (102 x 104 um each, 10 um apart,
* cc_a beside cc_b), cc_b's I0 line filter (its two 100 x 100 um MIMs stacked, 100 x 200 um) and
* vcm_amp (120 x 160 um); the banks (250 x 500 um of MIM, bank 1 nearer) below the conveyors. The
* trim mirror's outputs leave from the middle of its array. Signal lines are metal2/3 at
* 0.15 fF/um (area and fringe to substrate, one neighbour); VCM is a 5 um metal3 strap at 0.2 fF/um.
* Lengths are rounded to 10 um.
cw_in IN VSS 30f $ wire load estimate: IN pin to cc_in X, 200 um
cw_a A VSS 62f $ wire load estimate: cc_in Z, cc_a X 110 um on, bank 1 top plates 300 um below and across, 410 um
cw_b B VSS 92f $ wire load estimate: cc_a Y and Z, cc_b X, bank 2 top plates past bank 1, 610 um
cw_iout IOUT VSS 23f $ wire load estimate: cc_b Z to the IOUT pin, 150 um
cw_out OUT VSS 23f $ wire load estimate: OUT pin to the load, 150 um
cw_vcm VCM VSS 200f $ wire load estimate: buffer to the line filter, cc_b and cc_in Y, both banks, the load and the pin, 1000 um of 5 um strap
cw_vbn VBN VSS 135f $ wire load estimate: bias along the row to the trim mirror, the conveyors and vcm_amp, 900 um
cw_vbp VBP VSS 101f $ wire load estimate: bias along the row to the trim mirror and the conveyors, 670 um
cw_p1 P1 VSS 28f $ wire load estimate: middle of the trim mirror to cc_in, 190 um
cw_n1 N1 VSS 28f $ wire load estimate: middle of the trim mirror to cc_in, 190 um
cw_p2 P2 VSS 24f $ wire load estimate: middle of the trim mirror to cc_a, 300 um, three free tracks each side (it follows B): 0.3 um metal2 at 17.5 aF/um2 and 38 aF/um edge
cw_n2 N2 VSS 24f $ wire load estimate: middle of the trim mirror to cc_a, 300 um, three free tracks each side (it follows B): 0.3 um metal2 at 17.5 aF/um2 and 38 aF/um edge
cw_p3 P3 VSS 77f $ wire load estimate: middle of the trim mirror past cc_b to the line filter, 510 um
cw_n3 N3 VSS 77f $ wire load estimate: middle of the trim mirror past cc_b to the line filter, 510 um
.ends sikquad_core
