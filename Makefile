STIM := build/stim
GDS := build/gds

# the python steps run in a virtual environment outside the tree, because signoff copies the tree for its faults
VENV ?= $(or $(VIELLO_VENV),$(or $(TMPDIR),/tmp)/viello-venv)
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

PDK_ROOT ?= /opt/pdk
# every KLayout run in a temporary folder of its own: the kit's PCell library, loaded at each start, writes its
# preprocessed modules to fixed file names there and deletes them, so two runs at once (the planted faults'
# builds) lost one
KLAYOUT := scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KLAYOUT_END := ; status=$$?; rm -rf "$$scratch"; exit $$status

stimuli := $(STIM)/prbs7_2g5.spice $(STIM)/prbs7_1g25.spice $(STIM)/prbs7_3g2.spice \
	$(STIM)/prbs7_2g5_overload.spice $(STIM)/prbs7_1g25_overload.spice
layouts := $(GDS)/tia_core.gds $(GDS)/ota_pair.gds $(GDS)/ctle.gds $(GDS)/la.gds $(GDS)/bias.gds \
	$(GDS)/offset_amplifier.gds $(GDS)/apd_bias.gds

.PHONY: all venv test eye sim layout layout-plots model-runs eye-runs apd-runs model-plots eye-plots apd-plots plots table crossed op-grid dark-margin signoff clean

all: $(stimuli) layout

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

$(STIM)/prbs7_2g5.spice: measure/prbs.py $(VENV)/.installed
	$(PYTHON) -m measure.prbs --name prbs7_2g5 --rate 2.5e9 --ipp 80e-6 --out $(STIM)

$(STIM)/prbs7_1g25.spice: measure/prbs.py $(VENV)/.installed
	$(PYTHON) -m measure.prbs --name prbs7_1g25 --rate 1.25e9 --ipp 40e-6 --out $(STIM)

$(STIM)/prbs7_3g2.spice: measure/prbs.py $(VENV)/.installed
	$(PYTHON) -m measure.prbs --name prbs7_3g2 --rate 3.2e9 --ipp 80e-6 --out $(STIM)

# the overload that the cancellation sink is sized for, 250 uApp with a mean of 153 uA
$(STIM)/prbs7_2g5_overload.spice: measure/prbs.py $(VENV)/.installed
	$(PYTHON) -m measure.prbs --name prbs7_2g5_overload --rate 2.5e9 --ipp 250e-6 --out $(STIM)

$(STIM)/prbs7_1g25_overload.spice: measure/prbs.py $(VENV)/.installed
	$(PYTHON) -m measure.prbs --name prbs7_1g25_overload --rate 1.25e9 --ipp 250e-6 --out $(STIM)

layout: $(layouts)

$(GDS)/%.gds: layout/%.py
	@mkdir -p $(GDS)
	$(KLAYOUT) -rd out=$@ -r $< $(KLAYOUT_END)

test: all
	$(PYTHON) -m pytest -q tests

eye: all
	signoff sim signoff/viello.toml eye_2g5 --corner tt

# one bench at one corner: make sim BENCH=sensitivity CORNER=tt
sim: all
	@test -n "$(BENCH)" && test -n "$(CORNER)" || { echo "error: make sim BENCH=NAME CORNER=NAME" >&2; exit 1; }
	signoff sim signoff/viello.toml $(BENCH) --corner $(CORNER)

# pictures of the drawn cells for the datasheet
layout-plots: doc/tia_core_layout.png doc/ota_pair_layout.png doc/ctle_layout.png doc/la_layout.png doc/bias_layout.png \
	doc/offset_amplifier_layout.png doc/apd_bias_layout.png doc/cells_layout.png

doc/%_layout.png: $(GDS)/%.gds doc/plot_layout.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r doc/plot_layout.py $(KLAYOUT_END)

# every drawn cell side by side at one scale, in the order of the signal
CELLS_SHOWN := tia_core ctle la ota_pair offset_amplifier bias apd_bias
doc/cells_layout.png: $(CELLS_SHOWN:%=$(GDS)/%.gds) doc/plot_layout.py
	$(KLAYOUT) -rd gds="$(CELLS_SHOWN:%=$(GDS)/%.gds)" -rd png=$@ -r doc/plot_layout.py $(KLAYOUT_END)

