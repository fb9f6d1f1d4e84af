PYTHON ?= python3
CONFIG := signoff/sikquad.toml
CONFIGS := signoff/trim_mirror.toml signoff/cccii.toml signoff/sikquad.toml

.PHONY: all trim test unit signoff plots review-f1 clean

# Production trim at tt, then f0, Q, -3 dB frequency and THD of the trimmed part
all: trim

trim: layout
	signoff sim $(CONFIG) trim --corner tt --samples 0
	signoff sim $(CONFIG) lpf --corner tt
	signoff sim $(CONFIG) thd --corner tt --samples 0
	$(PYTHON) -m sikquad.table build/signoff/sikquad.sim.trim build/signoff/sikquad.sim.lpf build/signoff/sikquad.sim.thd

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole, the three side by side (each in build/signoff/NAME, each log printed
# whole when it ends); the drawn cells are drawn first
signoff: layout
	$(MAKE) --no-print-directory -k -j 3 -O $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%:
	signoff run signoff/$*.toml

clean:
	rm -rf build

# Datasheet curves (generated; commit the PNGs with this rule)
PLOTS_CONFIG := plots/sikquad_plots.toml
PLOTS_JOBS ?= 2

plots: layout montecarlo layout-png
	rm -rf build/plots
	signoff sim $(PLOTS_CONFIG) trim thd_amplitude startup --corner tt,ss_cold,ff_hot --samples 0 --out build/plots/corners -j $(PLOTS_JOBS)
	signoff sim $(PLOTS_CONFIG) noise --corner tt --samples 0 --out build/plots/noise -j $(PLOTS_JOBS)
	$(PYTHON) -m sikquad.plots response build/plots/corners doc/response_corners.png
	$(PYTHON) -m sikquad.plots thd build/plots/corners doc/thd_amplitude.png
	$(PYTHON) -m sikquad.plots noise build/plots/noise doc/noise_density.png
	$(PYTHON) -m sikquad.plots startup build/plots/corners doc/startup.png

# Design review F1: stopband with 100 Ohm in series with VCM's buffer, at the three corners
review-f1: layout
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) lpf_vcm100 --corner $$corner; done

# Crossings outside the locked corners, the THD sweep at the trimmed code and the two drawing checks
# (untrimmed f0 of schematic against extraction, Rx of the "rc" extraction against "c"), recorded in
# doc/crossings.md (signoff sim exits non-zero on a missed row, which is recorded there, so its status
# is not checked here)
CROSSINGS := crossings/sikquad_crossings.toml
JOBS ?= 4
CROSSING_CORNERS := sf_cold_lv_low,ss_cold_rc_low,ff_hot_lv_rc_low,ff_hot_lv_rc_high,ss_rc_low,sf_cold_lv,fs_hot_lv

.PHONY: crossings
crossings: layout
	rm -rf build/crossings
	-signoff sim $(CROSSINGS) trim thd lpf startup stability conveyor --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/benches -j $(JOBS)
	-signoff sim $(CROSSINGS) trim --corner ss_cold,ff_hot --samples 0 --out build/crossings/trim -j $(JOBS)
	-signoff sim $(CROSSINGS) thd_code0 thd_code63 --corner ss_cold,ff_hot,$(CROSSING_CORNERS) --samples 0 --out build/crossings/codes -j $(JOBS)
	-signoff sim $(CROSSINGS) margins --corner $(CROSSING_CORNERS) --samples 0 --schematic --out build/crossings/margins -j $(JOBS)
	sweep=$$($(PYTHON) -m sikquad.thd_sweep config build/crossings/thd_sweep.toml) && \
	  signoff sim build/crossings/thd_sweep.toml thd --corner $$sweep --samples 0 --out build/crossings/sweep -j $(JOBS) || true
	-signoff sim $(CONFIG) lpf --corner tt --samples 0 --schematic --out build/crossings/drawing_schematic
	-signoff sim $(CONFIG) lpf --corner tt --samples 0 --out build/crossings/drawing_extracted
	-signoff sim $(CONFIG) conveyor --corner tt --samples 0 --out build/crossings/drawing_c
	-signoff sim crossings/sikquad_rc.toml conveyor --corner tt --samples 0 --out build/crossings/drawing_rc
	$(PYTHON) -m sikquad.crossings $(CROSSINGS) doc/crossings.md build/crossings/benches build/crossings/trim build/crossings/codes build/crossings/margins \
	  --sweep build/crossings/sweep \
	  --drawing build/crossings/drawing_schematic build/crossings/drawing_extracted build/crossings/drawing_c build/crossings/drawing_rc \
	  --command "make crossings"

