Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand and reported only faults they could show. A second reading of the plan added three
cases (R1 to R3). A review of the signed-off core at corners and mismatch samples outside CI's,
and of its drawing against its schematic, added R11 to R17. A review of the response as its user
reads it, over mismatch at the hardest corners, added R18 to R24, and a reading of the plan for
that stage P1 to P5; R18 and R21 with P1 and P3 are closed below, the others are the next stage's
work and are not listed yet. Each finding, its fix and the test or run that covers it are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Filter capacitors on VSS with the Y ports on VCM: VCM ripple from the source and load
       returns reaches I_out through cc_b above f0, and stop_db falls to 18 to 25 dB.
     - blocks a row
     - Both banks have their bottom plates on VCM (BOT port), like the Y ports, so VCM ripple is
       common-mode to the filter.
     - ``lpf`` bench (``stop_db``, row main) at every corner: 41.7 to 42.6 dB in the CI run of
       commit ae88d2d. ``make review-f1`` adds 100 Ohm in series with the buffer output: 36.6,
       37.5 and 33.1 dB at tt, ss_cold and ff_hot on 2026-12-25 (32.2, 34.7 and 29.7 dB before
       the buffer's redesign for 58 to 66 Ohm at 20 MHz). The conveyors' Y-to-X gain lags near
       20 MHz, so VCM ripple is not fully common-mode: 100 Ohm of VCM wiring costs ff_hot the
       35 dB, and the datasheet's limitations ask for VCM wiring well under it.
   * - F2
     - VCM carries the source and load returns in phase, 93 uA peak at 100 kHz or more, and a
       class-A buffer sized for 60 uA clips.
     - moves THD
     - vcm_amp is sized to source and sink at least 150 uA peak.
     - ``thd`` bench at every corner and mismatch sample. Printing the buffer's output current is
       not done yet (pending).
   * - F3
     - f0 read at -90 degrees of phase: the 57 MHz source pole makes the high range read 6.6% low
       after trim, and Q reads 0.76 to 0.80. The range switch's R_on C_x of 1.3 ns also shifts the
       low range.
     - moves f0_trim_hi, q
     - f0 and Q are the dominant pole pair of the fitted response; first a biquad times one real
       pole over 0.1 f0 to 2 f0, since R18 a rational fit of the whole sweep. High-range caps are
       sized from the whole filter's AC. R_on C_x <= 0.7 ns (0.57 and 0.58 ns at ss_cold in the
       banks' own AC runs).
     - ``tests/test_measure.py`` (synthetic biquad with a 57 MHz pole recovered to 0.2%; flat and
       garbled tables fail); ``trim`` bench ``f0_hi_err_pct``.
   * - F4
     - Trim span: with I0 ~ (45 + code) and f0 ~ I0^0.6 the code cannot reach the slow corner,
       and the computed code is 70.
     - moves f0_trim rows at ss
     - N0 = (63 - 32 r)/(r - 1), r = 1.34^(1/n) with n measured; the trim fails cleanly on a code
       outside 0 to 63.
     - ``tests/test_trim.py`` (out-of-range, flat, falling, missing and non-monotonic responses
       fail); ``trim`` bench at every corner.
   * - F5
     - Noise budget left out rload and undercounted the conveyors: 57.8 to 58.9 dB.
     - moves SNR
     - SNR is taken on v(OUT, VCM); the conveyors' I0 sources and mirrors are budgeted at 30 nA.
     - ``noise`` bench at tt, which prints each block's share beside ``snr_db``.
   * - F6
     - Headroom at ss_cold: body effect on the loop devices leaves the I0 source with no V_DS.
     - blocks ss_cold
     - Loop devices have their bodies tied to their sources; loop near weak inversion; I0 source
       and sink V_DS >= 100 mV at ss_cold, code 63.
     - ``conveyor`` bench prints ``vds_src_mv``.
   * - F7
     - Output pole: 2.0 kOhm at res high and 85 C with 2.3 pF gives 29.3 MHz.
     - misses a requirement
     - R_L C_OUT <= 5.3 ns at res high and 85 C.
     - ``lpf`` bench ``pole_mhz``, row out_pole at -40 and 85 C.
   * - F8
     - f0_temp is measured from the target, so the high range's 27 C residual adds to the resistor
       drift.
     - degrades margin
     - High-range 27 C residual <= 1.5%; tracking <= 3.3%.
     - ``trim`` bench ``f0_temp_err_pct``.
   * - F9
     - stop_db at a fixed 20 MHz reads 36 dB for an ideal biquad at ff_hot.
     - row unsound
     - stop_db is taken at ten times the run's own f0, against DC.
     - ``lpf`` bench; ``tests/test_post.py``.
   * - R1
     - The ADC capacitor benched from OUT to VSS sees VCM's ripple and noise; against VSS the
       stopband shrinks to about 20 dB while every row, read on I_out or v(OUT, VCM), passes.
     - misleads the user
     - The ADC samples OUT against the VCM pin. Every bench puts the 2 pF between OUT and VCM
       (``benches/fixture.spice``), the stability bench too; the datasheet says so.
     - every filter bench.
   * - R2
     - THD judged at code 32, which trimmed slow and fast parts do not use.
     - can hide a THD miss
     - The ``thd`` bench runs the production trim at 27 C for each corner and sample, then measures
       THD at that code in both ranges.
     - ``thd`` bench.
   * - R3
     - The start-up bench left out the signal ground, on which the I0 sinks depend; a slow
       vref_div lets I0 settle late while the row passes.
     - can hide a start-up miss
     - Start-up runs on the whole filter (bias, trim mirror, vref_div, vcm_amp with its snubber, the
       three conveyors and the banks), with ammeters in one I0 source and one I0 sink, and prints
       both settling times.
     - ``startup`` bench.
   * - R4
     - The first landing at the crossings, trimmed at 27 C: THD 1.30 to 1.80% at ff and fs, 1.71 V,
       85 C and 1.19% at ss, 1.71 V, -40 C with passives low; f0_temp +8.87% in the high range at
       fs, 1.71 V, 85 C; the top FVF pair out of saturation at rest at ff, 1.71 V, 85 C, code 63.
     - blocks thd, f0_temp
     - The conveyor of R5. f0_temp: the drawn loop devices' narrow fingers had steepened Rx's
       drift (6.4% from 27 to 85 C at fs, 1.71 V); wider fingers and the high-range banks set 2%
       high hold it. ``make crossings`` reruns every block's bench at each crossing and at codes 0
       and 63; ss, 1.71 V, -40 C with passives low (THD) and fs, 1.71 V, 85 C (f0_temp) are corners
       of ``signoff/sikquad.toml``.
     - ``make crossings`` (``doc/crossings.md``); the thd and trim rows at the two added corners.
   * - R5
     - THD 1.03% at tt: the top FVF shunt xm15 167 mV into triode at the 64 uA peak, with its copy
       following the Z swing through the output cascode.
     - blocks thd
     - Input cascodes removed; each shunt's V_DS is a resistor drop under a replica of its
       follower; the top follower drain sits a resistor level shift below the shunt gate; output
       cascodes on the follower's gate. Every shunt pair keeps 58 mV or more of V_DS - V_DSAT at
       rest and at both peaks, codes 32 and 63, over the corners and crossings.
     - ``margins`` bench (``shunt_margin_mv``, run on the schematic by ``make crossings``); thd row.
   * - R6
     - Noise 89.5 uV at tt against 78.4 uV for 58 dB: shunts and I_B sources at gm/Id 9 to 11, the
       trim bus resistors.
     - blocks snr
     - Shunts at gm/Id 5 (n) and 8.5 (p), I_B 8 uA, the level-shift current kept at 4 uA; trim
       units in moderate inversion and a faster bus.
     - ``noise`` bench shares; snr row.
   * - R7
     - Mismatch sample 2 at 1.99%: cc_b's top-mirror HD2 no longer cancels against cc_a's.
     - blocks thd over samples
     - The shunts out of triode (R5); the shunt pairs in common centroid in the drawn cccii.
     - thd row with ten samples.
   * - R8
     - The stopband floors 15 to 25 dB above an ideal biquad from 40 to 300 MHz; the row reads one
       frequency.
     - misleads the user
     - The floor is VCM ripple reaching cc_b through its I0 lines, which follow Y (VCM) and charge
       the trim mirror's output capacitance. An RC on cc_b's I0 lines (``i0_filter``, 1 kOhm and
       20 pF to VCM) returns that capacitance to VCM, and the buffer's output stage runs at
       980 uA so that VCM stays stiff with wiring in series (design review F1). The lpf bench
       prints the least attenuation from 10 f0 to 300 MHz in both ranges, held to 35 dB by a row
       of the project's configuration.
     - ``lpf`` bench (``stop_min_db``), row stopband; ``make review-f1``.
   * - R9
     - cc_in's R_in moves 1.06 to 1.86 kOhm over +-50 uA, so the input split against 20 kOhm adds
       HD2.
     - moves thd
     - No separate cc_in sizing: the three conveyors stay one drawn cell, and THD holds with the
       shared Rx. The conveyor bench prints Rx.
     - thd row; ``conveyor`` bench (``rx_ohm``).
   * - R10
     - No schematic carried wire loads; the stability bench loaded the buffer with resistors; the
       buffer's current and \|Z\| were printed by no bench.
     - rows judged on an incomplete netlist
     - Marked wire-load estimates on every undrawn cell and on IN, A, B, IOUT, OUT, VCM, the bias
       and I0 lines. The top level is split into ``sikquad_core`` and its bias and signal ground,
       so the stability bench loads vcm_amp with the whole filter and prints ``zvcm_ohm`` at
       20 MHz; the thd bench prints ``vcm_peak_ua``.
     - every bench; ``stability`` and ``thd`` benches.
   * - R11
     - f0 at code 32 rose 11.5% from 1.71 to 1.89 V at tt: the trim mirror's VBP copies and
       outputs sat at 0.26 to 0.46 V of V_SD against their diodes' 0.8 V, and the loop copies
       xm2 and xm4 ran from rail-referenced nodes to X at VCM. A part trimmed at 1.80 V read
       about -5.9% at 1.71 V.
     - the trim does not hold in use
     - Low-voltage cascodes hold every VBP copy and the bias's mirror at their diodes' V_SD, and
       the trim mirror's P reference and outputs are cascoded. The loop copies' drains follow Y:
       xm2's from I0P through an nfet follower and a resistor step, with a replica cancelling the
       top follower's V_SG; xm4's from Y through an nfet follower (doc/failures.md). The conveyor
       bench at tt on the schematic reads Rx 1703.2, 1695.3 and 1690.7 Ohm at 1.71, 1.80 and
       1.89 V. The feed cascode drains into the N reference diode alone, its copy's cascode
       gate coming from a replica (it was in triode at fs, 1.71 V: f0_supply -1.87%); the
       trim_supply bench at fs_hot_lv on the extraction then reads -0.74 to +0.27%.
     - row ``f0_supply`` of signoff/sikquad.toml (command bench ``trim_supply``: the code
       trimmed at 1.80 V, f0 at 1.71 and 1.89 V, both ranges, every corner at 27 C, within
       1.5%); the ``conveyor`` bench prints ``rx_ohm_1v71``, ``rx_ohm_1v80``, ``rx_ohm_1v89``.
   * - R12
     - f0_temp over 30 samples at tt: mean -5.35% (low range) and -5.44% (high) at -40 C, mean
       minus 3 sigma -8.8 and -9.7%. I0 rose 43% from -40 to 85 C against the core's 30%.
     - yield
     - R11's cascodes; the loop in moderate inversion (R14) and the top bias free of the
       followers' V_SG. In the CI run of commit ae88d2d the trim bench at tt reads f0_temp
       -0.78 to +1.17% without mismatch; its 30 samples read means of -0.73 to +1.62% and
       mean +- 3 sigma from -5.65 to +4.18% over both ranges at -40 and 85 C.
     - rows ``f0_temp_{lo,hi}_{cold,hot}_3sigma`` (statistic 3sigma, within 8%) and
       ``f0_temp_{lo,hi}_{cold,hot}_mean`` (statistic mean, within 3%) of signoff/sikquad.toml,
       30 samples at tt, one figure a range and temperature.
   * - R13
     - Untrimmed f0 fell 5.9% from schematic to extraction: copies drawn in fingers of other
       model bins than their references, resistor heads not counted. The loop sources reached X
       and Y through li columns; the loop pfet halves were translated, not mirrored; the upper
       half of cccii had no substrate tap.
     - the schematic is not the drawn circuit
     - The schematics give one instance a drawn finger; every copy takes its reference's finger
       (VBP copies 0.75 um, VBN copies 0.5 um, l = 2); resistors are their drawn segments. Loop
       halves mirrored with abutted dummies, the loop sources strapped in metal to X and Y, a
       VSS tap ring around cccii's wells.
     - ``make crossings`` records untrimmed f0 of schematic and extraction at tt and Rx of
       cccii extracted with parasitics "rc" against "c" (crossings/sikquad_rc.toml), in
       doc/crossings.md; the run of 2026-12-25 reads -0.90% (schematic 2.0439, extraction
       2.0255 MHz) and +0.97% (1686.9 and 1703.2 Ohm), both within 1%.
   * - R14
     - THD at the trimmed code missed 1% at -40 C with passives low at processes and supplies
       that CI did not run (worst 1.12%): cc_b's translinear loop in weak inversion.
     - blocks thd at the worst corner
     - The loop pairs in moderate inversion (l = 0.7 n, 0.35 p) on 1.11x the I0, Rx held
       (attempts in doc/failures.md).
     - ``make crossings`` sweeps THD at the trimmed code over every process, 1.71 and 1.89 V,
       -40 and 85 C and passives low, typical and high (doc/crossings.md); its worst case,
       sf_cold_lv_low, replaces ss_cold_rc_low as a corner of signoff/sikquad.toml (row
       ``thd_corners``). The run of 2026-12-25 reads at most 0.84% (sf, 1.71 V, -40 C, passives
       low), no case above 0.9%.
   * - R15
     - The signal-ground buffer drew 1.04 mA of 1.35 mA (the review's figure); the function needs
       about 0.4 mA.
     - power
     - Not in this stage: supply current held at or under 1.34 mA (1.33 mA at tt, supply
       bench).
     - row ``idd``.
   * - R16
     - At ss_cold the buffer's sink gate sat behind 100 kOhm and 8 pF: supply current peaked at
       2.66 mA and settled 13.5 us after the ramp.
     - start-up current
     - The gate resistor at 20 kOhm (vcm_amp xrb): settling 2.4 us at tt and at most 2.8 us over
       the corners on the schematic.
     - the ``startup`` bench prints ``idd_final_ma``, ``idd_peak_ma`` and ``idd_settle_us``; row
       ``startup_idd`` of signoff/sikquad.toml (at most 5 us).
   * - R17
     - The wire-load estimates assumed 60 x 60 um conveyors and a 150 x 150 um trim mirror;
       vcm_amp's inner nets carried none.
     - rows judged on low wire loads
     - Estimates from a floorplan of the drawn cells (ip/sikquad_core.spice) and of vcm_amp's
       (ip/vcm_amp.spice).
     - every bench.
   * - R18
     - f0 and Q were read by a biquad times one real pole over 0.1 to 2 f0, which took the
       conveyors' excess phase (about 9 ns at 8 MHz) for a pole near 11 MHz: the high range read
       9 to 14% high and the low range 1.2 to 3.4% high (doc/failures.md gives both readings at
       every corner), so after trim the true high range sat 8 to 9% under 8 MHz, and the banks
       were sized to a ratio of 4.02 where the true one was 3.675. cc_a's I0 lines loaded node
       B through its loop diodes (N2 490 fF on the extraction, 332 fF of it coupling to N1 and
       N3 in the trim mirror).
     - the specification's f0_trim_hi missed under a measurement that read it as met
     - f0 and Q from the dominant pair of a rational (AAA) fit of the whole sweep, read at two
       tolerances, with the pair's own -3 dB point checked against the sweep's
       (``measure.pole_pair``); cc_a's lines spaced three pitches from every other net in the
       trim mirror (N2 245 fF); both banks re-sized on the extracted core for a high-range Q
       near 0.716, so that the corner the user reads sits on f0 (plan review P1).
     - unit tests of ``pole_pair`` on a pair under 8 ns of delay, under poles at 40 to 70 MHz
       and under doublets, on flat, noisy and garbled tables; rows ``corner_lo``,
       ``corner_hi`` (the -3 dB frequency after trim within 3%), ``corner_f0`` (within 1.5%
       of f0) and ``q_hi_trimmed`` (0.69 to 0.725) at every corner, ``model_corner`` (the
       model's -3 dB frequency within 3%) of signoff/sikquad.toml; every f0 and Q row on the
       new measurement. The CI run of commit 7b3b4aa reads corner_lo -0.82 to +0.95%, corner_hi
       -0.95 to +0.51%, corner_f0 -0.91 to +1.09%, the high range's Q after trim 0.708 to 0.719
       and model_corner down to -2.30%.
   * - R21
     - The high range's trim error followed the code: at ss with passives low, 1.80 V, 27 C the
       trim chose a code whose high range read -3.11% while its neighbour held both ranges.
     - misses f0_trim_hi off the corners
     - The neighbour check weighs both ranges: of the computed code and its neighbour the trim
       keeps the one whose worse range error is smaller. The banks centre the true ratio's
       spread (it rises about 0.9 points from code 16 to 48 and sits about 1 point lower at
       sf_cold_lv_low) at +0.76% at tt, code 32 (plan review P3).
     - row ``ratio`` of signoff/sikquad.toml (f_hi / (4 f_lo) - 1 within 1% at codes 16, 48
       and the trimmed code, every corner): -0.96 to +0.95% in the run above; unit tests of the
       neighbour rule in both orders; ``make crossings`` records ss, 1.80 V, 27 C, passives low
       (ss_rc_low, doc/crossings.md). There, and at ss, 1.71 V, -40 C, passives low and ff,
       1.71 V, 85 C, passives high, the ratio reads down to -1.47, -2.53 and up to +2.46% (``make crossings`` of commit 7b3b4aa): it follows the
       conveyors' speed against the trimmed RC, a spread no capacitor ratio centres, and the
       case is listed in signoff/pending with three attempts (doc/failures.md); f0_trim_hi holds
       there (-1.14 to +2.22%).
   * - D1
     - Datasheet features stated THD under 1% without 100 kHz, the -3 dB point within 1.5% of f0
       without 27 C.
     - wording
     - Both bullets name their condition; a limitation: THD is held at 100 kHz only.
     - rows ``thd``, ``thd_corners``, ``corner_f0``.
