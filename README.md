# Viello

Viello is the optical receiver front end of a hybrid fiber-wireless backhaul chip. It converts the
photocurrent of an on-chip p-well/deep n-well photodiode into limited differential NRZ data for a
sampler, at 1.25 or 2.5 Gb/s selected by the static pin `rate`. It is designed at transistor level
in IHP SG13G2 with the 1.2 V sg13_lv MOS devices, rsil and rppd resistors and cap_cmim capacitors,
and runs from 1.08 to 1.32 V over -40 to 85 C.

```
          vpd: vdd, or the converter's output in the avalanche assembly     outp/outn
           |                                                              ^
 light -> [photodiode] --pd--> tia (main)  --out--> ctle    --> la -------+--> sampler
          [dark dummy] --pdr-> tia (replica) --ref--> 3 stages   3 CML    |
                                  ^                                        |
                                  | vcan (sink at the tia input)           |
                                  +------------- offset_loop <-------------+
                                  |              divider, rc, miller ota
                                  v
          apd_bias (apd, trim[4:0]): ptat control current into apdctl, the converter's
                                     feedback node; its limit senses a copy of the sink
          bias: constant gm with start-up, one reference current to each block
```

The shunt-feedback TIA inverts, so its output drives the CTLE's negative input and the replica's
low-passed output the positive one. The three source-degenerated CTLE stages rise 5 to 10 dB per
decade and equalize the slow diffusion tail of the photodiode, with a degeneration setting for each
rate. The offset loop senses the LA output and sinks the mean photocurrent at the TIA input, which
also removes the offsets of the chain. Light makes `outp - outn` positive.

In the avalanche assembly an external boost converter biases the photodiode near breakdown, and
`apd_bias` sets the converter's output by the current that it sinks from the converter's feedback
node: a PTAT current that keeps the diode's gain near 5.3 from -40 to 85 C after a one-point trim
at 27 C, and a current limit at 150 uA of mean diode current. The specification's rows are judged
in the specification's assembly, with `vpd` on `vdd` and `apd` low (datasheet, "Avalanche
assembly").

## Results