# Supply rejection at every corner of the configuration, code 32, both ranges, into doc/psrr.md
# (generated; commit it with this rule). No row uses the psrr bench, so signoff run leaves it out.
PSRR_CORNERS := tt,ss_cold,ff_hot,sf_cold_lv_low,fs_hot_lv
PSRR_JOBS ?= 2

.PHONY: psrr
psrr: layout
	rm -rf build/psrr
	signoff sim $(CONFIG) psrr --corner $(PSRR_CORNERS) --samples 0 --out build/psrr -j $(PSRR_JOBS)
	$(PYTHON) -m sikquad.psrr $(CONFIG) build/psrr doc/psrr.md --corners $(PSRR_CORNERS) --command "make psrr"

# Core-seconds of each bench in every run folder under build/signoff (or CPUTIME_RUNS), as markdown
# tables; each folder read where signoff left it (sikquad/cputime.py says why)
CPUTIME_RUNS ?= $(wildcard build/signoff/*)

.PHONY: cputime
cputime:
	$(PYTHON) -m sikquad.cputime $(if $(CPUTIME_RUNS),$(CPUTIME_RUNS),build/signoff/*)

# The drawn core: klayout.db script, GDS into build/gds (never committed)
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
.PHONY: layout layout-png

layout:
	$(LAYOUT_PYTHON) layout/draw.py

# Pictures of the drawn cells (generated; commit the PNGs with this rule)
layout-png: layout
	$(LAYOUT_PYTHON) layout/png.py build/gds/trim_mirror.gds doc/trim_mirror_layout.png
	$(LAYOUT_PYTHON) layout/png.py build/gds/cccii.gds doc/cccii_layout.png

# Fixed-seed Monte Carlo of untrimmed f0 on the model (tt, 1000 draws, seed 1), its Rx spread from
# 30 conveyor-bench samples, against ten lpf-bench samples with the whole run's sample seeds (1 to
# 10). signoff sim judges the lpf samples too, and a missed row there does not stop this rule:
# sikquad.montecarlo fails on a missing sample.
MC_DRAWS ?= 1000
MC_SEED ?= 1
MC_JOBS ?= 4
MC_CONVEYOR_SAMPLES ?= 30

.PHONY: montecarlo
montecarlo: layout
	rm -rf build/montecarlo
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/montecarlo/model
	-signoff sim $(CONFIG) conveyor --corner tt --samples $(MC_CONVEYOR_SAMPLES) --out build/montecarlo/conveyor -j $(MC_JOBS)
	-signoff sim $(CONFIG) lpf --corner tt --samples 10 --out build/montecarlo/lpf -j $(MC_JOBS)
	$(PYTHON) -m sikquad.montecarlo build/montecarlo/model build/montecarlo/conveyor build/montecarlo/lpf doc/montecarlo.png --draws $(MC_DRAWS) --seed $(MC_SEED) > build/montecarlo/montecarlo.txt
	cat build/montecarlo/montecarlo.txt

# The datasheet's tables and the README's results table, from the last whole run of sikquad
# (generated; commit them with this rule)
RUN_NOTE ?= the last `signoff run signoff/sikquad.toml` in build/signoff/sikquad
.PHONY: datasheet
datasheet:
	$(PYTHON) -m sikquad.datasheet build/signoff/sikquad/spec doc/datasheet.md --readme README.md --run "$(RUN_NOTE)"
