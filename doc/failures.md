# Design failures

Each entry is a failure met while designing, with its cause and the fix.
Figures come from the development decks run while designing, which are not kept in the
repository, except where a bench or a make target is named.

## vcm_amp: an output decoupling capacitor made the buffer worse
With 20, 50 and 100 pF from VCM to VSS the phase margin fell to 51, 36 and 28 degrees and |Z|
peaked at 440 to 460 Ohm. The capacitor resonates with the loop's inductive output impedance,
about (Cc + C1)/(gm1 gm2), roughly 4.5 uH. We removed the capacitor, widened the output pfet from
60 to 120 um (mirror load 2 to 4 um) and lengthened the nulling resistor from l = 1 to 2 um. At
ff_hot |Z| at 20 MHz fell from 496 to 384 Ohm and the margin with 10 pF added rose to 64 degrees.
The buffer still exceeds 100 Ohm above 3.4 to 7 MHz; the filter is referenced to VCM, so this
stays an open budget item rather than a row.

## capbank: banks came out high with nominal 8 pF units
C1 read 8.18 and 33.08 pF instead of 8.0 and 32.0: the off-state residual of the switch adds
176 fF and the on-state channel and junction capacitance about 0.9 pF. The MIM unit sides were
reduced to 62.40 um (fixed) and 61.90 um (switched).

## Bench fixture: source resistor 9% low
The first source impedance (res_high_po w = 1, l = 55) simulated as 18.25 kOhm at tt, because the
head resistance was not counted. l = 60.37 gives 20.0 kOhm.

## vcm_amp: 290 Ohm at 20 MHz cost 14 dB of stopband
With the first class-A buffer the whole filter's attenuation at 10 f0 was 27.9 dB at tt, against
41 dB with an ideal VCM. The source return and the C1 current (about 2 I_in above f0) flow into VCM,
and the conveyors' Y-to-X gain has a phase lag near 20 MHz, so VCM ripple is not fully common-mode
to the filter. The buffer now has a class-AB output (pfet and nfet w = 180, the nfet driven through
4 pF from the first stage), a 40 uA input stage and a 94 Ohm + 4 pF snubber: |Z| is 58 to 66 Ohm
at 20 MHz and stop_db 45 to 48 dB. Its first cut drew 650 uA in the nfet instead of 500 uA because
its bias diode sat at a lower V_DS than the output; both output devices were cut to w = 180.

## cccii: uncascoded FVF mirrors copied with 3 to 15% error
The shunt device sat at 0.25 to 0.3 V and the output at 0.9 V, and lvt DIBL moved the copy by
6.6% per 0.6 V even at l = 2. Both sides now have cascodes with one shared gate. L = 0.5 cascodes
still left alpha at 1.014 (25 mV of V_DS mismatch); l = 1 gives 1.005.

## cccii: FVF loop peaking and a drifting follower bias
|alpha| peaked at 1.35 near 168 MHz: the FVF loop's Q was too high. An 8 x 8 um MIM on each FVF gate
and weak-inversion followers removed the peak. At ff_hot alpha then read 1.10 because the follower
gate came from a separate weak-inversion diode that drifted 0.18 V against the cascode bias and
pushed the input cascode into triode. The follower gate is now derived from the cascode gate through
a res_high_po drop, with MOS decoupling on both nodes.

## cccii: beta 0.96 with l = 0.5 loop devices
pfet gm/gds was 17.5 at l = 0.5. l = 1 loop devices give beta 0.978.

## bias: supply sensitivity and branch errors
The plain beta multiplier moved 24 %/V through DIBL in the l = 0.5 m2 and the l = 2 mirror. nfet
cascodes and an l = 4 mirror bring it to 9 %/V. The VBN branch ran 1.6% above the core because its
pfet copy saw a higher V_SD; m5 was narrowed and VBP is taken from an exact cascoded copy of m1.

## bias: I_REF spread of 12% in mismatch
In the first fixed-seed mismatch run I_REF spread from 4.06 to 5.59 uA and I0 at code 32 from 11.1
to 22.4 uA, so untrimmed f0 needed codes from 12 to 62. The core nfets were w = 2, l = 0.5: in weak
inversion a 1 mV offset across them moves I_REF by about 2%. They are now w = 8, l = 2 (same W/L),
which brings the ten samples to 4.74 to 5.32 uA and I0 to 13.6 to 16.9 uA. Enlarging the VBN and
VBP reference devices to the same W/L at larger area was tried and dropped: a w = 8, l = 8 diode
does not give the V_GS of the w = 2, l = 2 devices that copy it, and I_REF read 3.55 uA.

## trim_mirror: wide devices do not scale
One w = 48, l = 4 nfet carried 1.34 times the current of 24 units of w = 2. Every weight is built
from repeated unit instances. The bus filter resistors (first 200 kOhm) with l = 0.35 pass
switches leaked 0.1 uA each at ff_hot and slowed the bus to 10.7 us; l = 2 pass devices, l = 4
pull-ups and 15/30 kOhm fixed both.

## trim_mirror: base too small for the measured exponent
The first cut had N0 = 24. The conveyor's Rx follows I0^-0.85, so r = 1.34^(1/0.85) = 1.41 and
N0 = (63 - 32 r)/(r - 1) = 43. The base is now 43 units and the reference 47 units.

## High range: Q 0.84 with C1/C2 = 1/2
The conveyors' excess phase near 8 MHz raised the high range's Q to 0.82 to 0.88 at 27 C. The
high-range pair was reset to 6.93 and 19.59 pF (C1/C2 = 0.354) with the low-range totals kept.

## Trim span: the slow corner needed code 69
With N0 = 43 (span x1.34 for n = 0.85, as planned) the trim at ss_cold (27 C, res and cap high)
asked for code 69.3: f0 at code 32 is 29% low there, not 21% as estimated, and the fast corner
needs code 10. N0 = 19 spans x0.45 to x1.5 of code 32; ss_cold now trims at code 55 and ff_hot at
17, where one step is 2.3%.

## cccii: alpha lagged 6.7 degrees at 8 MHz
Three conveyors sit in the signal path, so the high range was no longer a biquad: its -3 dB point
was 6.0 MHz and a biquad-times-one-pole fit left 9% rms residual. The l = 1 loop devices, the wide
l = 1 cascodes and the 8 x 8 um MIMs on the FVF gates were the slow parts. The loop devices and
cascodes are now l = 0.35 at the same W/L, the shunt devices l = 0.5, I_B 12.5 uA, and the FVF
compensation MIMs 4 x 4 and 3 x 3 um. Alpha lags 1.5 degrees at 8 MHz at tt and the fit residual is
0.7%. Removing the MIMs alone first left the FVF loops at 10 and -8 degrees of margin. Short
cascodes raised alpha to 1.027 through DIBL; the output cascode was narrowed to 19 um (input 28 um)
to bring it to 1.006. Costs: beta fell from 0.978 to 0.939, THD of one conveyor rose from 0.61 to
0.75%, and its noise from 25 to 28 nA. The top follower xm17 still runs in triode at ff_hot.

## High range: Q 0.59 after the conveyor was made faster
The high-range capacitors had been set to C1/C2 = 0.354 to pull down the Q that the slow
conveyor's excess phase had raised. With the faster conveyor that ratio gave Q = 0.59. The banks
are back at C1/C2 = 1/2 (Q 0.69), with the fixed sides set so that f0_hi/f0_lo = 4.00 at tt.

