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
- f0 within 3% after a two-point production trim at 27 C, within 8% from -40 to 85 C, within
  1.5% from 1.71 to 1.89 V with the code trimmed at 1.80 V
- -3 dB frequency after trim within 3% of 2.0 and 8.0 MHz and within 1.5% of f0 in both ranges,
  at 27 C
- current input from a 20 kOhm source, current output into an on-chip load for a 2 pF ADC sampler
- THD under 1% at 50 uA peak and 100 kHz, SNR of 58 dB over 1 kHz to 20 MHz
- 1.33 mA from the supply at tt; I0 settles within 1.8 us and the supply current within 2.9 us
  of the end of the supply ramp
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

The input current enters IN, whose impedance is the input conveyor's Rx (about 1.7 kOhm at code
32). The source's share of the current is lost, so the DC gain is -k with k = Zs/(Zs + Rx), about
-0.93 for 20 kOhm. The output current leaves IOUT, which is tied to OUT, and the on-chip load turns
it into about 1.9 kOhm times I_out against VCM. The ADC must sample OUT against VCM, because VCM
also returns the source's current. VCM is VDD/2 from a resistor divider buffered by a class-AB
Miller follower.

    I_out / I_in = -k / (s^2 C1 C2 Rx^2 + s C2 Rx + 1),   w0 = 1 / (Rx sqrt(C1 C2)),   Q = sqrt(C1 / C2)

f0 and Q are the natural frequency and Q of the dominant complex pole pair of I_out / I_in, read
from a rational fit of the whole AC sweep (10 kHz to 300 MHz). The corner that a user reads is the
-3 dB frequency of I_out, given beside f0 below; the conveyors' current-gain poles and the
source's capacitance add about 9 ns of phase delay at 8 MHz but little loss, and a Q near 0.716 in
the high range keeps its corner within about 1% of f0.

The trim code sets I0 = I_u (19 + code) in all three conveyors, and f0 follows I0 to the power of
0.69 to 0.77. The production trim measures f0 at codes 16 and 48 in the low range at 27 C, fits the power
law, computes the code and checks one neighbour, measuring both ranges there: of the two codes it
keeps the one whose worse range error is smaller. At ss_cold (ss, 1.71 V, 27 C, passives high) the
trim chooses code 52, at ff_hot code 15.

## Electrical characteristics

Every row of the specification and the project's own rows, from one whole run of
`signoff/sikquad.toml` at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, passives high),
ff_hot (ff, 1.89 V, 85 C, passives low), sf_cold_lv_low (sf, 1.71 V, -40 C, passives low) and
fs_hot_lv (fs, 1.71 V, 85 C), and ten fixed-seed mismatch samples at tt on the rows that have them
(thirty on the f0_temp statistics).
"Typical" is tt without mismatch (two values are the two ranges, more are the temperatures of the
trim rows); "worst" is the value nearest its limit or furthest past it. "After" means at the code
that the production trim chose in that run. The SNR is an estimate from .noise.

