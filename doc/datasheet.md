# sikquad datasheet

sikquad is a current-mode second-order Butterworth low-pass filter for the input of a
microcontroller's ADC, on SKY130, for 1.71 to 1.89 V and -40 to 85 C. Its corner is 2.0 MHz with
RANGE low and 8.0 MHz with RANGE high, and a 6-bit code trims it in production. Three
current-controlled conveyors (CCCII+) form the biquad, and each conveyor's X-port resistance Rx,
set by its bias current I0, is a filter resistor. The conveyor (cccii) and the trim mirror are
drawn. Every figure below says whether it comes from the model or from simulation of the extracted
core (cccii and trim_mirror extracted with their parasitic capacitance, the other blocks schematic
with marked wire-load estimates), and whether it is taken before or after trim.

## Features

- 2.0 or 8.0 MHz corner, Q near 0.707, selected by one pin
- f0 within 3% after a two-point production trim at 27 C, within 8% from -40 to 85 C
- current input from a 20 kOhm source, current output into an on-chip load for a 2 pF ADC sampler
- THD under 1% at 50 uA peak, SNR of 58 dB over 1 kHz to 20 MHz
- 1.34 mA from the supply at tt, start-up within 3.1 us of the end of the supply ramp
- constant-gm bias on res_high_po, so Rx tracks an on-chip resistor
- a behavioural model that predicts f0, Q, the trim code and the output noise from
  single-conveyor simulations, with a fixed-seed Monte Carlo of the untrimmed f0

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | input | signal current, from a source of 20 kOhm or more |
| IOUT | output | output current, tied to OUT |
| OUT | output | output voltage across the on-chip load, sampled against VCM |
| VCM | output | signal ground, VDD/2, the ADC's reference |
| RANGE | input | low: 2.0 MHz, high: 8.0 MHz |
| T5..T0 | input | trim code, static; I0 = I_u (19 + code) |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| source | current source with 20 kOhm in parallel with 2 pF, returned to VCM |
| input signal | up to 50 uA peak (THD row), 100 kHz |
| load | the on-chip 1.9 kOhm res_high_po to VCM, and a 2 pF ADC sampling capacitor from OUT to VCM |
| trim | static code, chosen at 27 C in the low range; the high range uses the same code |

## Operation

The input current enters IN, whose impedance is the input conveyor's Rx (about 1.8 kOhm at code
32). The source's share of the current is lost, so the DC gain is -k with k = Zs/(Zs + Rx), about
-0.93 for 20 kOhm. The output current leaves IOUT, which is tied to OUT, and the on-chip load turns
it into about 1.9 kOhm times I_out against VCM. The ADC must sample OUT against VCM, because VCM
also returns the source's current. VCM is VDD/2 from a resistor divider buffered by a class-AB
Miller follower.

    I_out / I_in = -k / (s^2 C1 C2 Rx^2 + s C2 Rx + 1),   w0 = 1 / (Rx sqrt(C1 C2)),   Q = sqrt(C1 / C2)

The trim code sets I0 = I_u (19 + code) in all three conveyors, and f0 follows I0 to the power 0.8
to 0.9. The production trim measures f0 at codes 16 and 48 in the low range at 27 C, fits the power
law, computes the code and checks one neighbour. At ss_cold (ss, 1.71 V, 27 C, passives high) the
trim chooses code 63, the end of the range, so the slow corner has no trim span to spare.

## Electrical characteristics

Every row of the specification and the project's own rows, from one whole run of
`signoff/sikquad.toml` at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, passives high),
ff_hot (ff, 1.89 V, 85 C, passives low), ss_cold_rc_low (ss, 1.71 V, -40 C, passives low) and
fs_hot_lv (fs, 1.71 V, 85 C), and ten fixed-seed mismatch samples at tt on the rows that have them.
"Typical" is tt without mismatch (two values are the two ranges, more are the temperatures of the
trim rows); "worst" is the value nearest its limit or furthest past it. "After" means at the code
that the production trim chose in that run. The SNR is an estimate from .noise.

