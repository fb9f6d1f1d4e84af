conveyor noise: output noise current of Z with X open and with X on VCM, code 32
.include benches/fixture.spice

* SUPPLY, BIAS, SIGNAL GROUND
vdd VDD 0 {vdd}
xbias VDD 0 VBN VBP bias
xtrim VDD 0 VBN VBP 0 0 0 0 0 VDD P1 N1 P2 N2 P3 N3 trim_mirror
xref VDD 0 REF vref_div
xvcm VDD 0 VBN REF VCM VCM vcm_amp

* X OPEN: Z gives alpha i_n
vy1 Y1 VCM dc 0 ac 1
xopen VDD 0 Y1 XO ZO P1 N1 VBN VBP cccii
vzo ZO VCM 0
hzo NZO 0 vzo 1

* X ON VCM: Z gives alpha e_n / Zx
vy2 Y2 VCM dc 0 ac 0
xshort VDD 0 Y2 XS ZS P2 N2 VBN VBP cccii
vxs XS VCM 0
vzs ZS VCM 0
hzs NZS 0 vzs 1

* THIRD TRIM OUTPUT INTO A CONVEYOR
xcc_3 VDD 0 VCM VCM3 VCM P3 N3 VBN VBP cccii
xr3 VCM3 VCM 0 sky130_fd_pr__res_high_po w=1 l=5 $ about 1.8 kOhm, an Rx-like X load

.control
* v(NZO) and v(NZS) read the Z currents in A
noise v(NZO) vy1 dec 20 1k 25meg
setplot noise1
wrdata noise_open.txt onoise_spectrum
setplot const
noise v(NZS) vy1 dec 20 1k 25meg
setplot noise3
wrdata noise_short.txt onoise_spectrum
.endc
.end
