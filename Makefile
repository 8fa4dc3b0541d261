PYTHON ?= python3
STIM := build/stim

stimuli := $(STIM)/prbs7_2g5.spice $(STIM)/prbs7_1g25.spice $(STIM)/prbs7_3g2.spice

.PHONY: all test eye signoff clean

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

signoff: all
	signoff run signoff/viello.toml

clean:
	rm -rf build