<!-- generated rows: begin -->
| row | limit | typical (tt) | worst | where worst | source | trim | status |
|---|---|---|---|---|---|---|---|
| f0_trim_lo: f0 after trim, low range, from 2.0 MHz, 27 C | -3 .. 3 % | 0.0588 | -0.8005 | tt temp=27 sample 5 | extracted core | after | met |
| f0_trim_hi: f0 in the high range with the low range's code, from 8.0 MHz, 27 C | -3 .. 3 % | 1.049 | 2.167 | tt temp=27 sample 7 | extracted core | after | met |
| f0_temp: f0 at -40 C and 85 C with the 27 C code held, both ranges, from target | -8 .. 8 % | -5.288, -5.508, 1.681, 3.726 | -7.729 | tt temp=27 sample 1 | extracted core | after | met |
| q: Q at the trimmed code, both ranges, at 27 C and at -40 C and 85 C | 0.6 .. 0.81 | 0.6764, 0.7311, 0.6786, 0.7158, 0.6713, 0.7418 | 0.7499 | tt temp=27 sample 1 | extracted core | after | met |
| thd: THD of the output current, 50 uA peak at 100 kHz, both ranges | at most 1 % | 0.6075, 0.2856 | 0.8297 | tt sample 8 | extracted core | after | met |
| thd_stretch: THD of the output current, 50 uA peak at 100 kHz (stretch) | at most 0.3 % | 0.6075, 0.2856 | 0.9894 | ss_cold_rc_low | extracted core | after | missed, stretch |
| snr: output SNR, 50 uA peak, noise from .noise integrated 1 kHz to 20 MHz, high range | at least 58 dB | 58.88 | 58.88 | tt | extracted core, .noise estimate | before, code 32 | met |
| idd: supply current at mid code, idle, from a transient | at most 2 mA | 1.34 | 1.34 | tt | extracted core | before, code 32 | met |
| startup: I0 within 1% of its final value, after the end of a 10 us supply ramp | at most 5 us | 0.0416, 0 | 3.052 | ss_cold | extracted core | before, code 32 | met |
| main_tt: untrimmed f0 at mid code, low range, from 2.0 MHz: the design is centred | -5 .. 5 % | -2.993 | -2.993 | tt | extracted core | before, code 32 | met |
| main: output current attenuation at ten times the run's f0 against DC, low range, mid code | at least 35 dB | 42.93 | 41.52 | ss_cold | extracted core | before, code 32 | met |
| out_pole: pole of the output load: v(OUT, VCM) against the output current, 2 pF ADC capacitor | at least 30 MHz | 47.5, 45.99 | 36.21 | ss_cold temp=85 | extracted core | before, code 32 | met |
| vcm_pm: phase margin of the signal-ground buffer's loop, with its real load | at least 45 deg | 92.31, 92.49 | 88.28 | ff_hot | extracted core | before, code 32 | met |
| model_f0: model f0 against the transistor filter at the same code and range | -3 .. 3 % | -1.191, 0.8438 | -2.326 | ss_cold | model against the extracted core | before, code 32 | met |
| stopband: least attenuation of v(OUT, VCM) from 10 f0 to 300 MHz, both ranges | at least 35 dB | 44.09 | 42.21 | ss_cold | extracted core | before, code 32 | met |
| f0_trim_lo_corners: f0 after trim, low range, from 2.0 MHz, 27 C, every corner without mismatch | -3 .. 3 % | 0.0588 | 0.5059 | ff_hot temp=27 | extracted core | after | met |
| f0_trim_hi_corners: f0 in the high range with the low range's code, from 8.0 MHz, 27 C, every corner without mismatch | -3 .. 3 % | 1.049 | 1.567 | ss_cold temp=27 | extracted core | after | met |
| f0_temp_corners: f0 at -40 C and 85 C with the 27 C code held, both ranges, every corner without mismatch | -8 .. 8 % | -5.288, -5.508, 1.681, 3.726 | 7.143 | fs_hot_lv temp=27 | extracted core | after | met |
| q_corners: Q at the trimmed code, both ranges, at 27, -40 and 85 C, every corner without mismatch | 0.6 .. 0.81 | 0.6764, 0.7311, 0.6786, 0.7158, 0.6713, 0.7418 | 0.7542 | fs_hot_lv temp=27 | extracted core | after | met |
| thd_corners: THD of the output current, 50 uA peak at 100 kHz, both ranges, every corner without mismatch | at most 1 % | 0.6075, 0.2856 | 0.9894 | ss_cold_rc_low | extracted core | after | met |
| model_q: model Q minus the transistors' Q at code 32, both ranges | -0.03 .. 0.03 | 0.0002, 0.0104 | 0.0265 | fs_hot_lv | model against the extracted core | before, code 32 | met |
| model_snr: model SNR minus the transistors' SNR, code 32, high range, 50 uA peak, 1 kHz to 20 MHz | -1 .. 1 dB | -0.331 | -0.385 | ss_cold_rc_low | model against the extracted core | before, code 32 | met |
| model_code: trim code of the production procedure's two-point fit on the model minus the transistors', unrounded, 27 C | -1 .. 1 | 0.28 | 0.45 | ss_cold_rc_low temp=27 | model against the extracted core | after | met |
| model_q_trimmed: model Q minus the transistors' Q at the transistors' trimmed code, both ranges, 27 C | -0.03 .. 0.03 | -0.0003, 0.012 | 0.0284 | ss_cold temp=27 | model against the extracted core | after | met |