## THD above 1% at the trimmed code (closed, see the conveyor entries below)
The thd bench trims each corner and sample at 27 C and then measures. Without mismatch THD is 0.64
to 1.15% over the corners; over the ten tt samples it is 0.69 to 1.99%. At tt (code 30, low range)
HD3 is 0.99% and HD2 0.19%. A diagnostic run with a 200 kOhm source in place of 20 kOhm gave more
HD3 (1.27%), so the input current's split against the source is not the main cause. The likely
cause is the class-B swing of the FVF mirrors: each carries I0 + I_B plus a 47 uA peak signal and
runs close to I_B on the other half-wave, in three conveyors in series. HD2 grows with mismatch
between cc_a and cc_b. Attempt 1: the faster conveyor (short loop devices and cascodes) raised one
conveyor's THD from 0.61 to 0.75% and did not help the filter. Still open.

## SNR 56.9 dB against 58 dB (attempt 1)
Attempt 1: VBN and VBP are low-passed in the bias (50 kOhm and 5 pF), because the reference's noise
reached the output through every conveyor's I_B: +0.45 dB. The remaining shares are printed by the
noise bench. cc_b's FVF mirror devices lead, then the trim mirror, then the load.

## Stopband with 100 Ohm on VCM (closed by the I0 line filter, below)
The design review's F1 case, 100 Ohm in series with the buffer output (`make review-f1`), gives
32.2, 34.7 and 29.7 dB at 10 f0 at tt, ss_cold and ff_hot, under the 35 dB of row main. Moving the
bank bottom plates to VCM is not enough on its own, because beta lags near 20 MHz and the return
currents make VCM ripple that the filter does not reject fully. The buffer's 58 to 66 Ohm at 20 MHz
carries the row today; the margin for VCM wiring is still open.

## cccii: the input cascode left the FVF shunts no V_DS
With a cascode between the shunt and the FVF input node, the shunt, the cascode and the follower
share the shunt's V_SG. At tt the top shunt xm15 was 167 mV into triode at the 64 uA peak and xm19
followed the Z swing, which was most of the THD. Shifting the cascode bias only moved the squeeze
to the follower at the opposite peak. The input cascodes were removed: the shunt drain is the FVF
input, and its V_DS is set by a resistor drop under a replica of the follower (I R, not a share of
V_GS). The loop devices give up the headroom. The output cascodes now take the follower's gate,
so the copy's V_DS stays near the shunt's.

## cccii: Rx fell 11% without the input cascodes
The loop copies xm2 and xm4 sit 0.4 V higher than their diodes once the cascodes are gone, and
DIBL at l = 0.35 raised the loop current. Untrimmed f0 read +15.7% at tt. The copies are now 1.5%
narrower than the diodes (-2.3% at tt after the banks were re-centred).

## cccii: the pfet shunt's V_SG is too small at ff, 1.71 V, 85 C
The shunt's V_SD and the follower's V_SD add up to the shunt's V_SG. At ff, 1.71 V, 85 C V_SG is
0.45 V at rest while the shunt needs 0.33 V at the peak, so no bias holds both. A bias that
tracked the shunt's V_SG (a replica shunt with a resistor) kept the follower in saturation at
every corner but left the shunt at -69 mV of margin there; a wider shunt did not help. The
follower's drain now sits a level shift below the shunt gate.

## cccii: a source-follower level shift failed at -40 C
A pfet source follower between the follower drain and the shunt gate grows with V_TH at -40 C,
where the shunt already needs 1 V of V_SG at the peak. At ss_cold the I_B sink had 40 mV of V_DS
at the peak and carried 3 uA of its 7, the FVF loop peaked up to x10 near 400 MHz, and THD at
sf, 1.71 V, -40 C was 2.7%. The shift is now 4 uA through a 94 kOhm res_high_po, bypassed by a
2 pF MIM, which does not grow in the cold.

## cccii: oscillation in the whole filter that the AC check missed
Three variants with an AC peaking of |alpha| under 1.5 at the operating points broke into a 130 to
230 MHz oscillation in the 100 kHz, 50 uA sine, one 14 us into the run, at the top mirror's
low-current valley; a MIM on the FVF input node also caused one. The thd bench then ran for more
than ten minutes. Every variant was afterwards run for 40 us of the sine in the whole filter at
tt, ss_cold, ff_hot and the crossings; the compensation MIM moved to the follower's drain
(top_shift), where 4, 5 and 6 um sides all stay clean.

## cccii: the level-shift current added noise
The shift current enters the follower's drain, so its source and return, fed from VBP and VBN,
reach Z. With 15 uA the bias block's share of the output noise rose from 8 to 23 uV. It now runs
at 4 uA (10.6 uV).

## SNR, attempts 2 and 3
Attempt 2, the conveyor above (shunts at gm/Id 5 and 8.5, I_B 8 uA): 57.59 dB at tt. Attempt 3,
the trim mirror's n units in moderate inversion (w = 0.5, l = 12, from w = 2, l = 4) and bus
resistors of 10 and 5 kOhm: 58.28 dB at tt on the drawn conveyor and trim mirror (noise bench).
p units of w = 1.5, l = 8 gave 58.36 dB and of w = 4, l = 4 58.25 dB on the schematic, but the
first left I0 at 94% of its final value 6 us after the supply ramp at ss_cold (12 us to settle)
and the second settled 9 us after it at sf, 1.71 V, -40 C (`make crossings`), through the slow
p reference; the p units stay w = 8, l = 2. The smaller p units had also taken the stopband at
ff_hot from 33 to 35.8 dB (less drain capacitance on the I0 lines); with w = 8, l = 2 it is back
under 35 dB.

## trim_mirror layout: port VBP unconnected in LVS
A short spine (one track) put its label's centre past the end of the metal. A port's spine now
runs 1.2 um past its last track and the label sits on that piece.

## trim_mirror layout: li spacing on the guard ring, met1 enclosure at the resistor heads
The ring columns' li stopped 0.07 um short of the tap rows' li (li.3, li.c2); the columns' li now
runs into the tap rows. The resistor end contacts had 0.02 um of met1 enclosure (met1.5); they are
set 0.06 um in from the head ends.

## trim_mirror layout: bit 5 off the centre
The odd-count outputs got their single slot last, at the array edge, so bit 5 took the leftover
fingers 5 um off the centre. The odd outputs now take the single slots nearest the centre first,
and the odd weights (bit 0, the base) take the fingers whose mirror belongs to another output.

## trim_mirror: carry step under mismatch
On the schematic and on the drawn cell, the step from code 31 to 32 missed a 1 to 3% band on 6 and
7 of 60 values (sigma 0.58%, from the units). The mismatch row of signoff/trim_mirror.toml holds a
monotonic carry with a step under 2 LSB (0 to 4%); the nominal corners keep 1 to 3%, which a lost
or doubled bit misses.

## f0_temp +10% at fs, 1.71 V, 85 C on the drawn conveyor
With the drawn conveyor as a corner of the configuration, `make crossings` read f0_temp +9.99% in
the high range at fs, 1.71 V, 85 C and -8.49% at sf, 1.71 V, -40 C. The conveyor bench at -40, 27
and 85 C traced it to Rx: on the schematic Rx fell 3.1% from 27 to 85 C at fs, on the extraction
6.4%. The loop devices had been drawn as 1.7 um (n) and 3.5 um (p) fingers; as 3.5 and 7 um
fingers Rx falls 4.4%, and the trim bench reads f0_temp from -3.9 to +6.3% at fs, 1.71 V, 85 C and
from -7.3 to +4.6% at sf, 1.71 V, -40 C. I0 rises 38% from -40 to 85 C at tt (start-up bench)
while kT/q rises 54%, so Rx does not follow kT/q / I0 as a weak-inversion loop would; the rest of
the drift was not traced.

