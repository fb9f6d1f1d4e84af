.include sikquad_core.spice

.subckt sikquad VDD VSS IN IOUT OUT VCM RANGE T5 T4 T3 T2 T1 T0

* BIAS AND TRIM
xbias VDD VSS VBN VBP bias
xtrim VDD VSS VBN VBP T0 T1 T2 T3 T4 T5 P1 N1 P2 N2 P3 N3 trim_mirror

* SIGNAL GROUND
xref VDD VSS REF vref_div
xvcm VDD VSS VBN REF VCM VCM vcm_amp

* FILTER
xcore VDD VSS IN IOUT OUT VCM RANGE VBN VBP P1 N1 P2 N2 P3 N3 sikquad_core
.ends sikquad