Generated by `python3 -m sikquad.datasheet` from `signoff run signoff/sikquad.toml --release` of this tree on 2026-12-24, which ended SIGNOFF PASS.
<!-- generated rows: end -->

The drawn cells have their own rows on their extraction: the conveyor's current gain alpha (0.97 to
1.03) in `signoff/cccii.toml` and the trim mirror's step at the carry from code 31 to 32 (1 to 3%)
in `signoff/trim_mirror.toml`.

## Typical curves

The curves are from one `make plots` of this tree on 2026-12-24 (`signoff sim` of the trim,
thd_amplitude, startup and noise benches, each plot from those runs' tables).

Trimmed response at the three locked corners, both ranges, at 27 C on the extracted core (after
trim, `make plots`):

![Trimmed response](response_corners.png)

THD of the output current against the input's peak amplitude at the trimmed code (after trim,
extracted core, `make plots`):

![THD against amplitude](thd_amplitude.png)

Output noise density of v(OUT, VCM) at tt, code 32, high range (before trim, extracted core,
.noise, `make plots`):

![Output noise density](noise_density.png)

Start-up of cc_in's I0 source and sink from a 10 us supply ramp at code 32 (extracted core, `make
plots`):

![Start-up](startup.png)

## Monte Carlo of the untrimmed f0

`make montecarlo` draws 1000 parts at tt from the model (seed 1) and compares their untrimmed f0 at
code 32 with ten transistor samples of the lpf bench, drawn with the seeds (1 to 10) of the whole run's samples.
Each draw varies the three conveyors' Rx, with a part common to the three (bias and reference) and
a part of each conveyor's own, split from 30 samples of the conveyor bench, which measures Rx of two
conveyors of one part. The banks take the kit's MIM matching: the SKY130 PDK documentation (Device
Details, MiM Capacitor) gives 2 fF/um^2 and no matching figure, so the local mismatch term of the
kit's SPICE model of sky130_fd_pr__cap_mim_m3_1 is used, 2.8% / sqrt(area in um^2). The production
trim is then run on each draw's model. Figures from the run of 2026-12-24 (`make montecarlo`, its
printout in build/montecarlo/montecarlo.txt), before trim unless named:

| figure | RANGE 0 | RANGE 1 |
|---|---|---|
| Rx sigma, common / own to each conveyor | 2.52% / 3.60% | same |
| MIM sigma, C1 low range / C2 high range | 0.022% / 0.031% | |
| untrimmed f0 from target, model: mean, sigma | -4.02%, 3.37% | -1.24%, 3.36% |
| untrimmed f0, model: least, greatest | -15.3%, +10.7% | -12.7%, +12.7% |
| untrimmed f0, ten transistor samples: mean, sigma | -3.63%, 3.11% | -2.87%, 3.57% |
| untrimmed f0, ten transistor samples: least, greatest | -8.42%, +1.45% | -8.23%, +3.47% |
| trim codes chosen | 26 to 43 | same code |
| after trim, worst | -0.88% | +3.80% |
| after trim, share of draws within 3% | 100% | 60.8% of draws in both ranges |

The model's spread agrees with the transistors' within the uncertainty of ten samples. After trim
the low range holds 3% on every draw. The high range's share is the model's own: the model puts
f0_hi against f0_lo 2.0% higher than the transistors do at tt (model_f0: -1.19% in the low range,
+0.84% in the high range), where the transistors' ten samples read f0_trim_hi from -0.01 to
+2.17%.

![Monte Carlo histogram](montecarlo.png)

## The model

`sikquad/model.py` models each conveyor as the non-ideal CCCII+ of 'High-performance
Second-Generation Controlled Current Conveyor CCCII and High Frequency Applications', section I,
eq. (2), with scalar terms from the single-conveyor bench (one conveyor on the real bias, trim
mirror and VCM, extracted) at each corner:

    i_y = (1/Ry + s Cy) v_y,   v_x = beta(s) v_y + Zx(s) i_x,   i_z = alpha(s) i_x + (Gz + s Cz) v_z
    alpha(s) = alpha0 D_alpha(s) / (1 + s / wa),   beta(s) = beta0 D_beta(s) / (1 + s / wb)
    Zx(s) = (Rx + s Lx) D_zx(s),   D(s) = (r + s / wd) / (1 + s / wd)
    1/Ry = 1/Ry_dc + (1/Ry_hf - 1/Ry_dc) (s / wd) / (1 + s / wd)

D is the doublet of the conveyor's top-mirror level shift (94 kOhm bypassed by 2 pF), which every
port shows near 1.5 MHz. The terms are taken at the trim codes 16 and 48, in each range matched at
100 kHz and at that range's f0, and each follows I0 as a power law between and beyond them (Rx ~
I0^-m). The banks enter as their simulated capacitances in each range, the source and the load as
the fixture's simulated parts. Noise is referred to each conveyor's X port as a series voltage and
a shunt current, each white with a 1/f corner, from the Z noise current with X open and with X on
VCM. The nodal equations of nodes IN, A, B and OUT give the response, f0 and Q come from the
benches' pole-pair fit on it, the trim code from the production procedure on the modelled f0, and
the SNR from the modelled output noise with the source's and the load's thermal noise. The model's
f0 is held to the transistors by the specification's row model_f0, and its Q, code and SNR by the
project's rows model_q, model_q_trimmed, model_code and model_snr (table above). Codes are compared
unrounded, from the procedure's two-point fit.

Predictions beside the transistors' figures (f0 and Q at code 32 at the corner's temperature, the
code at 27 C):

<!-- generated model predictions: begin -->
| corner | f0 RANGE 0, model / transistors (MHz) | f0 RANGE 1 (MHz) | Q RANGE 0, code 32 | Q RANGE 1, code 32 | trim code at 27 C, model / transistors | SNR, model / transistors (dB) |
|---|---|---|---|---|---|---|
| tt | 1.9170 / 1.9401 | 7.8868 / 7.8208 | 0.677 / 0.676 | 0.738 / 0.728 | 34.48 / 34.20 (34 chosen) | 58.55 / 58.88 |
| ss_cold | 1.2247 / 1.2539 | 4.9154 / 4.9006 | 0.678 / 0.676 | 0.690 / 0.694 | 62.99 / 62.64 (63 chosen) | 61.01 / 61.38 |
| ff_hot | 2.8758 / 2.8756 | 11.6077 / 11.6777 | 0.669 / 0.671 | 0.813 / 0.787 | 14.04 / 13.75 (14 chosen) | 56.27 / 56.57 |
| ss_cold_rc_low | 1.9761 / 2.0194 | 8.0508 / 7.9310 | 0.674 / 0.675 | 0.708 / 0.708 | 30.62 / 30.17 (30 chosen) | 59.06 / 59.45 |
| fs_hot_lv | 2.0513 / 2.0498 | 8.5138 / 8.4565 | 0.665 / 0.666 | 0.778 / 0.752 | 33.64 / 33.48 (33 chosen) | 57.68 / 57.99 |

Generated by `python3 -m sikquad.datasheet` from `signoff run signoff/sikquad.toml --release` of this tree on 2026-12-24, which ended SIGNOFF PASS.
<!-- generated model predictions: end -->

Parameters at each corner (the model bench's printout):

<!-- generated model parameters: begin -->
| parameter | tt | ss_cold | ff_hot | ss_cold_rc_low | fs_hot_lv |
|---|---|---|---|---|---|
| Rx at 100 kHz, code 16 (Ohm) | 2462 | 3527 | 1805 | 2721 | 2213 |
| Rx at 100 kHz, code 48 (Ohm) | 1458 | 2019 | 1128 | 1565 | 1416 |
| m of Rx ~ I0^-m | 0.8066 | 0.8592 | 0.7242 | 0.8513 | 0.687 |
| Rx above the doublet (Ohm), code 16, RANGE 0 | 2419 | 3509 | 1762 | 2705 | 2143 |
| Lx (nH), code 16, RANGE 0 | 653.3 | -288.3 | 739 | -119.2 | 1214 |
| alpha0, code 16, RANGE 0 | 0.9859 | 0.987 | 0.9878 | 0.9866 | 0.985 |
| alpha pole (MHz), code 16, RANGE 0 | 65.7 | 57.61 | 72.17 | 73.2 | 60 |
| beta0, code 16, RANGE 0 | 0.917 | 0.9288 | 0.9059 | 0.9227 | 0.8898 |
| beta pole (MHz), code 16, RANGE 0 | 86.55 | 61.44 | 111.3 | 86.12 | 91.59 |
| Ry below the doublet (kOhm), code 16, RANGE 0 | 403.1 | 383.4 | 376.4 | 267.4 | 376.3 |
| Ry above the doublet (kOhm), code 16, RANGE 0 | 75.11 | 119.3 | 78.4 | 72.59 | 68.4 |
| Cy (pF), code 16, RANGE 0 | 0.7404 | 0.8285 | 0.7745 | 0.7755 | 0.7154 |
| Rz (kOhm), code 16, RANGE 0 | 4395 | 5527 | 3195 | 4371 | 2939 |
| Cz (pF), code 16, RANGE 0 | 0.1496 | 0.1506 | 0.158 | 0.1518 | 0.1754 |
| doublet (MHz), code 16, RANGE 0 | 4.457 | 2.236 | 5 | 3.344 | 5 |
| Zx share below the doublet, code 16, RANGE 0 | 1.018 | 1.005 | 1.024 | 1.006 | 1.033 |
| alpha share below the doublet, code 16, RANGE 0 | 1.007 | 1.005 | 1.004 | 1.005 | 1.006 |
| beta share below the doublet, code 16, RANGE 0 | 1.021 | 1.015 | 1.017 | 1.021 | 1.024 |
| Rx above the doublet (Ohm), code 16, RANGE 1 | 2443 | 3513 | 1787 | 2710 | 2181 |
| Lx (nH), code 16, RANGE 1 | 87.82 | -495.7 | 216.3 | -287.7 | 430.6 |
| alpha0, code 16, RANGE 1 | 0.9943 | 0.9917 | 0.9957 | 0.9926 | 0.9938 |
| alpha pole (MHz), code 16, RANGE 1 | 60.29 | 53.03 | 68.39 | 67.54 | 56.1 |
| beta0, code 16, RANGE 1 | 0.927 | 0.9351 | 0.9125 | 0.9325 | 0.901 |
| beta pole (MHz), code 16, RANGE 1 | 74.6 | 53.86 | 97.32 | 69.6 | 77.31 |
| Ry below the doublet (kOhm), code 16, RANGE 1 | 402.9 | 382.9 | 376.4 | 267.2 | 376.1 |
| Ry above the doublet (kOhm), code 16, RANGE 1 | 102.9 | 144.8 | 83.78 | 89.82 | 93.21 |
| Cy (pF), code 16, RANGE 1 | 0.8859 | 0.9569 | 0.879 | 0.9652 | 0.8699 |
| Rz (kOhm), code 16, RANGE 1 | 6920 | 7779 | 6229 | 6952 | 4805 |
| Cz (pF), code 16, RANGE 1 | 0.1531 | 0.1536 | 0.1621 | 0.1555 | 0.1784 |
| doublet (MHz), code 16, RANGE 1 | 4.457 | 2.236 | 5 | 3.344 | 5 |
| Zx share below the doublet, code 16, RANGE 1 | 1.008 | 1.004 | 1.01 | 1.004 | 1.014 |
| alpha share below the doublet, code 16, RANGE 1 | 0.9982 | 0.9999 | 0.996 | 0.999 | 0.9968 |
| beta share below the doublet, code 16, RANGE 1 | 1.01 | 1.008 | 1.01 | 1.01 | 1.011 |
| Rx above the doublet (Ohm), code 48, RANGE 0 | 1450 | 2013 | 1116 | 1561 | 1404 |
| Lx (nH), code 48, RANGE 0 | 0.5 | -284.8 | 117.3 | -135.8 | 39.12 |
| alpha0, code 48, RANGE 0 | 0.9905 | 0.9894 | 0.9903 | 0.9896 | 0.9899 |
| alpha pole (MHz), code 48, RANGE 0 | 75.41 | 66.83 | 84.79 | 84.33 | 68.13 |
| beta0, code 48, RANGE 0 | 0.9277 | 0.9311 | 0.9082 | 0.9283 | 0.8964 |
| beta pole (MHz), code 48, RANGE 0 | 130.5 | 93.49 | 165.7 | 115.7 | 127.6 |
| Ry below the doublet (kOhm), code 48, RANGE 0 | 199.2 | 177.2 | 189.4 | 113 | 174.9 |
| Ry above the doublet (kOhm), code 48, RANGE 0 | 83.95 | 80.31 | 76.9 | 54.57 | 84.2 |
| Cy (pF), code 48, RANGE 0 | 0.9027 | 0.9878 | 0.8861 | 1.041 | 0.8891 |
| Rz (kOhm), code 48, RANGE 0 | 3065 | 3961 | 2268 | 3197 | 2143 |
| Cz (pF), code 48, RANGE 0 | 0.1507 | 0.1511 | 0.156 | 0.1526 | 0.1706 |
| doublet (MHz), code 48, RANGE 0 | 1.258 | 0.842 | 1.584 | 1.122 | 1.258 |
| Zx share below the doublet, code 48, RANGE 0 | 1.005 | 1.003 | 1.01 | 1.003 | 1.009 |
| alpha share below the doublet, code 48, RANGE 0 | 1.001 | 1.001 | 1 | 1.001 | 1 |
| beta share below the doublet, code 48, RANGE 0 | 1.009 | 1.011 | 1.008 | 1.012 | 1.009 |
| Rx above the doublet (Ohm), code 48, RANGE 1 | 1448 | 2008 | 1116 | 1557 | 1399 |
| Lx (nH), code 48, RANGE 1 | 143.5 | -13.96 | 220.4 | 0.87 | 337.4 |
| alpha0, code 48, RANGE 1 | 0.9934 | 0.9909 | 0.9956 | 0.9928 | 0.9937 |
| alpha pole (MHz), code 48, RANGE 1 | 75.07 | 66.45 | 84.36 | 83.73 | 67.87 |
| beta0, code 48, RANGE 1 | 0.9271 | 0.9305 | 0.907 | 0.9266 | 0.8954 |
| beta pole (MHz), code 48, RANGE 1 | 125.4 | 89.58 | 160.4 | 110.4 | 123.3 |
| Ry below the doublet (kOhm), code 48, RANGE 1 | 200 | 178.2 | 190.1 | 113.6 | 175.6 |
| Ry above the doublet (kOhm), code 48, RANGE 1 | 66.74 | 68.3 | 55.83 | 41.46 | 65.79 |
| Cy (pF), code 48, RANGE 1 | 0.9408 | 1.034 | 0.916 | 1.088 | 0.9265 |
| Rz (kOhm), code 48, RANGE 1 | 4817 | 5766 | 4982 | 4995 | 4418 |
| Cz (pF), code 48, RANGE 1 | 0.1537 | 0.1541 | 0.1597 | 0.1563 | 0.1741 |
| doublet (MHz), code 48, RANGE 1 | 1.258 | 0.842 | 1.584 | 1.122 | 1.258 |
| Zx share below the doublet, code 48, RANGE 1 | 1.007 | 1.005 | 1.011 | 1.005 | 1.013 |
| alpha share below the doublet, code 48, RANGE 1 | 0.9977 | 0.9992 | 0.9952 | 0.9975 | 0.9967 |
| beta share below the doublet, code 48, RANGE 1 | 1.01 | 1.012 | 1.01 | 1.014 | 1.01 |
| e_n white, code 32 (nV/rtHz) | 12.75 | 13.31 | 12.45 | 11.66 | 13.46 |
| e_n 1/f corner (kHz) | 198.7 | 160.8 | 285.3 | 218.6 | 231.3 |
| i_n white, code 32 (pA/rtHz) | 4.378 | 3.617 | 5.291 | 4.073 | 4.767 |
| i_n 1/f corner (kHz) | 435.5 | 334.7 | 543.8 | 456.1 | 445.2 |
| C1, RANGE 0 (pF) | 31.83 | 35.44 | 28.36 | 28.34 | 31.86 |
| C1, RANGE 1 (pF) | 8.222 | 9.182 | 7.305 | 7.327 | 8.242 |
| C2, RANGE 0 (pF) | 63.66 | 70.87 | 56.7 | 56.68 | 63.72 |
| C2, RANGE 1 (pF) | 16.43 | 18.35 | 14.6 | 14.64 | 16.47 |
| source resistance (kOhm) | 19.99 | 21.87 | 17.8 | 16.39 | 20.65 |
| load resistance (Ohm) | 1899 | 2091 | 1681 | 1571 | 1957 |

Generated by `python3 -m sikquad.datasheet` from `signoff run signoff/sikquad.toml --release` of this tree on 2026-12-24, which ended SIGNOFF PASS.
<!-- generated model parameters: end -->

## Conveyor

One conveyor at code 32 on the real bias, trim mirror and VCM, X driven through the 20 kOhm ||
2 pF source, Z into the output load (`signoff sim signoff/sikquad.toml conveyor --corner tt` of
2026-12-24, extracted cccii and trim mirror, before trim):

| parameter | value |
|---|---|
| Rx at 100 kHz | 1812 Ohm (a second conveyor of the same part: 1812 Ohm) |
| alpha = i_z / i_x | 0.992 |
| beta = v_x / v_y | 0.936 |
| Y port | 266 kOhm, 0.95 pF (with the trim mirror's output capacitance on I0P and I0N, which Y charges through the loop diodes) |
| Z port | 3.2 MOhm, 0.15 pF |
| V_DS of the I0 source and sink | 554 and 350 mV |

## Layout

![cccii](cccii_layout.png)
![trim_mirror](trim_mirror_layout.png)

## Limitations

- THD at the fixed code 0 misses 1% at the hot and mixed crossings (1.71% at ff_hot, up to 5.66% at
  sf, 1.71 V, -40 C, in `make crossings`, doc/crossings.md). The production trim never
  chooses code 0 there (it picks 14 to 49), and four recorded attempts did not reach 1% at every
  crossing (doc/failures.md).
- With 100 Ohm in series with the VCM buffer (design review F1) the attenuation at 10 f0 is 37.9 dB
  at tt, 38.8 dB at ss_cold and 35.7 dB at ff_hot (`make review-f1`): VCM wiring must stay well
  under 100 Ohm.
- At ss_cold the trim chooses code 63: the slow corner has no trim span to spare.
- THD meets 1% with little margin at ss_cold_rc_low (the thd_corners row), and the stretch row
  (0.3%) is missed.
