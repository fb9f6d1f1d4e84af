.subckt vref_div VDD VSS REF
* UPPER LEG
xru1 VDD MID1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm segment
xru2 MID1 MID2 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm segment
xru3 MID2 REF VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm segment

* LOWER LEG
* Segments repeat the upper ones so the ratio stays 1/2 over process and temperature.
xrl1 REF MID3 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm segment
xrl2 MID3 MID4 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm segment
xrl3 MID4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm segment

* FILTER
xcf REF VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, tau 0.16 us with 31 kOhm

* WIRE LOAD ESTIMATES
cw_ref REF VSS 15f $ wire load estimate: xcf to the buffer's input, 100 um of metal2 at 0.15 fF/um
.ends vref_div