<!-- generated rows: begin -->
| row | limit | typical (tt) | worst | where worst | source | trim | status |
|---|---|---|---|---|---|---|---|
| f0_trim_lo: f0 after trim, low range, from 2.0 MHz, 27 C | -3 .. 3 % | -0.0596 | -0.8813 | tt temp=27 sample 4 | extracted core | after | met |
| f0_trim_hi: f0 in the high range with the low range's code, from 8.0 MHz, 27 C | -3 .. 3 % | 0.6985 | 0.8785 | tt temp=27 sample 8 | extracted core | after | met |
| f0_temp: f0 at -40 C and 85 C with the 27 C code held, both ranges, from target | -8 .. 8 % | 0.0691, 0.7269, -0.9321, 0.6584 | -3.118 | tt temp=27 sample 3 | extracted core | after | met |
| q: Q at the trimmed code, both ranges, at 27 C and at -40 C and 85 C | 0.6 .. 0.81 | 0.6978, 0.7159, 0.6987, 0.7174, 0.6934, 0.711 | 0.7218 | tt temp=27 sample 6 | extracted core | after | met |
| thd: THD of the output current, 50 uA peak at 100 kHz, both ranges | at most 1 % | 0.392, 0.1745 | 0.5251 | tt sample 10 | extracted core | after | met |
| thd_stretch: THD of the output current, 50 uA peak at 100 kHz (stretch) | at most 0.3 % | 0.392, 0.1745 | 0.7981 | sf_cold_lv_low | extracted core | after | missed, stretch |
| snr: output SNR, 50 uA peak, noise from .noise integrated 1 kHz to 20 MHz, high range | at least 58 dB | 58.24 | 58.24 | tt | extracted core, .noise estimate | before, code 32 | met |
| idd: supply current at mid code, idle, from a transient | at most 2 mA | 1.332 | 1.332 | tt | extracted core | before, code 32 | met |
| startup: I0 within 1% of its final value, after the end of a 10 us supply ramp | at most 5 us | 0.5164, 0.5564 | 1.75 | ss_cold | extracted core | before, code 32 | met |
| main_tt: untrimmed f0 at mid code, low range, from 2.0 MHz: the design is centred | -5 .. 5 % | -0.0121 | -0.0121 | tt | extracted core | before, code 32 | met |
| main: output current attenuation at ten times the run's f0 against DC, low range, mid code | at least 35 dB | 41.95 | 41.38 | ss_cold | extracted core | before, code 32 | met |
| out_pole: pole of the output load: v(OUT, VCM) against the output current, 2 pF ADC capacitor | at least 30 MHz | 48.46, 46.25 | 36.71 | ss_cold temp=85 | extracted core | before, code 32 | met |
| vcm_pm: phase margin of the signal-ground buffer's loop, with its real load | at least 45 deg | 92.2, 92.38 | 88.79 | ff_hot | extracted core | before, code 32 | met |
| model_f0: model f0 against the transistor filter at the same code and range | -3 .. 3 % | -0.6492, -1.012 | -1.063 | ff_hot | model against the extracted core | before, code 32 | met |
| search_lo: f0 after the on-chip trim search, low range, from 2.0 MHz, 27 C, whole circuit with the search logic | -3 .. 3 % | | | | not built (signoff/pending) | - | not measured in this run |
| search_hi: f0 in the high range with the search's code, from 8.0 MHz, 27 C | -3 .. 3 % | | | | not built (signoff/pending) | - | not measured in this run |
| search_logic: failed checks of the search logic's self-checking Icarus bench around the filter model | at most 0 | | | | not built (signoff/pending) | - | not measured in this run |
| search_reset: outputs of the search logic that are unknown (x or z) after reset, in Icarus | at most 0 | | | | not built (signoff/pending) | - | not measured in this run |
| search_routed: DRC and antenna violations of the search logic routed by the kit's stock OpenROAD flow | at most 0 | | | | not built (signoff/pending) | - | not measured in this run |
| search_slack: worst setup and hold slack of the routed search logic at the slow and fast corners with a 5% derate | at least 0 ns | | | | not built (signoff/pending) | - | not measured in this run |
| stopband: least attenuation of v(OUT, VCM) from 10 f0 to 300 MHz, both ranges | at least 35 dB | 43.13 | 42.39 | ss_cold | extracted core | before, code 32 | met |
| f0_trim_lo_corners: f0 after trim, low range, from 2.0 MHz, 27 C, every corner without mismatch | -3 .. 3 % | -0.0596 | 0.914 | sf_cold_lv_low temp=27 | extracted core | after | met |
| f0_trim_hi_corners: f0 in the high range with the low range's code, from 8.0 MHz, 27 C, every corner without mismatch | -3 .. 3 % | 0.6985 | -0.7271 | fs_hot_lv temp=27 | extracted core | after | met |
| f0_temp_corners: f0 at -40 C and 85 C with the 27 C code held, both ranges, every corner without mismatch | -8 .. 8 % | 0.0691, 0.7269, -0.9321, 0.6584 | 3.769 | fs_hot_lv temp=27 | extracted core | after | met |
| q_corners: Q at the trimmed code, both ranges, at 27, -40 and 85 C, every corner without mismatch | 0.6 .. 0.81 | 0.6978, 0.7159, 0.6987, 0.7174, 0.6934, 0.711 | 0.6882 | ss_cold temp=27 | extracted core | after | met |
| thd_corners: THD of the output current, 50 uA peak at 100 kHz, both ranges, every corner without mismatch | at most 1 % | 0.392, 0.1745 | 0.7981 | sf_cold_lv_low | extracted core | after | met |
| model_q: model Q minus the transistors' Q at code 32, both ranges | -0.03 .. 0.03 | -0.0033, -0.0005 | -0.0115 | sf_cold_lv_low | model against the extracted core | before, code 32 | met |
| model_snr: model SNR minus the transistors' SNR, code 32, high range, 50 uA peak, 1 kHz to 20 MHz | -1 .. 1 dB | -0.271 | -0.334 | sf_cold_lv_low | model against the extracted core | before, code 32 | met |
| model_code: trim code of the production procedure's two-point fit on the model minus the transistors', unrounded, 27 C | -1 .. 1 | -0.02 | 0.51 | fs_hot_lv temp=27 | model against the extracted core | after | met |
| model_q_trimmed: model Q minus the transistors' Q at the transistors' trimmed code, both ranges, 27 C | -0.03 .. 0.03 | -0.0033, -0.0005 | -0.0049 | sf_cold_lv_low temp=27 | model against the extracted core | after | met |
| f0_supply: f0 at 1.71 and 1.89 V with the code trimmed at 1.80 V, against its 1.80 V value, both ranges, 27 C | -1.5 .. 1.5 % | -0.2372, 0.1982, -0.5502, 0.3592 | -0.8435 | ss_cold temp=27 | extracted core | after, code trimmed at 1.80 V | met |
| f0_temp_lo_cold_3sigma: f0 at -40 C with the 27 C code held, low range, mean +- 3 sigma over 30 samples at tt | -8 .. 8 % |  | -4.4 | tt temp=27, 3sigma of 30 samples | extracted core | after | met |
| f0_temp_lo_cold_mean: f0 at -40 C with the 27 C code held, low range, mean over 30 samples at tt | -3 .. 3 % |  | -0.6035 | tt temp=27, mean of 30 samples | extracted core | after | met |
| f0_temp_lo_hot_3sigma: f0 at 85 C with the 27 C code held, low range, mean +- 3 sigma over 30 samples at tt | -8 .. 8 % |  | -3.783 | tt temp=27, 3sigma of 30 samples | extracted core | after | met |
| f0_temp_lo_hot_mean: f0 at 85 C with the 27 C code held, low range, mean over 30 samples at tt | -3 .. 3 % |  | -1.14 | tt temp=27, mean of 30 samples | extracted core | after | met |
| f0_temp_hi_cold_3sigma: f0 at -40 C with the 27 C code held, high range, mean +- 3 sigma over 30 samples at tt | -8 .. 8 % |  | -4.09 | tt temp=27, 3sigma of 30 samples | extracted core | after | met |
| f0_temp_hi_cold_mean: f0 at -40 C with the 27 C code held, high range, mean over 30 samples at tt | -3 .. 3 % |  | -0.04365 | tt temp=27, mean of 30 samples | extracted core | after | met |
| f0_temp_hi_hot_3sigma: f0 at 85 C with the 27 C code held, high range, mean +- 3 sigma over 30 samples at tt | -8 .. 8 % |  | 2.727 | tt temp=27, 3sigma of 30 samples | extracted core | after | met |
| f0_temp_hi_hot_mean: f0 at 85 C with the 27 C code held, high range, mean over 30 samples at tt | -3 .. 3 % |  | 0.4541 | tt temp=27, mean of 30 samples | extracted core | after | met |
| startup_idd: supply current within 1% of its final value after the 10 us supply ramp | at most 5 us | 2.456 | 2.91 | ss_cold | extracted core | before, code 32 | met |
| corner_lo: -3 dB frequency of I_out after trim, low range, from 2.0 MHz, 27 C, every corner without mismatch | -3 .. 3 % | 0.6695 | 0.9534 | sf_cold_lv_low temp=27 | extracted core | after | met |
| corner_hi: -3 dB frequency of I_out in the high range at the trimmed code, from 8.0 MHz, 27 C, every corner without mismatch | -3 .. 3 % | 0.5143 | -0.9492 | ss_cold temp=27 | extracted core | after | met |
| ratio: range ratio f0_hi / (4 f0_lo) - 1 at codes 16 and 48 and at the trimmed code, 27 C, every corner without mismatch | -1 .. 1 % | 0.1474, 0.9514, 0.7585 | -0.9556 | sf_cold_lv_low temp=27 | extracted core | codes 16 and 48, and after | met |
| q_hi_trimmed: Q of the high range's dominant pole pair at the trimmed code, 27 C, every corner without mismatch | 0.69 .. 0.725 | 0.7159 | 0.7185 | fs_hot_lv temp=27 | extracted core | after | met |
| corner_f0: -3 dB frequency over the pole pair's f0, minus 1, at the trimmed code, both ranges, 27 C, every corner without mismatch | -1.5 .. 1.5 % | 0.7295, -0.1829 | 1.091 | ff_hot temp=27 | extracted core | after | met |
| model_corner: model -3 dB frequency against the transistors' at code 32, both ranges | -3 .. 3 % | -0.432, -1.813 | -2.297 | sf_cold_lv_low | model against the extracted core | before, code 32 | met |

