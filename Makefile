PYTHON ?= python3
STIM := build/stim

stimuli := $(STIM)/prbs7_2g5.spice $(STIM)/prbs7_1g25.spice $(STIM)/prbs7_3g2.spice

.PHONY: all test eye plots signoff clean

all: $(stimuli)

$(STIM)/prbs7_2g5.spice: model/prbs.py
	$(PYTHON) -m model.prbs --name prbs7_2g5 --rate 2.5e9 --ipp 80e-6 --out $(STIM)

$(STIM)/prbs7_1g25.spice: model/prbs.py
	$(PYTHON) -m model.prbs --name prbs7_1g25 --rate 1.25e9 --ipp 40e-6 --out $(STIM)

$(STIM)/prbs7_3g2.spice: model/prbs.py
	$(PYTHON) -m model.prbs --name prbs7_3g2 --rate 3.2e9 --ipp 80e-6 --out $(STIM)

test: all
	$(PYTHON) -m pytest -q tests

eye: all
	signoff sim signoff/viello.toml eye_2g5 --corner tt

# the datasheet's eye diagram, from the typical 2.5 Gb/s run
plots: eye
	$(PYTHON) doc/plot_eye.py $(STIM)/prbs7_2g5.json build/signoff/viello.sim.eye_2g5/spec/eye_2g5/tt/eye.txt \
		doc/eye_2g5_tt.png --title "2.5 Gb/s, 80 uApp PRBS7, tt, schematic"

signoff: all
	signoff run signoff/viello.toml

clean:
	rm -rf build
