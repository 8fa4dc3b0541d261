# Viello

Viello is the optical receiver front end of a hybrid fiber-wireless backhaul chip. It converts the
photocurrent of an on-chip p-well/deep n-well photodiode into limited differential NRZ data for a
sampler, at 1.25 or 2.5 Gb/s selected by the static pin `rate`. It is designed at transistor level
in IHP SG13G2 with the 1.2 V sg13_lv MOS devices, rsil and rppd resistors and cap_cmim capacitors,
and runs from 1.08 to 1.32 V over -40 to 85 C.

```
          vpd                                                         outp/outn
           |                                                              ^
 light -> [photodiode] --pd--> tia (main)  --out--> ctle    --> la -------+--> sampler
                                tia (replica) --ref--> 3 stages   3 CML    |
                                  ^                                        |
                                  | vcan (sink at the tia input)           |
                                  +------------- offset_loop <-------------+
                                                 divider, rc, miller ota
          bias: constant gm with start-up, one reference current to each block
```

The shunt-feedback TIA inverts, so its output drives the CTLE's negative input and the replica's
low-passed output the positive one. The three source-degenerated CTLE stages rise 5 to 10 dB per
decade and equalize the slow diffusion tail of the photodiode, with a degeneration setting for each
rate. The offset loop senses the LA output and sinks the mean photocurrent at the TIA input, which
also removes the offsets of the chain. Light makes `outp - outn` positive.

## Results

