# sikquad

sikquad is a current-mode second-order Butterworth low-pass filter for the input of a
microcontroller's ADC, on SKY130 at 1.71 to 1.89 V and -40 to 85 C. Its corner is 2 MHz, or 8 MHz
with RANGE high, and a 6-bit code trims it. Three current-controlled conveyors (CCCII+) form the
biquad: each conveyor's X-port resistance Rx, set by its bias current I0, is a filter resistor, and
a C1/C2 ratio of about one half sets Q. The conveyor follows section II of 'High-performance
Second-Generation Controlled Current Conveyor CCCII and High Frequency Applications': a class-AB
mixed translinear loop forms the Y-to-X follower and flipped-voltage-follower mirrors copy the X
current to Z.

```
 T[5:0]                       RANGE
   |                            |
 [bias]--VBN/VBP-->[trim_mirror]--I0 (source + sink) x3--> cc_in, cc_a, [i0_filter] cc_b
 constant-gm on res_high_po, start-up
 [vref_div] VDD/2 --> [vcm_amp] class-AB Miller follower --> VCM (pin)

 IN o--X[cc_in]Y--VCM        A: [capbank1] C1 to VCM    B: [capbank2] C2 to VCM
         Z ------------> A --X[cc_a]Y-- B
                                Z ----> B --X[cc_b]Y--VCM
                                                 Z ----> IOUT o
 OUT o--[rload]--VCM          IOUT tied to OUT: the voltage for the ADC
```

I_out / I_in = -k / (s^2 C1 C2 R^2 + s C2 R + 1), with w0 = 1/(R sqrt(C1 C2)) and k = Zs/(Zs + Rx)
for a source impedance Zs. f0 and Q are the natural frequency and Q of the dominant complex pole
pair of the simulated I_out / I_in, read from a rational (AAA) fit of the whole sweep, 10 kHz to
300 MHz (`sikquad/measure.py`), and the -3 dB frequency of I_out, the corner that the user reads,
is given beside them. The whole filter is referenced to VCM: the Y ports, both capacitor banks'
bottom plates and the output load return to it. The ADC must sample OUT against the VCM pin, not
against VSS, because VCM carries the source and load return currents. cc_b takes its I0 through an
RC to VCM (`i0_filter`): its I0 lines sit one loop diode from VCM, and without the RC they carry
VCM ripple into IOUT above about 30 MHz.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | input | signal current, from a source of 20 kOhm or more |
| IOUT | output | output current (tie to OUT) |
| OUT | output | output voltage across the on-chip load, sampled against VCM |
| VCM | output | signal ground, VDD/2, and the ADC's reference |
| RANGE | input | low: 2 MHz, high: 8 MHz |
| T5..T0 | input | trim code, static; I0 = I_u (19 + code) |

## The conveyor

Each conveyor (`ip/cccii.spice`) is the mixed translinear loop of the reference above, with two
FVF mirrors copying the X current to Z. The loop pairs run in moderate inversion (l = 0.7 um n,
0.35 um p) on 1.11 times the I0 that a weak-inversion loop of the same Rx would take, which gives
cc_b's loop the linear range for the 50 uA peak at the low codes that -40 C with passives low trims
to. The loop copies' drains follow Y, not a rail: xm2's sits a resistor step above a follower of
I0P, with a replica cancelling the top follower's V_SG, and xm4's a step above a follower of Y, so
their V_DS does not move with the supply. Every current-mirror copy in the bias and the trim mirror
sits at its diode's V_SD (low-voltage cascodes) and takes its reference's drawn finger. The mirrors
have no input cascode: each shunt device's drain is the FVF input. The pfet mirror's follower drain
sits 0.39 V below the shunt gate, a resistor level shift bypassed by a 2 pF MIM, because the pfet's
V_SG at ff and 85 C is too small to hold both the shunt's V_SD and the follower's. The output
cascodes take the followers' gates, so each copy's V_DS stays near its shunt's. The `margins`
bench prints every device's V_DS - V_DSAT at rest and at both 50 uA peaks, at codes 32 and 63;
doc/crossings.md records them at the crossings.

## Results