# the named runs that the datasheet's plots draw from, each at all four corners;
# every sim of a bench empties that bench's folder first
SENSITIVITY := build/signoff/viello.sim.sensitivity/spec/sensitivity
EYE_2G5 := build/signoff/viello.sim.eye_2g5/spec/eye_2g5
EYE_1G25 := build/signoff/viello.sim.eye_1g25/spec/eye_1g25
APD_TRIM := build/signoff/viello.sim.apd_trim/spec/apd_trim

model-runs: all
	signoff sim signoff/viello.toml sensitivity

# one after the other, each runs its four corners in parallel
eye-runs: all
	signoff sim signoff/viello.toml eye_2g5
	signoff sim signoff/viello.toml eye_1g25

apd-runs: all
	signoff sim signoff/viello.toml apd_trim

apd-plots: apd-runs
	$(PYTHON) doc/plot_apd.py $(APD_TRIM) doc/apd_gain.png

model-plots: model-runs
	$(PYTHON) doc/plot_model.py response $(SENSITIVITY) doc/response.png
	$(PYTHON) doc/plot_model.py noise $(SENSITIVITY) doc/noise_density.png
	$(PYTHON) doc/plot_model.py ber $(SENSITIVITY) doc/ber.png

eye-plots: eye-runs
	$(PYTHON) doc/plot_eye.py doc/eyes.png --rate "2.5 Gb/s" $(STIM)/prbs7_2g5.json $(EYE_2G5) \
		--rate "1.25 Gb/s" $(STIM)/prbs7_1g25.json $(EYE_1G25)

# each block's shortest bench and the chain's eyes at the crossed corners, outside CI; the
# printed figures go to build/crossed and the record to the datasheet
CROSSED := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossed/corners.toml | paste -sd,)
CROSSED_BENCHES := tia_step oc_loop la_loop bias_startup sensitivity noise_2g5 noise_1g25 eye_2g5 eye_1g25

crossed: all
	@mkdir -p build/crossed
	signoff sim crossed/tia_core.toml tia_bw --corner $(CROSSED) | tee build/crossed/tia_bw.txt
	for bench in $(CROSSED_BENCHES); do \
		signoff sim crossed/viello.toml $$bench --corner $(CROSSED) | tee build/crossed/$$bench.txt; \
	done

# the closed loop's operating point over every corner, supply and photocurrent, outside CI
op-grid: all
	@mkdir -p build/crossed
	signoff sim crossed/viello.toml oc_loop --at vdd=1.08,1.14,1.2,1.26,1.32 --at imean=0,2.5e-5,5e-5,1e-4,1.5e-4 \
		| tee build/crossed/op_grid_oc_loop.txt
	for bench in noise_2g5 noise_1g25; do \
		signoff sim crossed/viello.toml $$bench --at vdd=1.08,1.14,1.2,1.26,1.32 | tee build/crossed/op_grid_$$bench.txt; \
	done
	signoff sim crossed/viello.toml eye_2g5 --at vdd=1.08,1.2,1.32 | tee build/crossed/op_grid_eye_2g5.txt

# the dark case for the datasheet: the sink's current in the dark, 30 mismatch samples at each corner
dark-margin: all
	@mkdir -p build/crossed
	signoff sim crossed/viello.toml dark_margin --corner tt,ss_cold,ss_hot,ff_cold --at rate=0,1 --samples 30 \
		| tee build/crossed/dark_margin.txt

# the datasheet's table of every row, from the last whole run of signoff/viello.toml
table:
	$(PYTHON) doc/rows.py signoff/viello.toml build/signoff/viello/spec/values.csv doc/rows.rst \
		--run "signoff run signoff/viello.toml"

# the datasheet's pictures; the runs go one at a time even under -j
.NOTPARALLEL: plots
plots: model-plots eye-plots apd-plots layout-plots

signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