Every block but the TIA's periphery is drawn: tia_core (the TIA, its half-scale replica and the
cancellation sink), ctle, la, ota_pair (the offset loop's input pair), offset_amplifier (the rest of
the offset loop), bias and apd_bias (the avalanche mode's control current) are layouts in
`layout/`, each signed off by its own configuration with zero DRC errors, an LVS match, capacitance
extraction and its own rows.
Every chain bench simulates their extracted netlists; the TIA's periphery (`design/tia.spice`) and
the wires between the cells are schematics with estimated loads. The model rows come from the noise
and ISI model in `model/` (`doc/model.rst`), whose parameters are the AC and `.noise` runs that its
own benches make at each corner on the same netlists.

Every row, the specification's and the project's own, is in one generated table, `doc/rows.rst`,
with its worst figure at each corner, the cells that the run extracted, and the commit and date of
the run that made it: the `signoff run signoff/viello.toml` of the CI run named there, at tt,
ss_cold, ss_hot and ff_cold, which ended SIGNOFF OPEN with one open item (below). With all seven
leaves extracted, that run gave at the worst corners, among others:

- 2.5 Gb/s eye at 80 uApp: 346 mV (ss_cold) and 0.817 UI (ss_hot), against 200 mV and 0.6 UI;
- input-referred noise at 2.5 Gb/s: 0.78 uA rms (ff_cold), against 1.2 uA;
- offset after cancellation: -0.64 uA at 3 sigma (ss_cold), over all 240 mismatch runs, against
  2 uA;
- sensitivity at 2.5 Gb/s: 16.5 uApp (model, ff_cold), against 80 uApp;
- the offset loop's lock after power-up: 139 us (ss_cold), against the project's 200 us;
- 250 uApp overload at 1.25 Gb/s: 0.70 UI wide (ss_hot), against 0.6 UI.

In the avalanche assembly the same run (transistors with every leaf extracted, and the model) gave
after the one-point trim at 27 C an avalanche gain of 4.71 to 6.06 over -40 to 85 C at every
corner, against the project's 4.2 to 6.4; an optical sensitivity of -11.56 dBm or better against
-4.91 dBm or better in the specification's assembly (model, 2.5 Gb/s); an eye of 318 mV and
0.850 UI or more at 80 uApp of multiplied photocurrent with the converter's ripple; and a limited
diode current of 162.1 uA or less with 100 uA of primary light. With 150 uA of primary the diode
carries 170 to 177 uA, near the converter's floor, and that row stays open (`signoff/pending`).

The project's own rows hold the model's sensitivity to its design target at the best sampling
instant and within +-0.1 UI of it, the LA's swing-replica loop to the phase margin that the
specification sets for the offset loop, the offset loop at one crossed corner, the loop's
acquisition from power-up and after steps of light, and the 250 uApp overload at both rates.

Each drawn cell has its own rows, made by `signoff run` on its configuration at every corner in
the CI run on commit 274499f (apd_bias's in the CI run on commit 26b2600), with that cell
extracted and the rest of the chain around it as schematics:

| Configuration | Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|---|
| signoff/tia_core.toml | tia_bandwidth, main TIA in the whole chain with the photodiode, the CTLE loaded by the LA, 2.5 Gb/s | at least 1.1 GHz | 1.121 GHz | ss_hot | tia_core extracted, the rest of the chain schematic |
| signoff/ctle.toml | ctle_rise, gain rise from 100 MHz to 1 GHz in the whole chain, each setting | 5 to 10 dB/dec | 5.24 dB/dec | ff_cold, 2.5 Gb/s | ctle extracted, the rest of the chain schematic |
| signoff/la.toml | la_gain, gain from the CTLE to the sampler at 100 MHz | at least 14.79 dB | 15.13 dB | ss_cold | la extracted, the rest of the chain schematic |
| signoff/la.toml | la_bandwidth, its -3 dB frequency | at least 1.795 GHz | 1.852 GHz | ss_cold | la extracted, the rest of the chain schematic |
| signoff/ota_pair.toml | pair_offset, 30 mismatch samples, 3 sigma | within 3 mV | 2.18 mV | ss_cold | ota_pair extracted, 30 mismatch samples |
| signoff/offset_amplifier.toml | sense_corner, -3 dB corner from the LA output to the OTA's inputs | 4 to 9 MHz | 4.49 MHz | ss_hot | offset_amplifier extracted, the rest of the chain schematic |
| signoff/bias.toml | bias_current_low, least of the four outputs | at least 26.97 uA | 29.96 uA | ss_cold | bias extracted, the rest of the chain schematic |
| signoff/bias.toml | bias_current_high, greatest of the four outputs | at most 56.68 uA | 51.53 uA | ss_hot | bias extracted, the rest of the chain schematic |
| signoff/apd_bias.toml | apd_ictl_code16, the control current in the avalanche assembly, dark, trim code 16 | 3 to 7 uA | 3.50 uA | ss_cold | apd_bias extracted, the rest of the chain schematic |
| signoff/apd_bias.toml | apd_ictl_off and apd_ictl_unpowered, the control current with apd low and with the supply absent | within 10 nA | 0.89 nA | ss_hot | apd_bias extracted, the rest of the chain schematic |

One item stands in `signoff/pending`: `apd_limit`, the avalanche assembly's diode current at
150 uA of primary light, which a control pin that only sinks cannot bring under 165 uA; its three
attempts and the route left, a source in a switched n-well, are in `doc/failures.rst`. Outside CI, `make crossed` runs each block's shortest bench
and the chain's eyes and noise at ten corners that cross the locked ones (`crossed/corners.toml`),
and `make op-grid` solves the closed loop over every corner, five supplies and five photocurrents;
their results are in the datasheet's section on crossed corners.

The faults check of each configuration applies the planted slips in `tests/faults/` to a copy of the
project and expects a named row to fail: the offset loop's OTA inputs swapped
(oc_loop_stability), the first CTLE stage's degeneration capacitor tied to ground
(sensitivity_target), the LA replica amplifier's pole capacitor drawn a tenth of its size
(la_replica_stability), and the TIA core's input exit drawn beside its output without its vss shield
(tia_bandwidth, caught at ss_hot alone, where it gives 1.078 GHz), and the avalanche bias's output
mirror on the trim core's line in place of the PTAT core's (apd_gain_low). The CTLE, LA and avalanche
bias slips are made in the schematic and the layout script alike, and their cells are rebuilt before
the rows are rerun.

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
make plots   # the datasheet's curves, from their runs at the four corners (apd-plots: the avalanche gain)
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
| design | one block a file: the leaves tia_core, ctle, ota_pair, offset_amplifier (with the OTA's tail bias, ota_bias), la, bias and apd_bias, and the parents tia, offset_loop and the top viello |
| bench | the testbenches, the chain's common fixtures in both assemblies (`chain.spice`, `apd_chain.spice`) and the bench fixtures (photodiode model with its multiplication and its dark dummy, the avalanche converter, sampler load) |
| measure | stimulus generator and the measurements that the benches' post scripts run |
| model | the noise and ISI model and its command benches, sensitivity (with the avalanche assembly's, sensitivity_apd) and model_check, and the avalanche assembly's command benches (`avalanche.py`) |
| layout | one klayout.db script for each drawn cell: tia_core, ctle, la, ota_pair, offset_amplifier, bias, apd_bias |
| signoff | the sign-off configurations (the chain and one for each drawn cell), the specification's limits and the open items |
| crossed | the crossed corners and the configuration that adds them and the dark case's bench, run only by make |
| tests | tests of the measurement and model code, their cases and the planted faults |
| doc | datasheet, model, design review, failure log, and the scripts that draw their plots and table |

Each block, its files and what judges it:

| Block | Schematic | Layout | Benches | Rows |
|---|---|---|---|---|
| TIA core: main and replica stages, feedback, sinks | design/tia_core.spice | layout/tia_core.py, signoff/tia_core.toml | tia_bw, tia_step, dark_margin | tia_bandwidth, tia_stability, replica_stability |
| TIA periphery: avalanche-mode input capacitors, reference low-pass, rate inverter, bias mirrors | design/tia.spice | schematic | tia_step, tia_step_apd | replica_stability, tia_apd_stability, replica_apd_stability |
| CTLE | design/ctle.spice | layout/ctle.py, signoff/ctle.toml | ctle_rise, noise_2g5, noise_1g25, sensitivity | ctle_rise, noise_2g5, noise_1g25, sensitivity_target |
| LA | design/la.spice | layout/la.py, signoff/la.toml | la_ac, la_loop, eye_2g5, eye_1g25 | la_gain, la_bandwidth, la_replica_stability, the eye rows |
| Offset loop's input pair | design/ota_pair.spice | layout/ota_pair.py, signoff/ota_pair.toml | ota_pair_offset, offset | pair_offset, offset |
| Offset amplifier: sense dividers, low-pass, mirror, bias, second stage, filter | design/offset_amplifier.spice | layout/offset_amplifier.py, signoff/offset_amplifier.toml | sense_filter, oc_loop, offset, acquire | sense_corner, oc_loop_stability, oc_loop_stability_ss_cold_hv, offset, acquire_* |
| Offset loop: the pair and the amplifier wired | design/offset_loop.spice | schematic, with the wire loads between the two | oc_loop | oc_loop_stability |
| Bias | design/bias.spice | layout/bias.py, signoff/bias.toml | bias_out, bias_startup | bias_current_low, bias_current_high, bias_startup |
| Avalanche bias: PTAT and trim cores, trim units, enable, current limit | design/apd_bias.spice | layout/apd_bias.py, signoff/apd_bias.toml | apd_ictl_cell, apd_trim, apd_limit, apd_loop, eye_apd_2g5, noise_apd_2g5, tia_step_apd, sensitivity_apd | apd_ictl_code16, apd_gain_low, apd_gain_high, apd_limit, apd_limit_100, apd_loop_stability, eye_apd_2g5_*, noise_apd_2g5, tia_apd_stability, replica_apd_stability, apd_sensitivity |
| Top, with the wire loads between blocks | design/viello.spice | schematic | eye_2g5, eye_1g25, eye_3g2, overload_2g5, overload_1g25, sensitivity, model_check | function_*, eye_*, overload_*, power_2g5, sensitivity_*, model_agreement |