Generated by `python3 -m sikquad.datasheet` from the .ci/run of commit 7b3b4aa in a fresh clone with an empty HOME on 2026-12-25 (its `signoff run signoff/sikquad.toml`, which ended SIGNOFF OPEN: the six rows of the on-chip trim search are not built).
<!-- generated rows: end -->

The trimmed part's -3 dB frequency of I_out (the corner the user reads) beside its dominant pole
pair's f0 and Q in both ranges, and the range ratio f0_hi / (4 f0_lo) - 1 at the trim codes and at
the trimmed code, each corner at 27 C without mismatch (the trim bench's figures, rows corner_lo,
corner_hi, corner_f0, q_hi_trimmed and ratio):

<!-- generated corner and f0: begin -->
| corner | code | RANGE 0: f0 / -3 dB (MHz) | Q | -3 dB from 2.0 MHz (%) | RANGE 1: f0 / -3 dB (MHz) | Q | -3 dB from 8.0 MHz (%) | f0_hi / (4 f0_lo) - 1 at 16, 48, trimmed (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 32 | 1.9988 / 2.0134 | 0.698 | +0.67 | 8.0559 / 8.0411 | 0.716 | +0.51 | +0.15, +0.95, +0.76 |
| ss_cold | 52 | 1.9886 / 1.9836 | 0.692 | -0.82 | 7.9971 / 7.9241 | 0.716 | -0.95 | -0.25, +0.53, +0.54 |
| ff_hot | 15 | 1.9903 / 2.0120 | 0.703 | +0.60 | 7.9674 / 7.9805 | 0.714 | -0.24 | +0.10, +0.81, +0.08 |
| sf_cold_lv_low | 22 | 2.0183 / 2.0191 | 0.698 | +0.95 | 8.0098 / 7.9441 | 0.708 | -0.70 | -0.96, -0.65, -0.78 |
| fs_hot_lv | 25 | 1.9876 / 2.0010 | 0.698 | +0.05 | 7.9418 / 7.9431 | 0.719 | -0.71 | -0.44, -0.27, -0.11 |

Generated by `python3 -m sikquad.datasheet` from the .ci/run of commit 7b3b4aa in a fresh clone with an empty HOME on 2026-12-25 (its `signoff run signoff/sikquad.toml`, which ended SIGNOFF OPEN: the six rows of the on-chip trim search are not built).
<!-- generated corner and f0: end -->

The drawn cells have their own rows on their extraction: the conveyor's current gain alpha (0.97 to
1.03) in `signoff/cccii.toml` and the trim mirror's step at the carry from code 31 to 32 (1 to 3%)
in `signoff/trim_mirror.toml`.