The core is drawn: tia_core (the TIA, its half-scale replica and the cancellation sink) and
ota_pair (the offset loop's input pair) are common-centroid layouts in `layout/`, each signed off
by its own configuration with zero DRC errors, an LVS match and capacitance extraction. Every chain
bench simulates their extracted netlists, with the other blocks as schematics with estimated wire
loads ("extracted core" below). The chain figures were made by one
`signoff run signoff/viello.toml`, which runs each bench at the corners tt, ss_cold, ss_hot and
ff_cold and ended SIGNOFF PASS, on the sources of this version. The offset row draws its 30
mismatch samples at every corner. The model rows come from the
noise and ISI model in `model/` (`doc/model.rst`), whose parameters are the AC and `.noise` runs
that its own benches make at each corner on the same netlists.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| function_2g5_tt, function_2g5 | 0 errors | 0 errors | tt, and every corner | extracted core |
| function_1g25_tt, function_1g25 | 0 errors | 0 errors | tt, and every corner | extracted core |
| eye_2g5_height | at least 200 mV | 378 mV | ss_cold | extracted core |
| eye_2g5_width | at least 0.6 UI | 0.846 UI | ss_hot | extracted core |
| eye_1g25_height | at least 200 mV | 400 mV | ss_cold | extracted core |
| eye_1g25_width | at least 0.6 UI | 0.935 UI | ss_hot | extracted core |
| noise_2g5 | at most 1.2 uA rms | 0.811 uA rms | ff_cold | extracted core, .noise |
| noise_1g25 | at most 0.7 uA rms | 0.258 uA rms | ff_cold | extracted core, .noise |
| offset | within 2 uA, 3 sigma | -0.62 uA | ss_cold, 2.5 Gb/s, 30 samples | extracted core, mismatch |
| power_2g5 | at most 36 mW | 9.62 mW | tt | extracted core |
| tia_stability | at most 10% | 5.54% | ff_cold, 2.5 Gb/s | extracted core |
| replica_stability | at most 10% | 7.62% | ff_cold, 2.5 Gb/s | extracted core |
| oc_loop_stability | at least 60 deg | 69.88 deg | ss_cold, dark, 2.5 Gb/s | extracted core |
| bias_startup | at most 5 us | 0.30 us | ss_cold, 1 us ramp | schematic (bias alone) |
| sensitivity_2g5 | at most 80 uApp | 17.11 uApp | ff_cold | model, extracted core |
| model_agreement | at most 10% | 0.68% | tt | model against extracted core |
| eye_3g2_height (stretch) | at least 200 mV | 265 mV | ss_cold | extracted core |
| eye_3g2_width (stretch) | at least 0.6 UI | 0.768 UI | ss_hot | extracted core |
| sensitivity_2g5_stretch | at most 50 uApp | 17.11 uApp | ff_cold | model, extracted core |

The model's sensitivity at 1.25 Gb/s is 7.60 to 8.12 uApp over the corners. The project's own rows
in `signoff/viello.toml` hold the model's 2.5 Gb/s sensitivity to its design target, the LA's
swing-replica loop to the phase margin that the specification sets for the offset loop, and the
offset loop at one crossed corner; their figures come from the same run:

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| sensitivity_target | at most 19.5 uApp | 17.11 uApp | ff_cold | model, extracted core |
| la_replica_stability, LA swing-replica loop's phase margin | at least 60 deg | 79.26 deg | ff_cold, balanced input | schematic (LA and bias alone) |
| oc_loop_stability_ss_cold_hv, offset loop at ss_cold raised to 1.32 V | at least 60 deg | 71.14 deg | dark, 2.5 Gb/s | extracted core |

The row `sensitivity_window` holds the model's 2.5 Gb/s sensitivity at the worst sampling instant
within 0.1 UI of the best one to at most 22.5 uApp. It was added after that run; its worst figure,
19.47 uApp at ss_hot, is from the sensitivity bench run alone at each corner (`doc/model.rst`).

The drawn cells have one row of the project's own each, made by `signoff run` on their
configurations at every corner:

| Configuration | Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|---|
| signoff/tia_core.toml | tia_bandwidth, main TIA in the whole chain with the photodiode, the CTLE loaded by the LA, 2.5 Gb/s | at least 1.1 GHz | 1.121 GHz | ss_hot | tia_core extracted, the rest of the chain schematic |
| signoff/ota_pair.toml | pair_offset, 30 mismatch samples, 3 sigma | within 3 mV | 2.18 mV | ss_cold | ota_pair extracted on the OTA's bias schematic, mismatch |

Nothing stands in `signoff/pending`. Outside CI, `make crossed` runs each block's shortest bench
and the chain's eyes and noise at ten corners that cross the locked ones (`crossed/corners.toml`),
and `make op-grid` solves the closed loop over every corner, five supplies and five photocurrents;
their results are in the datasheet's section on crossed corners.

The faults check of each configuration applies the planted slips in `tests/faults/` to a copy of the
project and expects a named row to fail: the offset loop's OTA inputs swapped
(oc_loop_stability), the first CTLE stage's degeneration capacitor tied to ground
(sensitivity_target), the LA replica amplifier's pole capacitor drawn a tenth of its size
(la_replica_stability), and the TIA core's input exit drawn beside its output without its vss shield
(tia_bandwidth).

The datasheet is `doc/datasheet.rst`. The design review of the plan is `doc/design_review.rst`,
and the failures met while designing are in `doc/failures.rst`.

## Use

The project needs the sign-off command `signoff`, installed on the design machine, together with
ngspice 45, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` judges every bench against
the specification's limits. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

The Makefile builds a Python virtual environment from `requirements.txt` (numpy, scipy, pytest,
matplotlib, pillow) outside the tree, in `$TMPDIR/viello-venv` or `$VIELLO_VENV`, and runs every
Python step in it, so a fresh clone needs nothing else:

```
make         # stimuli and the layouts of the drawn cells, into build/
make test    # tests of the stimulus, measurement and model code, and of the photodiode model
make eye     # the 2.5 Gb/s eye at tt
make sim BENCH=NAME CORNER=NAME  # one bench at one corner, for example BENCH=sensitivity CORNER=tt
make plots   # the datasheet's curves, from their runs at the four corners
make table   # the datasheet's table of every row, from the last signoff run of signoff/viello.toml
make crossed # each block's shortest bench at the crossed corners, outside CI
make op-grid # the closed loop's operating point over corners, supplies and photocurrents, outside CI
make dark-margin  # the sink's current in the dark under mismatch, for the datasheet, outside CI
```

`make signoff` runs the whole sign-off, every configuration in `signoff/`, and `.ci/run` does
everything that CI does.

## Files

| Folder | Contents |
|---|---|
| design | one block a file: tia_core, tia, ctle, ota_pair, offset_loop (with the OTA's tail bias, ota_bias), la, bias and the top viello |
| bench | the testbenches, the chain's common fixture (`chain.spice`) and the bench fixtures (photodiode model, sampler load) |
| measure | stimulus generator and the measurements that the benches' post scripts run |
| model | the noise and ISI model and its two command benches, sensitivity and model_check |
| layout | one klayout.db script for each drawn cell (tia_core, ota_pair) |
| signoff | the sign-off configuration, the specification's limits and the open items |
| crossed | the crossed corners and the configuration that adds them and the dark case's bench, run only by make |

Each block, its files and what judges it:

| Block | Schematic | Layout | Benches | Rows |
|---|---|---|---|---|
| TIA core: main and replica stages, feedback, sinks | design/tia_core.spice | layout/tia_core.py, signoff/tia_core.toml | tia_bw, tia_step, dark_margin | tia_bandwidth, tia_stability, replica_stability |
| TIA periphery: replica dummy, reference low-pass, rate inverter, bias mirrors | design/tia.spice | schematic | tia_step | replica_stability |
| CTLE | design/ctle.spice | schematic | noise_2g5, noise_1g25, sensitivity | noise_2g5, noise_1g25, sensitivity_target |
| LA | design/la.spice | schematic | la_loop, eye_2g5, eye_1g25 | la_replica_stability, the eye rows |
| Offset loop's input pair | design/ota_pair.spice | layout/ota_pair.py, signoff/ota_pair.toml | ota_pair_offset, offset | pair_offset, offset |
| Offset loop | design/offset_loop.spice | schematic | oc_loop, offset, acquire | oc_loop_stability, oc_loop_stability_ss_cold_hv, offset, acquire_* |
| Bias | design/bias.spice | schematic | bias_startup | bias_startup |
| Top, with the wire loads between blocks | design/viello.spice | schematic | eye_2g5, eye_1g25, eye_3g2, overload_2g5, overload_1g25, sensitivity, model_check | function_*, eye_*, overload_*, power_2g5, sensitivity_*, model_agreement |
| tests | tests of the measurement and model code, their cases and the planted faults |
| doc | datasheet, model, design review, failure log, and the scripts that draw their plots and table |
