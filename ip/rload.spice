.subckt rload A B VSS
* OUTPUT LOAD
* w=2 keeps the head share near 8% and the parasitic near 3 fF; l sets 1.90 kOhm at tt.
xr1 A B VSS sky130_fd_pr__res_high_po w=2 l=10.46 $ 1.90 kOhm, pole over 30 MHz at res high, 85 C

* WIRE LOAD ESTIMATES
cw_a A VSS 2f $ wire load estimate: head to the cell pin, 15 um of metal1 at 0.12 fF/um
cw_b B VSS 2f $ wire load estimate: head to the cell pin, 15 um of metal1 at 0.12 fF/um
.ends rload
