# sikquad datasheet

sikquad is a current-mode second-order Butterworth low-pass filter for an ADC input, on SKY130,
1.71 to 1.89 V, -40 to 85 C. Its corner is 2 MHz (RANGE low) or 8 MHz (RANGE high), trimmed by a
6-bit code in production. The conveyor (cccii) and the trim mirror are drawn; their figures here
are simulated on their extraction, with the other blocks as schematic and wire-load estimates.

![Trimmed response at tt](response.png)

The plot is made by `make plots` from the trim bench at tt (after trim, on the extracted conveyor
and trim mirror). Above about 40 MHz the output is the ripple of VCM reaching the last conveyor
through its I0 lines; the least attenuation from 10 f0 to 300 MHz misses 35 dB at some corners
(README, signoff/pending).

## Operation

The input current enters IN, whose impedance is the input conveyor's Rx (about 1.8 kOhm). The
source must have 20 kOhm or more in parallel with it: its share of the current is lost, and the
DC gain is -k with k = Zs/(Zs + Rx), about -0.93 for 20 kOhm. The output current leaves IOUT, which
is tied to OUT, and the on-chip res_high_po load turns it into a voltage of about 1.9 kOhm times
I_out against VCM. The ADC must sample OUT against VCM. VCM is VDD/2 from a resistor divider
buffered by a class-AB Miller follower, and it also returns the source's current.

The trim code sets I0 = I_u (19 + code) in all three conveyors. f0 follows I0 to the power 0.8 to
0.9. The production trim measures f0 at codes 16 and 48 in the low range at 27 C, fits the power
law, computes the code and checks one neighbour; the high range uses the same code.

## Figures

The specification's rows, with their worst figures over the corners and mismatch samples and
whether each is taken before or after trim, are tabulated in the README, with the run that made
them.

## Conveyor

One conveyor at code 32 on the real bias, trim mirror and VCM, X driven through the 20 kOhm ||
2 pF source, Z into the output load (`signoff sim signoff/sikquad.toml conveyor --corner tt`,
extracted cccii and trim mirror, before trim):

| parameter | value |
|---|---|
| Rx at 100 kHz | 1812 Ohm |
| alpha = i_z / i_x | 0.992 |
| beta = v_x / v_y | 0.937 |
| Y port | 265 kOhm, 0.95 pF (with the trim mirror's output capacitance on I0P and I0N, which Y charges through the loop diodes) |
| Z port | 3.1 MOhm, 0.15 pF |
| V_DS of the I0 source and sink | 575 and 344 mV |