### Supply rejection

Ripple on VDD reaches the output voltage v(OUT, VCM) as below, in dB of gain from the supply pin
(before trim, code 32, every corner, extracted core, `make psrr`). No row holds it.

<!-- generated psrr: begin -->
| corner | process | VDD | temperature | range | 100 kHz | 1 MHz | 10 MHz | worst, 1 kHz to 300 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | low (2 MHz) | -53.3 dB | -40.1 dB | -32.9 dB | -28.1 dB at 50.3 MHz |
| tt | tt | 1.8 V | 27 C | high (8 MHz) | -53.9 dB | -45.1 dB | -31.4 dB | -27.8 dB at 44.9 MHz |
| ss_cold | ss | 1.71 V | -40 C | low (2 MHz) | -52.2 dB | -37.3 dB | -33.7 dB | -30.0 dB at 42.3 MHz |
| ss_cold | ss | 1.71 V | -40 C | high (8 MHz) | -53.0 dB | -43.0 dB | -30.9 dB | -29.3 dB at 31.8 MHz |
| ff_hot | ff | 1.89 V | 85 C | low (2 MHz) | -54.3 dB | -42.5 dB | -32.2 dB | -27.0 dB at 63.4 MHz |
| ff_hot | ff | 1.89 V | 85 C | high (8 MHz) | -54.8 dB | -47.1 dB | -32.9 dB | -26.6 dB at 63.4 MHz |
| sf_cold_lv_low | sf | 1.71 V | -40 C | low (2 MHz) | -44.9 dB | -37.0 dB | -33.0 dB | -28.2 dB at 56.5 MHz |
| sf_cold_lv_low | sf | 1.71 V | -40 C | high (8 MHz) | -45.0 dB | -40.0 dB | -32.7 dB | -27.9 dB at 47.5 MHz |
| fs_hot_lv | fs | 1.71 V | 85 C | low (2 MHz) | -56.7 dB | -36.8 dB | -32.1 dB | -27.6 dB at 47.5 MHz |
| fs_hot_lv | fs | 1.71 V | 85 C | high (8 MHz) | -57.4 dB | -38.8 dB | -27.6 dB | -25.7 dB at 37.7 MHz |

Copied from psrr.md: generated by `make psrr` on 2026-12-25 07:35 UTC from the `signoff sim` run of the psrr bench (`benches/psrr.sp`) on the tree of commit 7b3b4aa-dirty. Do not edit: rerun the command.
<!-- generated psrr: end -->