<!-- generated results: begin -->
| row | limit | worst | where worst | source | trim | status |
|---|---|---|---|---|---|---|
| f0_trim_lo | -3 .. 3 % | -0.8813 | tt temp=27 sample 4 | extracted core | after | met |
| f0_trim_hi | -3 .. 3 % | 0.8785 | tt temp=27 sample 8 | extracted core | after | met |
| f0_temp | -8 .. 8 % | -3.118 | tt temp=27 sample 3 | extracted core | after | met |
| q | 0.6 .. 0.81 | 0.7218 | tt temp=27 sample 6 | extracted core | after | met |
| thd | at most 1 % | 0.5251 | tt sample 10 | extracted core | after | met |
| thd_stretch | at most 0.3 % | 0.7981 | sf_cold_lv_low | extracted core | after | missed, stretch |
| snr | at least 58 dB | 58.24 | tt | extracted core, .noise estimate | before, code 32 | met |
| idd | at most 2 mA | 1.332 | tt | extracted core | before, code 32 | met |
| startup | at most 5 us | 1.75 | ss_cold | extracted core | before, code 32 | met |
| main_tt | -5 .. 5 % | -0.0121 | tt | extracted core | before, code 32 | met |
| main | at least 35 dB | 41.38 | ss_cold | extracted core | before, code 32 | met |
| out_pole | at least 30 MHz | 36.71 | ss_cold temp=85 | extracted core | before, code 32 | met |
| vcm_pm | at least 45 deg | 88.79 | ff_hot | extracted core | before, code 32 | met |
| model_f0 | -3 .. 3 % | -1.063 | ff_hot | model against the extracted core | before, code 32 | met |
| search_lo | -3 .. 3 % | | | not built (signoff/pending) | - | not measured |
| search_hi | -3 .. 3 % | | | not built (signoff/pending) | - | not measured |
| search_logic | at most 0 | | | not built (signoff/pending) | - | not measured |
| search_reset | at most 0 | | | not built (signoff/pending) | - | not measured |
| search_routed | at most 0 | | | not built (signoff/pending) | - | not measured |
| search_slack | at least 0 ns | | | not built (signoff/pending) | - | not measured |
| stopband | at least 35 dB | 42.39 | ss_cold | extracted core | before, code 32 | met |
| f0_trim_lo_corners | -3 .. 3 % | 0.914 | sf_cold_lv_low temp=27 | extracted core | after | met |
| f0_trim_hi_corners | -3 .. 3 % | -0.7271 | fs_hot_lv temp=27 | extracted core | after | met |
| f0_temp_corners | -8 .. 8 % | 3.769 | fs_hot_lv temp=27 | extracted core | after | met |
| q_corners | 0.6 .. 0.81 | 0.6882 | ss_cold temp=27 | extracted core | after | met |
| thd_corners | at most 1 % | 0.7981 | sf_cold_lv_low | extracted core | after | met |
| model_q | -0.03 .. 0.03 | -0.0115 | sf_cold_lv_low | model against the extracted core | before, code 32 | met |
| model_snr | -1 .. 1 dB | -0.334 | sf_cold_lv_low | model against the extracted core | before, code 32 | met |
| model_code | -1 .. 1 | 0.51 | fs_hot_lv temp=27 | model against the extracted core | after | met |
| model_q_trimmed | -0.03 .. 0.03 | -0.0049 | sf_cold_lv_low temp=27 | model against the extracted core | after | met |
| f0_supply | -1.5 .. 1.5 % | -0.8435 | ss_cold temp=27 | extracted core | after, code trimmed at 1.80 V | met |
| f0_temp_lo_cold_3sigma | -8 .. 8 % | -4.4 | tt temp=27, 3sigma of 30 samples | extracted core | after | met |
| f0_temp_lo_cold_mean | -3 .. 3 % | -0.6035 | tt temp=27, mean of 30 samples | extracted core | after | met |
| f0_temp_lo_hot_3sigma | -8 .. 8 % | -3.783 | tt temp=27, 3sigma of 30 samples | extracted core | after | met |
| f0_temp_lo_hot_mean | -3 .. 3 % | -1.14 | tt temp=27, mean of 30 samples | extracted core | after | met |
| f0_temp_hi_cold_3sigma | -8 .. 8 % | -4.09 | tt temp=27, 3sigma of 30 samples | extracted core | after | met |
| f0_temp_hi_cold_mean | -3 .. 3 % | -0.04365 | tt temp=27, mean of 30 samples | extracted core | after | met |
| f0_temp_hi_hot_3sigma | -8 .. 8 % | 2.727 | tt temp=27, 3sigma of 30 samples | extracted core | after | met |
| f0_temp_hi_hot_mean | -3 .. 3 % | 0.4541 | tt temp=27, mean of 30 samples | extracted core | after | met |
| startup_idd | at most 5 us | 2.91 | ss_cold | extracted core | before, code 32 | met |
| corner_lo | -3 .. 3 % | 0.9534 | sf_cold_lv_low temp=27 | extracted core | after | met |
| corner_hi | -3 .. 3 % | -0.9492 | ss_cold temp=27 | extracted core | after | met |
| ratio | -1 .. 1 % | -0.9556 | sf_cold_lv_low temp=27 | extracted core | codes 16 and 48, and after | met |
| q_hi_trimmed | 0.69 .. 0.725 | 0.7185 | fs_hot_lv temp=27 | extracted core | after | met |
| corner_f0 | -1.5 .. 1.5 % | 1.091 | ff_hot temp=27 | extracted core | after | met |
| model_corner | -3 .. 3 % | -2.297 | sf_cold_lv_low | model against the extracted core | before, code 32 | met |