## f0_temp -8.5% on a mismatch sample at -40 C
After the wider loop fingers, the CI run read f0_temp -8.54% (sample 1, high range, -40 C) and
-7.75% in the low range of the same sample: the cold drift of Rx is near the limit on its own,
and the high range fell 1% more. The banks now put f0_hi 2% above 4 f0_lo at 27 C, which leaves
f0_trim_hi at 2.71% on its worst sample and f0_temp from -7.74 to +7.28% over the samples and the
five corners (trim bench, `signoff sim signoff/sikquad.toml trim --samples 10`). Both margins are
thin; the drift itself is the lever left.

## Stopband under 35 dB from 40 to 60 MHz (closed, attempt 4 below)
The lpf bench's least attenuation of v(OUT, VCM) from 10 f0 to 300 MHz is 31.8 dB at ff_hot in the
CI run. Scratch decks, one change at a time at ff_hot: an ideal VCM gives 42.2 dB, ideal I0
currents into cc_b 42.0 dB, ideal cc_in or cc_a move it by 0.5 dB or less, so the floor is VCM
ripple that cc_b's I0 lines carry into it: I0P and I0N sit one loop diode from Y (VCM) and charge
the trim mirror's output capacitance, and cc_b copies that current to IOUT. A cascode on each of
cc_b's I0 lines gave 39.2 dB in a scratch copy but costs about 0.2 V of the I0 sources' headroom,
which is 232 mV at ss_cold_rc_low, code 63. Attempt 1: smaller trim-mirror p units (less drain
capacitance) gave 35.8 dB on the all-schematic filter but slowed the start-up at sf, -40 C, and
were reverted.