## Typical curves

The curves are from one `make plots` on 2026-12-25 of the circuits of commit 7b3b4aa (`signoff sim` of the trim,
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
trim is then run on each draw's model. Figures from the run of 2026-12-25 on commit 7b3b4aa
(`make montecarlo` inside `make plots`, its printout in build/montecarlo/montecarlo.txt), before trim unless named:

| figure | RANGE 0 | RANGE 1 |
|---|---|---|
| Rx sigma, common / own to each conveyor | 4.08% / 2.43% | same |
| MIM sigma, C1 low range / C2 high range | 0.022% / 0.033% | |
| untrimmed f0 from target, model: mean, sigma | -0.52%, 4.29% | -0.17%, 4.04% |
| untrimmed f0, model: least, greatest | -15.1%, +17.2% | -14.2%, +16.1% |
| untrimmed f0, ten transistor samples: mean, sigma | -1.90%, 4.32% | -1.21%, 4.49% |
| untrimmed f0, ten transistor samples: least, greatest | -10.8%, +4.69% | -10.5%, +5.55% |
| trim codes chosen | 23 to 44 | same code |
| after trim, worst | -1.06% | +1.06% |
| after trim, share of draws within 3% | 100% | 100% of draws in both ranges |

The model's sigma and the ten transistor samples' agree within 0.1 (low range) and 0.5 points
(high range); its mean sits 1.4 and 1.0 points above theirs, where the mean of ten samples has a
standard error of 1.4 points. After trim both ranges hold 3% on every draw; the model's trim
weighs both ranges as the production trim does.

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
port shows near 1.5 MHz; one doublet frequency serves both trim codes and ranges. The terms are
taken at the trim codes 16 and 48, in each range matched at 100 kHz and at that range's f0, and each
follows I0 as a power law between and beyond them (Rx ~ I0^-m). The banks enter as their simulated
capacitances in each range, the source and the load as the fixture's simulated parts, each with the
core's wire-load estimate on its node. Noise is referred to each conveyor's X port as a series voltage and
a shunt current, each white with a 1/f corner, from the Z noise current with X open and with X on
VCM. The nodal equations of nodes IN, A, B and OUT give the response; f0 and Q come from the
benches' measurement on it (the dominant pair of a rational fit of the whole sweep), its -3 dB
frequency from the same response, the trim code from the production procedure on the modelled f0
in both ranges, and the SNR from the modelled output noise with the source's and the load's thermal
noise. The model's f0 is held to the transistors by the specification's row model_f0, and its Q,
corner, code and SNR by the project's rows model_q, model_corner, model_q_trimmed, model_code and
model_snr (table above). The model reads the high range's corner about 1% lower against its f0
than the transistors do (model_corner down to -2.3% at sf_cold_lv_low), from terms it does not
name yet. Codes are compared
unrounded, from the procedure's two-point fit.

Predictions beside the transistors' figures (f0 and Q at code 32 at the corner's temperature, the
code at 27 C):