Generated by `python3 -m sikquad.datasheet` from the .ci/run of commit 7b3b4aa in a fresh clone with an empty HOME on 2026-12-25 (its `signoff run signoff/sikquad.toml`, which ended SIGNOFF OPEN: the six rows of the on-chip trim search are not built).
<!-- generated results: end -->

The table above is from the sign-off run inside one `.ci/run` of commit 7b3b4aa, whose circuits,
benches and configurations this tree keeps;
`make datasheet` rewrites it from the last whole run. The configuration's corners are tt, ss_cold
and ff_hot of the locked limits and the crossings sf_cold_lv_low (sf, 1.71 V, -40 C, passives low,
the worst THD of the sweep when it was chosen) and fs_hot_lv (fs, 1.71 V, 85 C) added by the
project, with ten fixed-seed mismatch samples at tt on the rows that have them and thirty on the
f0_temp statistics (mean, and mean +- 3 sigma, of each range at -40 and 85 C). On the re-sized
banks the sweep's worst THD is sf, 1.71 V, 85 C with passives high (0.84%, code 58, `make
crossings` of commit 7b3b4aa in doc/crossings.md), and sf_cold_lv_low reads 0.80%; both are within
1%. The conveyor and the
trim mirror are simulated on their extraction (parasitic capacitance only); the bias, banks, signal
ground, I0 line filter and load are schematics with wire-load estimates (signoff labels such a
mixed run "on the schematic"). "After" means at the code that the production trim chose in that
run; f0_supply holds the code trimmed at 1.80 V at 1.71 and 1.89 V. The SNR is an estimate from
.noise. The datasheet (`doc/datasheet.md`) gives each row's typical figure beside its worst, and
the tables here and there are written from the same run by `make datasheet`. The record of the
other crossings and of codes 0 and 63 is `doc/crossings.md` (`make crossings`).

In that run `signoff/trim_mirror.toml` and `signoff/cccii.toml` (DRC, LVS, extraction, their own
rows and layout faults) ended SIGNOFF PASS, and `signoff/sikquad.toml` ended SIGNOFF OPEN: every
row above but the stretch row and the search rows was met at every corner and sample, both
circuit faults were caught, and the six rows of the on-chip trim search (search_lo to
search_slack), which is not built yet, are the open items of `signoff/pending`. The stretch row
thd_stretch (0.3%) is missed and gates nothing. Beside them, `signoff/pending` lists the parts not
built yet (the band-pass output, the core drawn as one placed cell, the trim search) and three
cases of `make crossings` that miss a budget or a row, each with its recorded attempts in
doc/failures.md: THD at the fixed code 0 at the hot and mixed crossings, which no trimmed part
reaches; the shunt pairs' headroom budget at 85 C and 1.71 V; and the range ratio at three
crossings that pair slow transistors with low passives or fast ones with high passives, where the
production trim still holds f0_trim_hi.

The production trim measures f0 at codes 16 and 48 in the low range at 27 C, fits f0 against I0
as a power law, computes the code and checks one neighbour (`sikquad/trim.py`; the bench solves the
two trim codes in one ngspice run and a code with both its neighbours in another, each in both
ranges, and the trim reads the neighbour it asks for). Of the code and its neighbour it keeps the
one whose worse range error, max(|f0_lo err|, |f0_hi err|), is smaller; the high range uses the
same code. The trim bench prints the -3 dB frequency of I_out beside f0 and Q in both ranges, and
the range ratio f0_hi / (4 f0_lo) - 1 at codes 16 and 48 and at the trimmed code (rows corner_lo,
corner_hi, corner_f0, q_hi_trimmed and ratio). Rows that are not met yet, and every part not built yet, are listed with their
figures in `signoff/pending`.

## The model

`sikquad/model.py` predicts f0, Q, the trim code and the output noise from scalar terms that the
single-conveyor bench gives at each corner: Rx, alpha and beta (each with one pole), the Y port as
R || C, the Z port as a conductance (which keeps its sign: well above the band the output
cascodes' phase makes it slightly negative) and a capacitance, the X port's excess phase as a
series inductance, and a doublet near 1.5 MHz that the conveyor's level shift puts into every
port, one frequency for both codes. The terms are taken at the trim codes 16 and 48 and follow I0
as power laws; cc_b's come from the same bench with its I0 line filter. The banks enter as their
simulated capacitances, the source and load as the fixture's, each with the core's wire-load
estimate on its node. The command benches
`model` and `model_trim` print the model's figures beside the transistors' at every corner, and
rows hold them together: model_f0 (the specification's), model_q, model_q_trimmed, model_code,
model_snr and model_corner (the project's; model_corner holds the model's -3 dB frequency at code 32). `make montecarlo` runs 1000
fixed-seed draws of the untrimmed f0 at tt on the model, with the Rx spread taken from 30 samples of
the conveyor bench and the kit's MIM matching, and compares them with the ten transistor samples;
the datasheet gives the figures and the histogram.

## Planted faults

Each configuration plants faults that CI must catch (`tests/faults/`, each a patch whose first
lines say that it is a deliberate test bug):

| fault | configuration | what it breaks | caught by |
|---|---|---|---|
| start_kick_grounded | sikquad | the bias's start-up kick device has its gate on VSS | row startup |
| capbank2_unit_past_switch | sikquad | one switched unit of capbank2 wired past the range switch, so the model's C2 in the high range grows by half | row q_corners |
| loop_pwell_no_dnwell | cccii | a loop nfet's p-well drawn without its deep n-well | lvs |
| trim_fingers_crossed | trim_mirror | two common-centroid fingers crossed in the wiring | lvs |

sikquad has no logic: the trim bits and RANGE drive transistor inverters inside trim_mirror and the
banks, so there is no logic bench, reset test or OpenROAD flow, and no logic fault.

## The drawn core

`make layout` runs `layout/draw.py` (klayout.db, with `$PYTHON_EXE`), which draws cccii and
trim_mirror from their netlists' sizes into `build/gds/`. The netlists give one instance a drawn
finger, so the schematic and the extraction simulate the same model bins, and every mirror copy has
its reference's finger (VBP copies 0.75 um, VBN copies 0.5 um, both l = 2, as the bias's diodes);
segmented resistors are written as their segments. In cccii the loop pairs are split into halves in
wells ordered Y | X X | Y (each loop nfet in an isolated p-well in one deep n-well, each loop pfet in
its own n-well), each half an even finger count mirrored about the pair's centre with its dummies
abutted, the sources strapped on metal to X and Y; the FVF shunt pairs are interleaved A B B A with
dummies, and a VSS substrate ring runs around every well. `cccii()` places devices from the row
lists at its head: a device added to the netlist is placed by adding its name to a list. In
trim_mirror the unit array is common centroid across the three outputs, n and p sides apart, with
dummies around it. `signoff/cccii.toml` and `signoff/trim_mirror.toml` hold each cell to zero DRC
errors (KLayout and Magic), an LVS match, its extraction and one row of its own (the conveyor's
current gain, the trim mirror's step at the carry from code 31 to 32), and each plants a layout
fault that LVS catches. `signoff/sikquad.toml` simulates the extraction of both cells in every
bench; the other blocks stay schematic, with marked wire-load estimates.

![cccii](doc/cccii_layout.png)
![trim_mirror](doc/trim_mirror_layout.png)

## Set-up

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the unit tests (pytest), draws the core (`make layout`) and runs `signoff run` on
every configuration in `signoff/`: trim_mirror, cccii and sikquad, side by side, each on every core.
In a fresh clone of commit 0c437e8 with an empty HOME on 2026-12-25, `.ci/run` (which runs `make
test`) took 10 min 33 s of wall time on 8 cores and 74 minutes of processor time (702% of one core):
cccii and trim_mirror ended SIGNOFF PASS and sikquad SIGNOFF OPEN (the trim search's rows). Each
bench's core-seconds in that run (`make cputime`: each process's time from its log's creation to
its last write, so a process that waited for a core counts its wait; the three configurations
share the 8 cores, and the column adds up to more than the processor time):

| configuration | bench | runs | core-seconds |
|---|---|---|---|
| sikquad | trim (five corners, 30 samples at tt) | 35 | 1739 |
| sikquad | thd | 15 | 1001 |
| sikquad | model_trim | 5 | 309 |
| sikquad | model | 5 | 256 |
| sikquad | startup | 5 | 236 |
| sikquad | startup, rerun for the fault start_kick_grounded | 5 | 226 |
| sikquad | trim_supply | 5 | 169 |
| sikquad | trim, rerun for the fault capbank2_unit_past_switch | 5 | 156 |
| sikquad | stability | 5 | 127 |
| sikquad | lpf | 15 | 97 |
| sikquad | supply | 1 | 22 |
| sikquad | noise | 1 | 10 |
| trim_mirror | trim_step | 13 | 1150 |
| cccii | cccii_alpha | 3 | 8 |
| all | | 118 | 5506 (92 core-minutes) |

DRC, LVS and extraction of the two drawn cells are not counted in it.
`make` runs the production trim
at tt and prints f0, Q, the -3 dB frequency and THD. `make crossings` runs each block's bench at the
crossings of the specification's ranges and at codes 0 and 63, and writes `doc/crossings.md`.
`make montecarlo` runs the model's Monte Carlo and writes `doc/montecarlo.png`. `make datasheet`
writes the tables of `doc/datasheet.md` and this file's results table from the last
`signoff run signoff/sikquad.toml` (in `build/signoff/sikquad`).
`make plots` regenerates the datasheet's curves in `doc/` (it runs `make montecarlo` and `make layout-png` too).
`make psrr` runs the supply-rejection bench at every corner and writes `doc/psrr.md`, which `make
datasheet` copies into the datasheet. `make cputime` prints each bench's core-seconds of the last
whole runs in `build/signoff/`.

The project needs these tools on PATH: ngspice 45, Magic and netgen (for `signoff`'s DRC and LVS),
Python 3 with NumPy, SciPy (1.15 or later, for its AAA fit), Matplotlib and the klayout module, and `signoff`, the project's sign-off command. The
SKY130 kit is read from `$PDK_ROOT/sky130A`. The last line that `signoff run` prints is its verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

## Layout of the repository

| path | content |
|---|---|
| ip/ | one SPICE subcircuit a block, the filter core `sikquad_core.spice` and the top level `sikquad.spice` |
| layout/ | the klayout.db script that draws cccii and trim_mirror, and its picture generator |
| crossings/ | the configuration of the crossings run (not a sign-off configuration) |
| benches/ | ngspice decks, one a bench, and the bench fixture |
| sikquad/ | measurements, production trim, command benches, the model and its Monte Carlo, plots and the datasheet's tables |
| plots/ | the configuration of the datasheet's curves (not a sign-off configuration) |
| tests/ | unit tests of the measurements and the trim; `tests/faults/` holds planted faults |
| signoff/ | the sign-off configurations (sikquad, cccii, trim_mirror), the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, design failures, crossings record, layout pictures |