## Model: one-pole port terms put f0 2 to 3% low
The model's first cut with scalar terms (alpha and beta with one pole, Y as Ry || Cy, X as Rx plus a
series L, each fitted at DC and over 1 to 20 MHz) gave f0 1.4% low in the low range and 3.4% low in
the high range at tt against the transistors, where the same equations fed with the conveyor
bench's frequency tables gave -0.6 and +1.3% (model bench, `signoff sim signoff/sikquad.toml model
--corner tt`). Node B's net conductance, g_b - alpha beta g_a + 1/Ry, is a small difference, so a
1% error in any term near f0 moves f0 by about as much, and the pole-pair fit reads the response
down to f0 / 10. Fitting the terms at each range's f0, or over its window, left -1 to -3.3% over the
five corners. Swapping one term at a time between table and fit showed every term's table below
f0 / 2 worth 0.5 to 1.3%: the conveyor bench's terms carry a doublet near 1.5 MHz, the top mirror's
level shift (94 kOhm bypassed by 2 pF). With that doublet in each term (its frequency fitted once for
both ranges, each term matched at 100 kHz and at the range's f0), the model reads -2.5 to +0.4%
over the five corners and Q within 0.02.

## THD at code 0 above 1% at the hot and cold crossings (open)
At code 0, I0 is 19/51 of mid code: the loop copies run from about 4 uA at rest to 45 uA at the
50 uA peaks and Rx is 4.9 kOhm, so the loop's voltage-to-current curve compresses. At sf, 1.71 V,
-40 C the X port swings 122 mV with HD3 11%. f0 at code 0 is near 0.67 MHz there, so C2 carries 15
to 20% of the signal at 100 kHz and node B's harmonics reach the output (5.1%); node A adds 2.8%
through C1 from the n/p asymmetry of the curve, the input split 1.9%, each mirror 0.5%. With the
other two replaced by ideal conveyors in scratch decks, cc_in alone gives 1.6% and cc_a with cc_b
5.2%. Resizing the loop leaves HD3 between 9.5 and 11.4%: a weak-inversion loop's linear range is
about n U_T / Rx whatever its size, and strong inversion would take the trim exponent to about 0.5,
which the trim span rule does not allow. THD at sf, 1.71 V, -40 C against the code-0 current: 19
units 5.69%, 25 units 3.9%, 63 units 0.97%, 82 units 0.59%, so 1% there needs about 60 units at
code 0, while ff_hot trims at 33 units and ss_cold needs 82 at code 63: one linear trim cannot do
both. Attempts, `signoff sim crossings/sikquad_crossings.toml thd_code0` on the extracted core,
low / high range:
- Attempt 1, base N0 = 28 with a 0.9 unit (I0 at code 32 up 6%, at code 0 up 33%): sf, 1.71 V,
  -40 C 3.92 / 1.51%, ff_hot 1.07 / 0.62%. Trim, start-up and SNR (58.14 dB) held, but row main
  at ff_hot fell to 34.2 dB (f0 at code 32 rose 3.6% and the I0 lines carry more capacitance).
  Not kept.
- Attempt 2, attempt 1 plus cc_in on twice the trim units (its Rx sets only k): sf, 1.71 V, -40 C
  3.74 / 1.11%. The input split straightened, but nodes A and B lead. Not kept.
- Attempt 3, attempt 2 plus a balanced loop (nfets x0.6, pfets x1.5): v_x HD2 fell from 4.6 to
  1.9%; ff_hot 0.89 / 0.28% is met, sf, 1.71 V, -40 C 3.71 / 1.13% and ff, 1.71 V, 85 C with
  passives high 2.36 / 0.71% are not. Its 2.1 um loop fingers are the width that once gave +10%
  f0_temp at fs, 1.71 V, 85 C. Not kept.
- Attempt 4, codes 0 to 7 clamped onto 8 to 15 (measured as code 8): ff_hot 0.94 / 0.55%, sf,
  1.71 V, -40 C 3.84 / 1.47%. It needs new gates in trim_mirror and a production trim that knows
  the flat codes. Not built.
The cases that miss are not trimmed states: the production trim picks codes 14 to 49 at these
crossings (44 at sf, 1.71 V, -40 C and 49 at ff, 1.71 V, 85 C with passives high).

## Stopband: the fix (attempts 2 to 4)
Attempt 2, an RC on cc_b's I0 lines. Ideal isolation of cc_b's I0 lines (1 H chokes, scratch
decks at ff_hot) gave 40.6 dB, so the floor is the trim mirror's output capacitance that cc_b's
lines charge from VCM. A series 1 kOhm with 10 pF from the mirror side to VCM returns that
capacitance to VCM above 16 MHz: 40.9 dB at ff_hot and 42.2 dB or more at the other corners, SNR
58.84 dB. The F1 case (100 Ohm on VCM) stayed at 33.8 dB at ff_hot, because the ripple then reaches
IOUT by other paths too (ideal isolation of all three conveyors' lines gave 35.2 dB). A damped decap
on VCM resonated with the buffer and was dropped.

Attempt 3, a larger RC (2 kOhm, 20 pF) and the buffer's output stage at 980 uA, which halves VCM's
impedance above the loop's crossover: stopband 42.2 dB, F1 38.1, 38.9 and 35.9 dB. But f0 fell 0.7%
at a given code, fs_hot_lv trimmed one code higher, and the whole run read f0_temp_corners 8.16%
(high range, 85 C) and f0_trim_hi 3.06% on tt sample 8.

Attempt 4, kept: the RC at 1 kOhm and 20 pF (`i0_filter`, 19 mV of I0-source V_DS), the buffer at
980 uA (idd 1.34 mA) and both banks' sides 0.5% smaller, so that f0 at a given code is back where it
was. Stopband 42.2 dB at worst, F1 37.9, 38.8 and 35.7 dB at 10 f0 (`make review-f1`). The model
then read Q 0.038 high at fs_hot_lv (row model_q), because it built cc_b from the plain conveyor
bench; cc_b's terms now come from the same bench with `i0_filter` in its I0 lines.

## f0_trim_hi 3.2% at ff, 1.71 V, 85 C with passives high
After the I0 line filter and the banks' re-centring, `make crossings` read f0_trim_hi 3.23% and
f0_temp +7.93% (high range, 85 C) at ff, 1.71 V, 85 C with passives high: the high range sat 0.5%
higher against the low range than before. Both banks' fixed side went up 0.27% and the switched side
down 0.1%, which lowers f0_hi by about 0.4% against f0_lo. The trim bench at that crossing then read
f0_trim_hi 2.70% and f0_temp up to +7.41%, at sf, 1.71 V, -40 C f0_temp -7.75% (high range), the
cold end's margin that this ratio trades against.

## cccii layout: drawn fingers in other model bins than the schematic
The drawing split devices that the schematic gave as one instance: xm8 and xm11, copies of the
bias's 6 um VBP diode, were drawn as 2 x 4.8 and 2 x 3 um fingers, each in another bin of the
pfet's model than the diode, and the loop pairs and the segmented resistors differed too. Untrimmed
f0 at tt read 2.066 MHz on the schematic and 1.940 MHz on the extraction (-6.1%,
`signoff sim signoff/sikquad.toml lpf --corner tt --samples 0` with and without `--schematic`).
Fix: the schematics give one instance a drawn finger, and every copy takes its reference's finger:
VBP copies 0.75 um (the bias's VBP diode is eight of them), VBN copies 0.5 um (its VBN diode is
four), both at l = 2; the trim mirror's feed and vcm_amp's VBN copies follow. xm8 (13 fingers, 1.6%
over 9.6 um), xm30 (7, 5% over 5 um), xm18 and xm31 (6 and 3, 4% over 2.88 and 1.44 um) moved to
whole fingers. Resistors are their segments in series, each l/4 - 0.75 um, since each extra segment
adds about 1 um of body in heads. The same run then read 2.082 and 2.073 MHz (-0.4%). vcm_amp's
copies, at 16 and 4 um in one finger, had drawn 0.13 mA more once the VBN diode was in 0.5 um
fingers; as 32 and 8 fingers idd is 1.295 mA.

## cccii layout: loop sources through li
The loop sources reached X and Y through the wells' li ring columns: extracted with parasitics "rc"
(scratch copy build/rc/sikquad_rc.toml, `signoff sim build/rc/sikquad_rc.toml conveyor --corner tt
--samples 0`), Rx read 1927 Ohm against 1812 Ohm with "c" (+6.4%). Each source column now rises
on met1 to its net's track, X and Y run on four-track met2 bands and four-column spines: Rx 1769
against 1692 Ohm (+4.6%). The port links now hold under 11 Ohm; the rest sits between the fingers'
sources and their contact columns in the "rc" netlist (hundreds of Ohm a finger in Magic's reduced
network), about 38 Ohm from X and 27 Ohm from Y to their sources. Half-width loop fingers, twice as
many, took these only to 25 and 20 Ohm (extraction of a scratch copy), so finger width is no cure.
Closed by the next entry.

## cccii layout: one contact a source column in rows that face down
With the followers xm14 and xm22 drawn, rx_ohm of the conveyor bench read 1834.9 Ohm on the "rc"
extraction against 1757.0 Ohm on "c" (+4.4%; `signoff sim crossings/sikquad_rc.toml conveyor
--corner tt --samples 0` and `signoff sim signoff/sikquad.toml conveyor --corner tt --samples 0`, as
in `make crossings`; the attempts below used scratch copies of the first with the layout path
changed). Attempts:
- Attempt 1, three licon columns in each loop source column (0.97 um wide): rc 1794.4 Ohm, +2.1%.
- Attempt 2, four columns (1.31 um, cell 101 um wide): rc 1789.6, c 1757.0 Ohm, +1.9%. Returns fell
  because Magic's unreduced network (flat.res.ext of the rc extraction) charged each source column
  194 Ohm (n) or 594 Ohm (p), one licon and one mcon, divided by the columns, plus diffusion from
  the gate edge to the contact's middle that grows with the column's width.
- Cause: one licon and one mcon was all a S/D column got in every row that faces down (the upper
  row of each pair, the loop wells among them, in both drawn cells). Drawing.cuts counted the
  cuts of a box given top to bottom as negative and drew one. Fix: cuts orders its box's corners.
  That alone: rc 1773.8, c 1757.0 Ohm, +0.96%, and alpha on "rc" 0.992 where it was 0.976.
- Kept: the fix and two licon columns in each strapped (loop) source column, 0.63 um: rc 1772.2,
  c 1757.0 Ohm, +0.87% (the two commands above on the drawn cells). Of the rest, 3 to 3.5 Ohm is the
  four-track met2 bands from the loop rows to the spines; eight tracks would give about 0.77% at
  104 x 110 um, not kept.

## f0 over the supply: the loop copies' V_DS (design review R11)
Cause: xm2 and xm4 ran from rail-referenced nodes (top_in = VDD - I R, bottom_in = I R) to X at
VDD/2, so their V_DS moved half the supply and DIBL at l = 0.35 moved the loop current 7% from 1.71
to 1.89 V, on top of I0's 6.8%. `signoff sim signoff/sikquad.toml conveyor --corner tt --samples 0
--schematic --at vdd=1.71,1.8,1.89` read Rx 1812.9, 1704.5, 1624.0 Ohm (-10.4%).

Attempt 1, both followers' bias from the diodes' gates (top from I0P through an nfet follower and
a resistor, bottom from I0N through a pfet follower): the copies' V_DS tracks the diodes' V_GS at
every code, but at code 63 that V_GS takes the shunts' headroom: margins bench shunt_margin_mv 22.5
at ss_cold, and xm5 -78 mV at the 50 uA peak at fs_hot_lv, where the slow pfet diode's V_SG went
into xm4's V_DS. Attempt 2, both from Y through plain followers: a pfet follower's V_SG spans
0.135 (ff_hot) to 0.48 V (ss_cold), which starves xm2 at ff_hot.

Kept: top from I0P (nfet follower xm22, xr2), bottom from Y (nfet follower xm14, xr1, sink xm16),
the copies back at their diodes' widths. Same conveyor command: Rx 1860.5, 1804.0, 1770.6 Ohm
(-4.8%); lpf bench f0_mid_mhz 1.8711, 1.9276, 1.9624 (-2.9% and +1.8% from 1.80 V). Least shunt
margin 50.5 mV (ss_cold_rc_low, xm19, code 63, -50 uA), over tt, ss_cold, ff_hot, ss_cold_rc_low
and fs_hot_lv. The rest of the supply slope is I0: the trim mirror's feeds xfeed1/2 (+5.1% from
1.71 to 1.89 V, V_SD 0.29 to 0.46 V against 0.72 V of xm8) and its P outputs (+1.5%), not yet mended.

## I0 over the supply: bias and trim mirror copies (design review R11)
Cause: the trim mirror's VBP copies xfeed1/2 sat at V_SD = VDD - gate_cn (0.29 to 0.46 V from 1.71
to 1.89 V at tt) against 0.72 V on xm8 in bias, its P outputs at VDD - P (0.31 to 0.40 V) against
0.47 V on their diode, and in bias xm3 and xm5 copied xm4 at 0.55 to 0.73 V and 1.06 to 1.24 V
of V_SD against 0.73 V. A scratch operating-point deck (one conveyor on bias, trim mirror and
signal ground, code 32, tt) read I0 15.60 and 16.65 uA at 1.71 and 1.89 V (+6.7%): xfeed1 +5.1%,
xm8 +1.3%, the P outputs against their diode +1.5%.

Fix: low-voltage cascodes hold xm3, xm4, xm5 and xm8 at one V_SD (vpc from xpb, xpbn); the same
bias (xfb, xfbn) holds xfeed1/2 through xfcas at xm8's V_SD (0.26 V at tt, 0.18 V at ss_cold);
the P reference (xprc) and each P output (xpc1..3) are cascoded from out_bias. xcasr and xcasc
became wide for xfcas's headroom under gate_cn at 1.71 V, -40 C. vpc draws nothing while the core
is off, so it had to follow the start-up kick: the first version (xms4 from start to VSS) started
the core by itself and the start_kick_grounded fault no longer stopped it at tt; xms4 now ties
vpc to gate_p while start is high, and the fault stops the start-up at tt and ss_cold again.
The same deck then read I0 17.17 and 17.29 uA (+0.69%, 3.8 %/V); the N outputs are not
cascoded (no headroom for a cascode under N at ss_cold, code 63) and I0N reads +0.93%.

The bias branches and the higher I0 raised supply current from 1.3432 to 1.3649 mA (supply bench,
tt, schematic); the cascode biases went to 1 uA and the conveyors' FVF replicas to 2.5 uA (xm11,
xm12, xm21, xr1, xr2 rescaled). xr2 at 2.5 uA first left xm19 at 23.9 mV at sf_cold_lv
(margins bench, crossings); l = 85 gives 60.3 mV there.

The two entries above were run on the schematic that gave each device one instance. Written as
drawn (one instance a finger), with the VBP copies in 0.75 um fingers, `signoff sim
signoff/sikquad.toml conveyor lpf trim_supply --corner tt --samples 0 --schematic` read Rx 1766.4,
1757.1, 1750.5 Ohm at 1.71, 1.80, 1.89 V (-0.9%) and f0_supply -0.65 to +0.40%.

## xm2, xm17 and xm20 in triode at 85 C: the top bias's follower V_SG (design review R11)
Cause: with top_in = I0P - V_GS(xm22) - I R + V_SG(xm17), the pfet follower's V_SG (about 0.2 V
less at 85 C than at -40 C) went into xm2's V_DS: `signoff sim signoff/sikquad.toml lpf margins
--corner tt,fs_hot_lv,ff_hot,ss_cold_rc_low --samples 0 --schematic` read xm2 at -70 mV of
V_DS - V_DSAT at fs_hot_lv (-28 mV at ff_hot), xm17 -88 mV and the output cascode xm20 -124 mV
at the 50 uA peaks, +330 mV at ss_cold_rc_low, and stop_db 34.25 dB at fs_hot_lv, 85 C (row main,
at least 35).
Fix: top_in = top_hi + V_SG(xm17) - V_SG(xm25), with xm25 a replica of xm17 in its finger, and
top_hi = I0P - V_GS(xm22) + I R, the resistor between the follower's source and a VBP source
(xm24) above it; xm2's V_DS is V_GS(xm1) - V_GS(xm22) + I R. The same command read xm2 113 to
173 mV over the four corners, xm19 at least 104 mV, stop_db 42.0 dB at fs_hot_lv, 85 C.
Tried on the bottom side as well (bottom_y = I0N + V_SG of a pfet follower, the step below it):
V_SD of xm4 then rose with temperature, f0 at tt read -4.9% at -40 C and +5.5% at 85 C from
27 C, and xm5 fell to -182 mV at fs_hot_lv, code 63. The bottom keeps the nfet follower of Y;
its split of X - VSS leaves xm5 29.8 mV (fs_hot_lv, code 63, -50 uA) and xm4 -9.5 mV (ff_hot,
code 63) at code 63, where neither corner trims (codes 28 and 16); at code 32 xm5 reads 67.8 mV
(fs_hot_lv) and xm4 28.4 mV (ff_hot).

## THD at -40 C with passives low: cc_b's loop in weak inversion (design review R14)
Cause: passives low trim to low codes at -40 C (13 to 22), so cc_b's loop runs on 0.6x the mid-code
I0 against the 50 uA peak; in weak inversion i_x = 2 I0 sinh(v / n U_T). With the supply fixes
above, `signoff sim build/crossings/thd_sweep.toml thd --corner <the ten -40 C, passives-low
sweep corners> --samples 0 --schematic` (the sweep file as `make crossings` writes it) read up to
1.07% (fs, 1.71 V), 1.03% (ff, 1.89 V), 1.02% (tt, 1.89 V), 1.01% (sf, 1.71 V), the low range;
in the thd bench's record HD3 was 0.83 to 0.91%, HD2 0.37 to 0.66%.
Attempt 1, I0 1.22x (feed 11 of 8 fingers) and the pairs at l = 0.89 (n) and 0.41 (p), Rx held:
fs 0.55%, sf 1.00% (HD2 0.60, HD3 0.78%). Attempt 2, l = 1.0 and 0.45: sf 1.09% (HD2 0.80%); in
strong inversion gm/Id of the n and p halves part at the skewed corners. Attempt 3, I0 1.11x
(feed 10 of 8), l = 0.7 and 0.39: sf 0.89%, fs 0.69%, the other eight at most 0.74%; idd 1.319 mA.
The top bias change above (xm2's V_DS from a resistor step of 60 um) then took sf to 0.96% and
fs to 0.77%; 80 um read 0.96%, 100 um 0.93% and 0.73%. Attempt 4, the p pairs at l = 0.37:
sf 0.87%; at 0.42: 1.02%; at 0.35: 0.84% (fs 0.75%).
Kept: l = 0.7 (n) and 0.35 (p), I0 1.11x, the step at 100 um. The extracted sweep is in
doc/crossings.md.

## The bottom FVF's window at ff, 85 C (open)
The bottom bias sets bottom_in = Y - V_GS(xm14) + I R. A fast nfet gives xm14 a small V_GS, so at
ff_hot bottom_in sits high: `signoff sim signoff/sikquad.toml lpf margins trim --corner
tt,fs_hot_lv,ff_hot,sf_cold_lv_low --samples 0 --schematic` read, at code 32 and the 50 uA peaks,
the follower xm7 at -56 mV of V_DS - V_DSAT, the output cascode xm10 at -26 mV and xm4 at 26 mV,
with the shunt xm5 at 242 mV; at fs_hot_lv the split is even (xm4 62, xm5 60 mV) and xm5 reads
21 mV at code 63. The same run read stop_db 41.3 dB and f0_trim_lo -0.66% at ff_hot, and the thd
bench of make crossings 0.56% at ff, 1.71 V, 85 C, passives low. The old rail-referenced bias
(bottom_in = I R) gave xm7 80 mV there, but moved xm4's V_DS with the supply (R11).
Attempt 1, xm14 at w = 0.5, l = 4 (a higher V_GS that varies less with the n corner): the same
margins command read xm4 256 to 403 mV and xm5 -7 to -208 mV over the corners with xr1 unchanged;
the spread of xm4's share over the corners fell only from 164 to 147 mV, so no length of xr1
holds both. Not kept. Open: a bottom reference that follows the shunt's V_GS and still holds xm4's
V_DS against Y.
The shunt pairs' budget of 50 mV (post.SHUNT_PAIRS: xm5, xm9, xm15, xm19) at the crossings, on
the schematic of commit ae88d2d (`signoff sim crossings/sikquad_crossings.toml margins --corner
fs_hot_lv,ff_hot_lv_rc_low,ff_hot_lv_rc_high --samples 0 --schematic`), code 63: xm19 at the
-50 uA peak -5.6, -9.4 and 31.1 mV, xm15 37.7 mV at ff, 1.71 V, 85 C with passives low, and xm5 at
the +50 uA peak 17.2 mV at fs_hot_lv (xm4 48.0 mV at the other peak there).
Attempt 2, xm20 at twice its width (12.5 um fingers): xm19 rose 35 mV (29.1, 25.6 and 65.3 mV);
xm15 and xm5 unchanged. Not kept.
Attempt 3, attempt 2 with xr2 at 80 um (the top step 46 mV lower): the top pair holds (the least
of the four 77.8 and 114.8 mV at the two ff crossings), but at fs_hot_lv xm5 reads 17.7 mV and
xm4 47.8 mV: the bottom window leaves the two 65 mV of margin together, where the budget needs
100, and moving bottom_in gives one what it takes from the other. THD at the cold crossings with
the shorter step was not run. Not kept. The budget stays missed at fs_hot_lv until the bottom
mirror is changed (a reference that follows the shunt's V_GS, or a lower-V_GS shunt).

## Start-up 5.26 us at sf_cold_lv_low: the bit lines' pass switches
Cause: make crossings read row startup at settle_us 5.26 us at sf, 1.71 V, -40 C, passives low
(at most 5 us; 4.60 us on the schematic, `signoff sim signoff/sikquad.toml startup --corner
sf_cold_lv_low --samples 0 --schematic`). A probe of the same deck showed P1 and I0 creeping up
with a 1.1 us time constant while gate_pf had settled: each bit's gate line reaches its units
through xpassp (w = 1, l = 2), and bit 5's line carries 96 unit gates (about 14 pF). Faster
cascode biases (out_bias and vpc at 3x current), the P bus filter at 1 kOhm in place of 5 kOhm,
and the VBP and VBN filters at half their resistance changed nothing (4.54 to 4.62 us). Fix: xpassp at w = 4: the same command read 0.95 us
at sf_cold_lv_low and 1.41 us at ss_cold; make crossings of 2026-12-25 reads 1.15 us there on the
extraction (doc/crossings.md).

## f0_supply -1.87% at fs, 27 C: the feed cascode on the reference's cascode diode
Cause: the whole run read row f0_supply at -1.87% (high range) and -1.49% (low) at fs_hot_lv,
1.71 V against 1.80 V, 27 C (`signoff sim signoff/sikquad.toml trim_supply --corner fs_hot_lv`
gives the same figures). An operating point of the conveyor rig at code 25, fs, 27 C, at 1.80 and
1.71 V, showed the feed cascode xfcas (V_SD - V_DSAT 33 mV at 1.80 V, -45 mV at 1.71 V) and the
feed copies (9 and -11 mV) in triode, and the feed 1.7% lower: xfcas drained into gate_cn, the
top of the reference diode and its cascode diode xcasr, 1.37 V above VSS (xcasr's V_GS was 0.6 V
with its source 0.77 V above the substrate), which left 0.34 V for the feed and its cascode.
Fix: xfcas drains into gate_n, the reference diode alone (0.77 V); gate_cn, the gate of the
copy's cascode xcasc, comes from a replica of its own, 2 VBP fingers (1.25 uA) into one finger
of xcasr and 3 units, at the densities of the old stack. The same operating point then read the
feed 0.16% lower at 1.71 V, and `signoff sim signoff/sikquad.toml trim_supply --corner fs_hot_lv
--schematic` read f0_supply -0.59 to +0.30%. What is left at fs is the P output cascodes xpc1 to
xpc3 (V_SD - V_DSAT 46 mV at 1.80 V, 5 mV at 1.71 V: P1 follows VDD/2 through the conveyor's
diode), 0.5% of current.

## Model: the Z port's conductance negative at 13.5 MHz
Cause: the model bench failed at ff_hot ('no doublet frequency gives positive port terms'): at
code 48 the high range's f0 is 13.5 MHz there, and the conveyor bench's Z port read -0.12 uS of
conductance at that frequency (the output cascodes' phase), which the fit refused as an output
resistance. Fix: the model keeps Gz, the Z conductance, with its sign (Y_z = Gz + s Cz), and the
code-to-code step follows it linearly; the fit at ff_hot then converges.

## CI at 61 minutes (at most 30)
Cause: the 30-sample f0_temp rows added 20 trim runs to a run that already took 49 minutes, and
every whole-filter AC run of the command benches read the kit's models anew (about 5 s) and
solved its operating point twice (the bench's own op and the AC's), each time in 6 to 7 s of
Sparse 1.3 with gmin stepping. Fix: KLU in every deck without .noise (the same AC gain within
1e-9, op in about 2 s) and noopiter for all; the trim's AC runs batched, one ngspice run for the
two trim codes, one for a code and both its neighbours and one for the code's other states, with
one operating point each run and the other cases checked by their gain at 10 kHz; THD taken over
the last of two periods in place of the last three of four (tt, ss_cold, ff_hot and
sf_cold_lv_low read the same THD to four digits); the three configurations run side by side;
the model's conveyor runs cut to their three port sweeps. `.ci/run` in a fresh clone of commit
ae88d2d then took 25 minutes.

## model_f0 3.98% at sf_cold_lv_low, high range
Cause: with the trim mirror's replica in place, CI read model_f0 at +3.98% at sf_cold_lv_low (code
32, high range; ss_cold +2.10%, tt +1.43%); the model's f0 in the high range sat above the
transistors' at every corner. A run of the filter at codes 16, 32 and 48 there read the model
+1.1, +4.0 and +4.8% high, while each conveyor's fitted terms matched its bench within 0.2% (Zx,
alpha) and 1.4% (beta) at the f0 they were fitted at. Two causes, each found by a run of the
transistor filter with a part removed: the wire-load estimates of nodes A and B (without them the
transistors' f0 rose 0.76%) and of the I0 lines (0.49%) were in the core but in neither the model
nor the conveyor bench; and the doublet, fitted at each code apart, wandered from 1.7 MHz (code
48) to 3.8 MHz (code 16). Fix: the model adds the core's wire loads to C1, C2, the source and the
load; the conveyor bench's I0 lines carry cc_a's wire load (45 fF); one doublet frequency for both
codes (it is the level shift's R and C). `signoff sim signoff/sikquad.toml model model_trim` at the
five corners then read model_f0 from -1.15 to +2.12% (sf_cold_lv_low), model_q within 0.023 and
model_code within 0.37.

## f0 read 9 to 14% high in the high range: the pole-pair fit took excess phase for a pole (design review R18)
Cause: f0 and Q were read by a biquad times one real pole fitted over 0.1 to 2 f0. In the high
range the conveyors' current-gain poles near 68 MHz and the source's capacitance add about 9 ns of
phase delay at 8 MHz (-26 degrees, but only -0.1 dB), and the fit took it for a real pole near
11 MHz that the response does not have, so it read f0 and Q high. The trim and every f0 and Q row
stood on that reading, and the banks had been sized to its range ratio (4.02, where the true one
is 3.675 at tt). Fix: `measure.pole_pair` reads the dominant pair from a rational fit of the whole
sweep (AAA, scipy.interpolate), fitted twice at two tolerances that must agree, with the pair's
own -3 dB point checked against the sweep's; the rows then run on it, and the high range's banks
were re-sized (below). The readings of both measurements on the same AC runs, before the banks
changed (`signoff sim signoff/sikquad.toml lpf --corner tt,ss_cold,ff_hot,sf_cold_lv_low,fs_hot_lv
--samples 0` on commit ae35881, code 32, extracted core; the old reading is the fit of commit
f914d42 on the same tables):

| corner | range | old fit f0 MHz, Q | true pair f0 MHz, Q | -3 dB MHz | old/true - 1 |
|---|---|---|---|---|---|
| ff_hot | low | 2.6979, 0.696 | 2.6091, 0.682 | 2.6347 | +3.40% |
| ff_hot | high | 11.1390, 0.780 | 9.7685, 0.691 | 9.4426 | +14.03% |
| ff_hot, -40 C | low | 2.7312, 0.703 | 2.6807, 0.696 | 2.6954 | +1.88% |
| ff_hot, -40 C | high | 11.0159, 0.756 | 9.7890, 0.705 | 9.6325 | +12.53% |
| fs_hot_lv | low | 2.3065, 0.696 | 2.2505, 0.689 | 2.2546 | +2.49% |
| fs_hot_lv | high | 9.3848, 0.772 | 8.2580, 0.699 | 8.0439 | +13.65% |
| fs_hot_lv, -40 C | low | 2.2465, 0.701 | 2.2093, 0.696 | 2.2118 | +1.68% |
| fs_hot_lv, -40 C | high | 9.0358, 0.750 | 8.0567, 0.706 | 7.9273 | +12.15% |
| sf_cold_lv_low | low | 2.3895, 0.691 | 2.3483, 0.695 | 2.3196 | +1.76% |
| sf_cold_lv_low | high | 9.4710, 0.720 | 8.4600, 0.692 | 8.1614 | +11.95% |
| sf_cold_lv_low, 85 C | low | 2.4237, 0.691 | 2.3612, 0.688 | 2.3529 | +2.65% |
| sf_cold_lv_low, 85 C | high | 9.8677, 0.747 | 8.6558, 0.687 | 8.3219 | +14.00% |
| ss_cold | low | 1.5472, 0.699 | 1.5289, 0.698 | 1.5209 | +1.20% |
| ss_cold | high | 6.0889, 0.715 | 5.5841, 0.697 | 5.4481 | +9.04% |
| ss_cold, 85 C | low | 1.5648, 0.699 | 1.5377, 0.697 | 1.5383 | +1.76% |
| ss_cold, 85 C | high | 6.2514, 0.728 | 5.6489, 0.695 | 5.5094 | +10.67% |
| tt | low | 2.0255, 0.702 | 1.9875, 0.698 | 1.9997 | +1.91% |
| tt | high | 8.1465, 0.741 | 7.3030, 0.700 | 7.1671 | +11.55% |
| tt, -40 C | low | 2.0245, 0.702 | 1.9924, 0.698 | 1.9996 | +1.61% |
| tt, -40 C | high | 8.0823, 0.732 | 7.3043, 0.702 | 7.1730 | +10.65% |
| tt, 85 C | low | 2.0189, 0.700 | 1.9706, 0.693 | 1.9848 | +2.45% |
| tt, 85 C | high | 8.2119, 0.748 | 7.3005, 0.695 | 7.1198 | +12.48% |

On that tree the trim bench at the same corners (`signoff sim signoff/sikquad.toml trim` on commit
ae35881) trimmed the low range to -0.63 to +0.98% and left the high range at -7.97 (ff_hot) to
-9.27% (sf_cold_lv_low), and f0_temp at -11.52% (sf_cold_lv_low, high range, -40 C), where the CI
run of commit ae88d2d had read f0_trim_hi at -1.48 to +0.30% over the same corners on the old fit.

## f0_trim_hi -10.4% at ss with passives low, 1.80 V, 27 C (open)
Cause: the new crossing ss_rc_low (design review R21), run once with `signoff sim
crossings/sikquad_crossings.toml trim --corner ss_rc_low --samples 0 -j 2` on the pole-pair
measurement of commit ae35881: the trim chose code 18, the low range read -0.48% and the high range
-10.41% (f0_trim_hi_corners, limit 3%), and the high range's f0_temp -11.66% at -40 C and -10.37% at
85 C (limit 8%); Q 0.696 to 0.703. The high range's banks were sized to the old fit's range ratio
(4.02) where the true ratio is about 3.675 (design review R18), so the whole high range sits about
10% under 8 MHz here, as at the locked corners. Fix: not made here; R18's fix, the high range's
banks re-sized to the true ratio, is the open item. `make crossings` now records this case.

## The corner after trim: corner_hi, ratio and corner_f0 missed on the old banks (design review R18, R21, P1)
Cause: the first runs of the rows on the -3 dB frequency and the range ratio
(`signoff sim signoff/sikquad.toml trim --corner tt,ss_cold,ff_hot,sf_cold_lv_low,fs_hot_lv
--samples 0`) read, after trim at 27 C, corner_hi from -9.13% (tt) to -11.49% (sf_cold_lv_low)
against 8.0 MHz and ratio from -7.93% (tt, code 48) to -9.69% (sf_cold_lv_low, code 16): the high
range's banks were sized to the old fit's ratio f_hi / f_lo of 4.02, where the true ratio is 3.6
to 3.7. Between codes 16 and 48 the ratio moves 0.48 (sf_cold_lv_low) to 0.95 points (ss_cold), and
over the five corners it spans 1.77 points, so the 2-point window of the ratio row leaves almost no
room for centring. corner_f0 reads -1.53% (ff_hot) to -2.62% (ss_cold) in the high range, with the
high range's Q after trim at 0.692 to 0.703: a biquad at Q 0.700 puts its -3 dB point 1.0% under
f0, and the poles above the band (the conveyors' current-gain poles, the source's) take the rest.
The low range holds: corner_lo 0.26 to 1.97%, corner_f0 -0.44 to +0.98%. With the high range 7 to
9% low, the neighbour check that weighs both ranges keeps the code above the low range's own choice
at tt (33 in place of 32: low range +0.82%, high range -7.36%). Fix: the high range's banks re-sized
to the true ratio, with the ratio's code slope and corner spread budgeted inside the 2 points;
the high range's Q set near 0.71 and the excess poles cut (cc_a's I0-line capacitance) so that the
corner sits within 1.5% of f0. With cc_a's lines spaced in the trim mirror and the banks re-sized
(below), the same command on the merged tree (commit c74aaa9) reads corner_lo -0.83 to +0.94%,
corner_hi -1.01 to +0.46%, ratio -0.93 to +0.90%, the high range's Q after trim 0.708 to 0.719
and corner_f0 -0.92 to +1.08%: every row met, the ratio with 0.07 points to spare.

## The high range on the true pole pair: cc_a's I0 lines and the banks (design review R18)
Starting point, `signoff sim signoff/sikquad.toml trim --corner tt --samples 0` on commit ae35881:
code 32, the high range's pair at 7.303 MHz (Q 0.700, -3 dB point 7.167 MHz), f0_trim_hi -8.71%.
cc_a's line N2 carried 490 fF in the drawn trim mirror (`signoff extract signoff/trim_mirror.toml
trim_mirror`), 332 fF of it coupling to N1 and N3 along the met2 channel tracks of the unit array.
With those two couplings deleted from the extraction the pair read 7.454 MHz (corner 7.334).

### One free track beside cc_a's lines was not enough
Cause: with one free track and spine column each side of P2 and N2 (QUIET_GAP = 1), the
extraction still gave N2 320 fF (109 fF to N3, 69 fF to N1): a 0.54 um space still couples along
some 1.5 mm of channel track. Fix: three free pitches (N2 245 fF, the pair at 7.412 MHz, corner
7.295, on the old banks); five gave 232 fF for two more tracks a channel, so the cell stays at
three (277 x 223 um, 61,800 um2 against 53,800).

### Cascoded trim mirror outputs: not built
An ideal source on each line is the best a cascode could give (R18: +0.38 MHz on the corner), but
the N outputs sit one p loop diode under Y: `signoff sim signoff/sikquad.toml margins --corner
sf_cold_lv_low --samples 0 --schematic` reads the sink's V_DS at 212 mV at code 63 (239 mV at code
32) with Y at VCM, and cc_a's Y swings with node B. A cascode's V_DSAT on top of the unit's does
not fit there, so the lines were cut by spacing alone.

### First bank sizes from a lumped estimate: the low range's corner 2.5% above f0
Cause: the sides were first scaled from a lumped guess of the node parasitics, for Q near 0.707
in both ranges. On the extracted core at tt, code 32, the low range read Q 0.711 and its -3 dB
point 2.53% above f0 (limit 1.5%): the level shift's doublets near the low range's f0 already
raise its corner about 0.7% at Q 0.698, and the ratio read -1.05%. Fix: the four sides solved
together on the core (f_hi / (4 f_lo), Q_hi, Q_lo and f0_lo at code 32) for Q_lo 0.698 (corner
+0.75%) and Q_hi 0.716 (corner -0.17%).

### The ratio centred at tt left sf_cold_lv_low at -1.66%
Cause: with f_hi / (4 f_lo) - 1 at 0.00% at tt, code 32, it read -1.66% at sf_cold_lv_low, code 16,
and +0.18% at tt, code 48: the ratio rises about 0.9% from code 16 to 48 at every corner and sits
about 1% lower at sf_cold_lv_low than at tt, a spread of 1.84% that no capacitor ratio removes.
Fix: the ratio set to +0.72% at tt, code 32, which centres the spread: -0.93% (sf_cold_lv_low,
code 16) to +0.90% (tt, code 48), with no margin left for a further spread.

### The model bench failed at ff_hot after the re-size: a lone pole of the fit
Cause: `signoff sim signoff/sikquad.toml model model_trim --corner ff_hot` stopped with 'two fits
disagree: 12.88 MHz, Q 0.711 against 80.0 MHz, Q 0.505' on the model's high range at code 48. The
AAA fit at tolerance 1e-9 held a complex pole at -79.2 + 11.6j MHz without its conjugate, with a
weight of 1.34 against the true pair's 1.12, and pole_pair took any upper pole as a pair. Fix: a
complex pole counts as a pair only with its conjugate in the fit. At 1% the first match also
refused a true pair: the planted fault capbank2_unit_past_switch (Q_hi 0.58) read -5.739 + 3.438j
and -5.733 - 3.527j MHz at 1e-7 (1.3% apart) and the trim stopped; the match is now within 5% of
|p| (the lone poles of that fit were 7% and more from any conjugate), with unit tests of both.

## The range ratio at the crossings: slow transistors with fast passives (open)
Cause: `make crossings` on commit c74aaa9 read the ratio f0_hi / (4 f0_lo) - 1 (row ratio, within
1% at codes 16, 48 and the trimmed code) at -2.30, -2.67 and -2.22% at ss, 1.71 V, -40 C with
passives low (ss_cold_rc_low), -1.42, -1.49 and -1.34% at ss, 1.80 V, 27 C with passives low
(ss_rc_low) and +0.93, +2.33 and +2.33% at ff, 1.71 V, 85 C with passives high
(ff_hot_lv_rc_high), while ss with passives high (ss_cold) and ff with passives low (ff_hot) read
-0.34 to +0.81%. The ratio follows the conveyors' speed against the RC that the trim sets: slow
transistors under low resistors and capacitors must run the filter fastest against their own
current-gain poles and Y and Z port capacitances, which take a larger share of the high range's
four times smaller node capacitance, so the high range falls behind; fast transistors under high
passives do the opposite. The spread, about 5 points over these cases, is more than the row's
2-point window, so no capacitor ratio centres it. The production trim's neighbour check, which
weighs both ranges, holds f0_trim_hi there (-0.57, -1.20 and +2.01%).
`make crossings` on commit 7b3b4aa (the measurement of three fits, the banks' sides 0.03% smaller)
reads -2.34, -2.53 and -2.23%, -1.47, -1.45 and -1.44%, and +1.08, +2.46 and +2.46% at the same
three crossings, f0_trim_hi -0.52, -1.14 and +2.22%.
Attempts:
1. The banks centred for a ratio of 0.00% at tt, code 32 (section above): -1.66% at sf_cold_lv_low,
   code 16.
2. The banks centred over the five corners of signoff/sikquad.toml, +0.72% at tt, code 32: -0.93 to
   +0.90% there, the crossing figures above.
3. The top level shift's bypass (cccii xc4) from 2 to about 20 pF, to move its doublet from
   0.8 MHz to far under the low range's band, where it would act on both ranges alike
   (`signoff sim crossings/sikquad_crossings.toml trim --corner
   ss_cold_rc_low,ff_hot_lv_rc_high,ss_cold,tt --samples 0 --schematic`, scratch tree, not kept):
   the ratio moved by at most 0.03 points (ss_cold_rc_low +0.44 / +0.38% at codes 16 / 48 on the
   schematic, +0.45 / +0.40% with the larger bypass; ff_hot_lv_rc_high +3.16 / +5.01% and +3.18 /
   +5.04%), so the doublet is not the cause.
Out of reach with these conveyors: halving the spread needs the conveyors' current-gain poles
(near 68 MHz) about twice as fast against 8 MHz, which costs the FVF mirrors' matching and noise
that THD and SNR hold. The case stays listed in signoff/pending; the on-chip search, which sees only
the low range, must carry a code-dependent correction for it.

## model_corner -3.08% at tt after the banks' re-size: the model's conveyor on cc_in's lines
Cause: `make montecarlo` (its `signoff sim signoff/sikquad.toml model --corner tt`) on commit
c74aaa9 read model_corner at -3.08% in the high range (limit 3%) with model_f0 at -1.51% and the
two Q within 0.002: the modelled |I_out| fell 3.5% under the transistors' at 8 MHz. The conveyor
bench that gives the model its terms put the conveyor under test on the trim mirror's first output,
cc_in's lines, while the drawing now keeps only cc_a's lines three pitches from the other nets; the
model gives cc_a that conveyor's Y-port capacitance, which carries its lines' capacitance through
the loop diodes, so node B carried cc_in's larger line capacitance in the model. Fix: the bench
rig's conveyor under test takes the second output, cc_a's lines. The same commands at the five
corners (`signoff sim signoff/sikquad.toml model model_trim --corner
tt,ss_cold,ff_hot,sf_cold_lv_low,fs_hot_lv --samples 0`) then read model_corner -2.29
(sf_cold_lv_low) to +0.01%, model_f0 -1.06 to -0.63% and model_code -0.23 to +0.51. About 1% of
the high range's corner is still modelled low against f0 (the transistors' corner sits 0.2% under
their f0 at tt, the model's 1.0%), from terms the model does not yet name.

## trim_supply and a planted fault stopped: the fit split a pair (CI run of e281cd1)
Cause: `.ci/run` in a fresh clone of commit e281cd1 ended SIGNOFF FAIL: at sf_cold_lv_low the
trim_supply bench stopped with 'no f0 at code 22: the fit has no pole pair inside the sweep', and
the fault capbank2_unit_past_switch could not be judged, its trim stopping the same way at code 16.
In the first table the AAA fit at 1e-7 held the upper half of the high range's pair at -5.565 +
5.606j MHz and its lower half split into two poles (-4.90 - 5.46j and -5.84 - 5.08j), so no pole
had its conjugate within 5% and the pair was refused; the fit at 1e-9 read it whole. Reading one
fit a tolerance and asking two to agree made the measurement fail on whichever fit suited a table
badly. Fix: three fits (1e-7, 1e-8, 1e-9); in each, the complex pole of most weight within a
factor 2 of the -3 dB point is the pair with its conjugate; the result is the mean of the fits
within 0.5% of their median, at least two. Over the 2155 AC tables of that CI run and of this
tree's bench runs the measurement then failed on none (the earlier one on 2 of 816 of the CI
run's), and the readings moved by at most 0.5%: the range ratio at sf_cold_lv_low, code 16 read
-0.999% (limit 1%), so both banks' fixed sides came down 0.03% (60.88 and 59.88 um) for -0.96 to
+0.95% over the five corners (`signoff sim signoff/sikquad.toml trim --corner
tt,ss_cold,ff_hot,sf_cold_lv_low,fs_hot_lv --samples 0`).
