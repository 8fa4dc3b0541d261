STIM := build/stim
GDS := build/gds

# the python steps run in a virtual environment outside the tree, because signoff copies the tree for its faults
VENV ?= $(or $(VIELLO_VENV),$(or $(TMPDIR),/tmp)/viello-venv)
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

stimuli := $(STIM)/prbs7_2g5.spice $(STIM)/prbs7_1g25.spice $(STIM)/prbs7_3g2.spice
layouts := $(GDS)/tia_core.gds $(GDS)/ota_pair.gds

.PHONY: all venv test eye layout layout-plots plots signoff clean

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

layout: $(layouts)

$(GDS)/%.gds: layout/%.py
	@mkdir -p $(GDS)
	$(KLAYOUT) -rd out=$@ -r $<

test: all
	$(PYTHON) -m pytest -q tests

eye: all
	signoff sim signoff/viello.toml eye_2g5 --corner tt

# pictures of the drawn cells for the datasheet
layout-plots: doc/tia_core_layout.png doc/ota_pair_layout.png

doc/%_layout.png: $(GDS)/%.gds doc/plot_layout.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r doc/plot_layout.py

# the datasheet's eye diagram, from the typical 2.5 Gb/s run
plots: eye layout-plots
	$(PYTHON) doc/plot_eye.py $(STIM)/prbs7_2g5.json build/signoff/viello.sim.eye_2g5/spec/eye_2g5/tt/eye.txt \
		doc/eye_2g5_tt.png --title "2.5 Gb/s, 80 uApp PRBS7, tt, extracted core"

signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
