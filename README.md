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
 [bias]--VBN/VBP-->[trim_mirror]--I0 (source + sink) x3--> cc_in, cc_a, cc_b
 constant-gm on res_high_po, start-up
 [vref_div] VDD/2 --> [vcm_amp] class-AB Miller follower --> VCM (pin)

 IN o--X[cc_in]Y--VCM        A: [capbank1] C1 to VCM    B: [capbank2] C2 to VCM
         Z ------------> A --X[cc_a]Y-- B
                                Z ----> B --X[cc_b]Y--VCM
                                                 Z ----> IOUT o
 OUT o--[rload]--VCM          IOUT tied to OUT: the voltage for the ADC
```

I_out / I_in = -k / (s^2 C1 C2 R^2 + s C2 R + 1), with w0 = 1/(R sqrt(C1 C2)) and k = Zs/(Zs + Rx)
for a source impedance Zs. The whole filter is referenced to VCM: the Y ports, both capacitor banks'
bottom plates and the output load return to it. The ADC must sample OUT against the VCM pin, not
against VSS, because VCM carries the source and load return currents.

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
FVF mirrors copying the X current to Z. The mirrors have no input cascode: each shunt device's
drain is the FVF input, and its V_DS is a resistor drop under a replica of its follower, so the
shunt pairs keep 58 mV or more of V_DS - V_DSAT at rest and at both 50 uA peaks, at codes 32 and 63,
over the corners and the crossings (`margins` bench). The pfet mirror's follower drain sits
0.39 V below the shunt gate, a resistor level shift bypassed by a 2 pF MIM, because the pfet's V_SG
at ff and 85 C is too small to hold both the shunt's V_SD and the follower's. The output cascodes
take the followers' gates, so each copy's V_DS stays near its shunt's.

## Results

| row | limit | worst | least .. greatest | where worst | trim | status |
|---|---|---|---|---|---|---|
| f0_trim_lo: f0 error, low range, 27 C | -3 .. 3 % | -0.72 % | -0.72 .. 0.55 | tt sample 4 | after | met |
| f0_trim_hi: f0 error, high range, same code, 27 C | -3 .. 3 % | 2.71 % | 0.89 .. 2.71 | tt sample 8 | after | met |
| f0_temp: f0 error at -40 and 85 C, code held, both ranges | -8 .. 8 % | -7.74 % | -7.74 .. 5.15 | tt sample 2 | after | met |
| q: Q, both ranges, 27, -40 and 85 C | 0.60 .. 0.81 | 0.762 | 0.655 .. 0.762 | tt sample 5 | after | met |
| the four trim rows at every corner, no mismatch (project rows) | as above | f0_temp 7.28 % | f0_temp -6.07 .. 7.28 | fs_hot_lv | after | met |
| thd: THD, 50 uA peak, 100 kHz, both ranges | at most 1 % | 0.652 % | 0.225 .. 0.652 | tt sample 4 | after | met |
| thd_corners (project row): THD at every corner, no mismatch | at most 1 % | 0.993 % | 0.286 .. 0.993 | ss_cold_rc_low | after | met |
| thd_stretch (stretch) | at most 0.3 % | 0.993 % | 0.286 .. 0.993 | ss_cold_rc_low | after | missed, gates nothing |
| snr: output SNR, high range, 1 kHz .. 20 MHz, estimated from .noise | at least 58 dB | 58.32 dB | | tt | before (code 32) | met |
| idd: supply current, idle | at most 2 mA | 0.854 mA | | tt | before (code 32) | met |
| startup: I0 within 1% after a 10 us ramp | at most 5 us | 2.72 us | 0 .. 2.72 | ss_cold | before (code 32) | met |
| main_tt: untrimmed f0 at code 32, low range | -5 .. 5 % | -3.09 % | | tt | before | met |
| main: attenuation at 10 f0, low range | at least 35 dB | 35.37 dB | 35.37 .. 46.22 | ff_hot | before (code 32) | met |
| out_pole: output pole, -40 and 85 C | at least 30 MHz | 33.4 MHz | 33.4 .. 60.3 | ss_cold, 85 C | before (code 32) | met |
| vcm_pm: phase margin of the VCM buffer, both ranges | at least 45 deg | 82.3 deg | 82.3 .. 90.9 | ff_hot | not trimmed | met |
| model_f0: model f0 against the transistors, both ranges | -3 .. 3 % | -2.22 % | -2.22 .. 1.26 | ss_cold | before (code 32) | met |
| stopband (project row): least attenuation of v(OUT, VCM), 10 f0 .. 300 MHz | at least 35 dB | 31.77 dB | 31.77 .. 38.67 | ff_hot | before (code 32) | missed, pending |

Every figure is from one `.ci/run` of this tree in a fresh clone (`make test`, 9 minutes on
8 cores), whose `signoff run signoff/sikquad.toml` ends SIGNOFF OPEN: the corners tt, ss_cold and
ff_hot of the locked limits, the crossings ss_cold_rc_low (ss, 1.71 V, -40 C, passives low) and
fs_hot_lv (fs, 1.71 V, 85 C) added by the project, and the ten fixed-seed mismatch samples at tt
on the rows that have them. The conveyor and the trim mirror are simulated on their extraction
(parasitic capacitance only); the bias, banks, signal ground and load are schematics with wire-load
estimates (signoff labels such a mixed run "on the schematic"). "After" means at the code that the
production trim chose in that run. The SNR is an estimate from .noise. The model's figure is from
`sikquad/model.py`, compared with the transistor filter. The same run ends SIGNOFF PASS for
`signoff/cccii.toml` and `signoff/trim_mirror.toml`. The record of the other crossings and of codes
0 and 63 is `doc/crossings.md` (`make crossings`).

The production trim measures f0 at codes 16 and 48 in the low range at 27 C, fits f0 against I0
as a power law, computes the code and checks one neighbour (`sikquad/trim.py`). The high range
uses the same code. Rows that are not met yet, and every part not built yet, are listed with their
figures in `signoff/pending`.

## The drawn core

`make layout` runs `layout/draw.py` (klayout.db, with `$PYTHON_EXE`), which draws cccii and
trim_mirror from their netlists' sizes into `build/gds/`. In cccii the loop pairs are split into
halves in wells ordered Y | X X | Y (each loop nfet in an isolated p-well in one deep n-well, each
loop pfet in its own n-well), and the FVF shunt pairs are interleaved A B B A with dummies. In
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
every configuration in `signoff/`: trim_mirror, cccii and sikquad. `make` runs the production trim
at tt and prints f0, Q, the -3 dB frequency and THD. `make crossings` runs each block's bench at the
crossings of the specification's ranges and at codes 0 and 63, and writes `doc/crossings.md`.
`make plots` regenerates the datasheet's curves in `doc/` (it runs `make montecarlo` and `make layout-png` too).

The project needs these tools on PATH: ngspice 45, Magic and netgen (for `signoff`'s DRC and LVS),
Python 3 with NumPy and the klayout module, and `signoff`, the project's sign-off command. The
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
| sikquad/ | measurements, production trim, command benches, table and plots |
| tests/ | unit tests of the measurements and the trim; `tests/faults/` holds planted faults |
| signoff/ | the sign-off configurations (sikquad, cccii, trim_mirror), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings record, layout pictures |
