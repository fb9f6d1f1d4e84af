supply: whole filter, idle supply current at code 32, from a transient
.include ip/sikquad.spice
.include benches/fixture.spice
* KLU in place of Sparse 1.3: the same solution, in about a third of the operating point's time
.option klu

* SUPPLY RAMP AND PINS: code 32, RANGE low
vdd VDD 0 pwl(0 0 10u {vdd})
xdut VDD 0 IN IOUT OUT VCM 0 VDD 0 0 0 0 0 sikquad

* IDLE SOURCE AND ADC LOAD
xsource IN VCM 0 source_impedance
vmeas IOUT OUT 0
xadc OUT VCM adc_capacitor

.control
tran 20n 40u
meas tran iavg avg i(vdd) from=30u to=40u
let idd_ma = -iavg * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