<!-- generated model predictions: begin -->
| corner | f0 RANGE 0, model / transistors (MHz) | f0 RANGE 1 (MHz) | -3 dB RANGE 0 (MHz) | -3 dB RANGE 1 (MHz) | Q RANGE 0, code 32 | Q RANGE 1, code 32 | trim code at 27 C, model / transistors | SNR, model / transistors (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.9858 / 1.9988 | 7.9743 / 8.0559 | 2.0047 / 2.0134 | 7.8954 / 8.0411 | 0.695 / 0.698 | 0.715 / 0.716 | 32.22 / 32.24 (32 chosen) | 57.97 / 58.24 |
| ss_cold | 1.5224 / 1.5370 | 6.0904 / 6.1489 | 1.5224 / 1.5308 | 5.9832 / 6.1011 | 0.694 / 0.698 | 0.712 / 0.712 | 52.19 / 52.42 (52 chosen) | 60.06 / 60.36 |
| ff_hot | 2.5996 / 2.6253 | 10.6648 / 10.7794 | 2.6327 / 2.6555 | 10.3928 / 10.6049 | 0.673 / 0.682 | 0.704 / 0.708 | 15.46 / 15.20 (15 chosen) | 55.90 / 56.22 |
| sf_cold_lv_low | 2.3426 / 2.3603 | 9.2610 / 9.3280 | 2.3156 / 2.3373 | 8.9395 / 9.1496 | 0.684 / 0.695 | 0.706 / 0.706 | 21.76 / 21.68 (22 chosen) | 58.14 / 58.47 |
| fs_hot_lv | 2.2400 / 2.2628 | 9.0141 / 9.0848 | 2.2699 / 2.2696 | 8.8582 / 9.0084 | 0.693 / 0.689 | 0.708 / 0.714 | 26.00 / 25.49 (25 chosen) | 56.80 / 57.05 |

Generated by `python3 -m sikquad.datasheet` from the .ci/run of commit 7b3b4aa in a fresh clone with an empty HOME on 2026-12-25 (its `signoff run signoff/sikquad.toml`, which ended SIGNOFF OPEN: the six rows of the on-chip trim search are not built).
<!-- generated model predictions: end -->

Parameters at each corner (the model bench's printout):

<!-- generated model parameters: begin -->
| parameter | tt | ss_cold | ff_hot | sf_cold_lv_low | fs_hot_lv |
|---|---|---|---|---|---|
| Rx at 100 kHz, code 16 (Ohm) | 2254 | 2738 | 1844 | 2218 | 1865 |
| Rx at 100 kHz, code 48 (Ohm) | 1378 | 1601 | 1176 | 1302 | 1249 |
| m of Rx ~ I0^-m | 0.7582 | 0.8263 | 0.6917 | 0.8205 | 0.6175 |
| Rx above the doublet (Ohm), code 16, RANGE 0 | 2239 | 2728 | 1815 | 2208 | 1831 |
| Lx (nH), code 16, RANGE 0 | -93.67 | -477.5 | 234.8 | -349.4 | 602.7 |
| alpha0, code 16, RANGE 0 | 0.9891 | 0.9891 | 0.9872 | 0.9869 | 0.9881 |
| alpha pole (MHz), code 16, RANGE 0 | 62.28 | 58.15 | 66.2 | 74.68 | 61.06 |
| beta0, code 16, RANGE 0 | 0.9483 | 0.9633 | 0.9029 | 0.9502 | 0.8919 |
| beta pole (MHz), code 16, RANGE 0 | 107.8 | 72.13 | 159.5 | 93.32 | 354.5 |
| Ry below the doublet (kOhm), code 16, RANGE 0 | 1062 | 605.5 | 1138 | 209.8 | 511.4 |
| Ry above the doublet (kOhm), code 16, RANGE 0 | 874.4 | 419.6 | 853 | 123.7 | 261.2 |
| Cy (pF), code 16, RANGE 0 | 0.5697 | 0.6585 | 0.5528 | 0.6829 | 0.6863 |
| Gz (uS), code 16, RANGE 0 | 0.2557 | 0.2234 | 0.4132 | 0.2785 | 0.3861 |
| Cz (pF), code 16, RANGE 0 | 0.1548 | 0.1537 | 0.1924 | 0.1509 | 0.1615 |
| doublet (MHz), code 16, RANGE 0 | 1.993 | 1.412 | 2.508 | 1.993 | 3.157 |
| Zx share below the doublet, code 16, RANGE 0 | 1.007 | 1.004 | 1.016 | 1.004 | 1.019 |
| alpha share below the doublet, code 16, RANGE 0 | 1.002 | 1.002 | 1.003 | 1.003 | 1.003 |
| beta share below the doublet, code 16, RANGE 0 | 1.046 | 1.03 | 1.084 | 1.039 | 1.104 |
| Rx above the doublet (Ohm), code 16, RANGE 1 | 2238 | 2725 | 1818 | 2206 | 1842 |
| Lx (nH), code 16, RANGE 1 | -138 | -442 | 121.2 | -311.3 | 236.4 |
| alpha0, code 16, RANGE 1 | 0.9926 | 0.9915 | 0.992 | 0.9904 | 0.9933 |
| alpha pole (MHz), code 16, RANGE 1 | 59.77 | 55.81 | 63.82 | 71.48 | 58.5 |
| beta0, code 16, RANGE 1 | 0.9398 | 0.9503 | 0.899 | 0.9373 | 0.9144 |
| beta pole (MHz), code 16, RANGE 1 | 130.8 | 96.15 | 173 | 119.3 | 131.1 |
| Ry below the doublet (kOhm), code 16, RANGE 1 | 1064 | 607.1 | 1140 | 210 | 511.7 |
| Ry above the doublet (kOhm), code 16, RANGE 1 | 558.1 | 306.5 | 524.9 | 108.4 | 197.4 |
| Cy (pF), code 16, RANGE 1 | 0.5534 | 0.628 | 0.5408 | 0.6832 | 0.683 |
| Gz (uS), code 16, RANGE 1 | 0.1589 | 0.1591 | 0.1405 | 0.181 | 0.2155 |
| Cz (pF), code 16, RANGE 1 | 0.1587 | 0.1574 | 0.1977 | 0.155 | 0.1672 |
| doublet (MHz), code 16, RANGE 1 | 1.993 | 1.412 | 2.508 | 1.993 | 3.157 |
| Zx share below the doublet, code 16, RANGE 1 | 1.007 | 1.005 | 1.014 | 1.005 | 1.012 |
| alpha share below the doublet, code 16, RANGE 1 | 0.9989 | 0.9996 | 0.9979 | 0.9991 | 0.9974 |
| beta share below the doublet, code 16, RANGE 1 | 1.056 | 1.044 | 1.089 | 1.053 | 1.077 |
| Rx above the doublet (Ohm), code 48, RANGE 0 | 1365 | 1592 | 1142 | 1293 | 1221 |
| Lx (nH), code 48, RANGE 0 | 85.49 | -68.73 | 341.1 | -37.76 | 524.5 |
| alpha0, code 48, RANGE 0 | 0.9889 | 0.9898 | 0.9864 | 0.9875 | 0.9845 |
| alpha pole (MHz), code 48, RANGE 0 | 76.53 | 72.44 | 80.78 | 92.46 | 71.31 |
| beta0, code 48, RANGE 0 | 0.9407 | 0.9508 | 0.881 | 0.9282 | 0.8802 |
| beta pole (MHz), code 48, RANGE 0 | 165.7 | 108.3 | 213.8 | 132.9 | 1066 |
| Ry below the doublet (kOhm), code 48, RANGE 0 | 423.6 | 201.8 | 467.9 | 54.48 | 143.1 |
| Ry above the doublet (kOhm), code 48, RANGE 0 | 212.8 | 95.91 | 228.7 | 32.67 | 69.64 |
| Cy (pF), code 48, RANGE 0 | 0.5489 | 0.6751 | 0.5357 | 0.763 | 0.6422 |
| Gz (uS), code 48, RANGE 0 | 0.384 | 0.2936 | 0.6007 | 0.3746 | 0.7922 |
| Cz (pF), code 48, RANGE 0 | 0.154 | 0.154 | 0.1722 | 0.1514 | 0.1576 |
| doublet (MHz), code 48, RANGE 0 | 1.993 | 1.412 | 2.508 | 1.993 | 3.157 |
| Zx share below the doublet, code 48, RANGE 0 | 1.01 | 1.006 | 1.03 | 1.007 | 1.023 |
| alpha share below the doublet, code 48, RANGE 0 | 1.001 | 1.001 | 1.001 | 1.001 | 1.001 |
| beta share below the doublet, code 48, RANGE 0 | 1.054 | 1.04 | 1.116 | 1.053 | 1.112 |
| Rx above the doublet (Ohm), code 48, RANGE 1 | 1364 | 1590 | 1147 | 1292 | 1231 |
| Lx (nH), code 48, RANGE 1 | 117.4 | 34.64 | 326.1 | 19.93 | 326.8 |
| alpha0, code 48, RANGE 1 | 0.9919 | 0.9914 | 0.9916 | 0.9908 | 0.9891 |
| alpha pole (MHz), code 48, RANGE 1 | 75.46 | 71.55 | 79.48 | 91.07 | 69.95 |
| beta0, code 48, RANGE 1 | 0.9337 | 0.9409 | 0.8749 | 0.9181 | 0.9007 |
| beta pole (MHz), code 48, RANGE 1 | 212.3 | 145.9 | 267.2 | 157.9 | 176.6 |
| Ry below the doublet (kOhm), code 48, RANGE 1 | 423.6 | 201.8 | 467.9 | 54.5 | 143.1 |
| Ry above the doublet (kOhm), code 48, RANGE 1 | 219 | 94.69 | 225.7 | 30.25 | 72.27 |
| Cy (pF), code 48, RANGE 1 | 0.5705 | 0.7306 | 0.5578 | 0.887 | 0.7563 |
| Gz (uS), code 48, RANGE 1 | 0.2372 | 0.2044 | -0.0715 | 0.2446 | 0.498 |
| Cz (pF), code 48, RANGE 1 | 0.1574 | 0.1573 | 0.1798 | 0.1544 | 0.1643 |
| doublet (MHz), code 48, RANGE 1 | 1.993 | 1.412 | 2.508 | 1.993 | 3.157 |
| Zx share below the doublet, code 48, RANGE 1 | 1.01 | 1.007 | 1.026 | 1.008 | 1.015 |
| alpha share below the doublet, code 48, RANGE 1 | 0.9981 | 0.9994 | 0.9962 | 0.998 | 0.9964 |
| beta share below the doublet, code 48, RANGE 1 | 1.062 | 1.051 | 1.124 | 1.065 | 1.086 |
| e_n white, code 32 (nV/rtHz) | 12.65 | 11.87 | 13.35 | 10.9 | 12.83 |
| e_n 1/f corner (kHz) | 192.9 | 177.7 | 262.6 | 232.9 | 245.5 |
| i_n white, code 32 (pA/rtHz) | 4.463 | 3.761 | 5.317 | 4.284 | 4.938 |
| i_n 1/f corner (kHz) | 543.4 | 470.5 | 618 | 580.8 | 625.4 |
| C1, RANGE 0 (pF) | 31.89 | 35.5 | 28.42 | 28.32 | 31.92 |
| C1, RANGE 1 (pF) | 7.702 | 8.594 | 6.85 | 6.841 | 7.721 |
| C2, RANGE 0 (pF) | 63.59 | 70.79 | 56.65 | 56.46 | 63.65 |
| C2, RANGE 1 (pF) | 14.88 | 16.61 | 13.23 | 13.21 | 14.92 |
| source resistance (kOhm) | 19.99 | 21.87 | 17.8 | 16.57 | 20.65 |
| load resistance (Ohm) | 1899 | 2091 | 1681 | 1580 | 1957 |

Generated by `python3 -m sikquad.datasheet` from the .ci/run of commit 7b3b4aa in a fresh clone with an empty HOME on 2026-12-25 (its `signoff run signoff/sikquad.toml`, which ended SIGNOFF OPEN: the six rows of the on-chip trim search are not built).
<!-- generated model parameters: end -->

## Conveyor

One conveyor at code 32 on the real bias, trim mirror and VCM, X driven through the 20 kOhm ||
2 pF source, Z into the output load, its I0 lines the trim mirror's second output (cc_a's) with
cc_a's wire load (`signoff sim signoff/sikquad.toml conveyor --corner tt --samples 0` of 2026-12-25
on commit 1d5a552, extracted cccii and trim mirror, before trim):

| parameter | value |
|---|---|
| Rx at 100 kHz | 1687 Ohm (a second conveyor of the same part: 1684 Ohm) |
| Rx at 1.71, 1.80 and 1.89 V | 1692, 1687 and 1683 Ohm |
| alpha = i_z / i_x | 0.991 |
| beta = v_x / v_y | 0.992 |
| Y port | 639 kOhm, 0.57 pF (with the trim mirror's output capacitance on I0P and I0N, which Y charges through the loop diodes) |
| Z port | 2.8 MOhm, 0.16 pF |
| V_DS of the I0 source and sink | 339 and 547 mV |

## Layout

![cccii](cccii_layout.png)
![trim_mirror](trim_mirror_layout.png)

## Limitations

- THD is held at 100 kHz only. With 50 uA peak in the upper part of the pass band it exceeds
  1%.
- THD at the fixed code 0 misses 1% at the hot and mixed crossings (1.47% at ff_hot, up to 4.25% at
  sf, 1.71 V, -40 C, in `make crossings` of commit 7b3b4aa, doc/crossings.md). The production trim
  never chooses code 0 there (it picks 15 to 52), and four recorded attempts did not reach 1% at
  every crossing (doc/failures.md).
- With 100 Ohm in series with the VCM buffer (design review F1) the attenuation at 10 f0 is 36.6 dB
  at tt, 37.5 dB at ss_cold and 33.1 dB at ff_hot, under the 35 dB of row main (`make review-f1` of
  2026-12-25): VCM wiring must stay well under 100 Ohm.
- The range ratio f0_hi / (4 f0_lo) - 1 uses most of its 1% budget: -0.93 to +0.90% over the five
  corners at codes 16, 48 and the trimmed code (it rises about 0.9 points from code 16 to 48 and
  sits about 1 point lower at sf_cold_lv_low), and -0.45 to +1.23% over 30 mismatch samples at tt
  (`signoff sim signoff/sikquad.toml trim --corner tt --samples 30` on commit c74aaa9). The high
  range takes the low range's code, so it carries this residual whole; on those samples f0_trim_hi
  reads -0.30 to +1.19%.
- At ss_cold the trim chooses code 52 of 63, at ff_hot 15: the slow corner has 11 codes to spare.
- THD at the trimmed code reaches 0.84% at sf, 1.71 V, 85 C with passives high (code 58) in the
  THD sweep of `make crossings` and 0.80% at sf_cold_lv_low (the thd_corners row), and the stretch
  row (0.3%) is missed.
- At 85 C and 1.71 V the FVF shunt pairs keep less than the 50 mV of V_DS - V_DSAT that the
  architecture budgets at code 63 and the 50 uA peaks (down to -9.4 mV, `make crossings`); the
  rows hold there, and three recorded attempts did not close it (doc/failures.md).
