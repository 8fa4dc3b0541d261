Viello datasheet
================

Viello receives PRBS or NRZ light on an on-chip p-well/deep n-well photodiode and delivers limited
differential data to a sampler at 1.25 or 2.5 Gb/s. Every block but the TIA's periphery is drawn
(tia_core, ctle, la, ota_pair, offset_amplifier and bias), and the figures below are simulated with
their extracted netlists (capacitance only), with the TIA's periphery and the wires between the cells
as schematics with estimated loads; a figure from an earlier run says so. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with
slow and fast resistors and capacitors at the extremes. The sensitivity comes from the noise and
ISI model of ``doc/model.rst``, whose parameters are AC and ``.noise`` runs of the same netlists at
each corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - pd
     - input
     - photodiode anode; the photocurrent flows into this pin
   * - pdr
     - input
     - anode of the replica's dummy, a dark photodiode of half the area beside the main one
   * - rate
     - static input
     - high selects 2.5 Gb/s, low selects 1.25 Gb/s
   * - apd
     - static input
     - high selects the avalanche mode (see "Avalanche assembly"); low in the specification's assembly
   * - trim[4:0]
     - static inputs
     - one-point trim of the avalanche bias; tied low when ``apd`` is low
   * - apdctl
     - output
     - control current sunk from the external converter's feedback node; tied to vss, or left
       open, when no converter is fitted
   * - outp, outn
     - output
     - limited differential data, about 0.12 V under vdd, for a sampler's input pair

Operation
---------

``rate`` selects the mode and is held static. High (2.5 Gb/s) switches a second rsil branch into
the TIA's feedback, so the feedback falls from 2.4 kOhm to about 1.2 kOhm, and leaves the CTLE at
its 2.5 Gb/s boost. Low (1.25 Gb/s) keeps the 2.4 kOhm feedback, adds degeneration capacitance to
the first CTLE stage, which moves its zero from about 0.95 to 0.43 GHz, and adds load capacitance to
the third, which puts a pole near 1.7 GHz. In either setting the idle switch nodes are held: the
2.5 Gb/s setting shorts the idle capacitors. The offset loop senses the LA output and sinks the
mean photocurrent at the TIA input from dark to 150 uA mean, which is about 250 uApp at 10 dB
extinction, and removes the chain's offsets with it. Light makes ``outp - outn`` positive.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 2.5 Gb/s mode
     - 1.25 Gb/s mode
   * - Binding input, PRBS7 at 10 dB extinction
     - 80 uApp, mean 48.9 uA
     - 40 uApp, mean 24.4 uA
   * - Overload, PRBS7 at 10 dB extinction
     - 250 uApp, mean 153 uA
     - 250 uApp, mean 153 uA
   * - Sensitivity at BER 1e-12, model, tt / worst corner
     - see the rows ``sensitivity_*``
     - 7.98 / 8.00 uApp (ff_cold)
   * - Midband transimpedance to the last CTLE stage, tt
     - 1.69 kOhm at 158 MHz
     - 3.52 kOhm at 112 MHz
   * - Offset loop unity gain, dark to 150 uA mean, every corner
     - 11.8 to 144 kHz, margin 69.3 deg or more
     - 20.6 to 298 kHz, margin 67.3 deg or more
   * - Supply power, ss_cold / ff_cold (tt: the row ``power_2g5``)
     - 5.3 / 12.3 mW
     - not measured

The eyes, noise, offset, power, stability, start-up, acquisition and overload rows are in the table
of the section Specification, which also names the run. The figures above are from the same run:
the transimpedance from ``noise_2g5`` and ``noise_1g25``, the unity-gain frequencies and margins
from ``oc_loop``, the 1.25 Gb/s sensitivity from ``sensitivity``, and the power, averaged over the
PRBS7 transient without the sampler load, from ``eye_2g5``.

Acquisition
-----------

The offset loop finds its operating point by itself. After power-up, or when the mean light steps,
the TIA's whole mean current flows in its feedback until the loop has moved vcan, so the LA rails,
and the OTA's first stage slews vcan at its tail current over the 8 pF Miller capacitor (6 mV/us at
ss_cold). The loop then settles at its unity-gain frequency, lowest in the dark. The ``acquire``
bench runs the chain with DC light through four cases: the supply ramped from 0 in 1 us with the
light at the 80 uApp input's mean; from the dark to 48.9 uA in the 2.5 Gb/s setting and to 150 uA
in the 1.25 Gb/s setting; and from 150 uA to the dark in both settings. It prints the time from the
step, or the end of the ramp, until the TIA's output difference stays within the feedback
resistance times 2 uA of its final value, which leaves a residual current inside the
specification's offset limit. The final value is the closed loop's operating point at the final
light, and the resistance is the TIA's transimpedance at 10 MHz from the same run. The rows
``acquire_*`` hold each case to 200 us at every corner. Power-up is the slowest case, at ss_cold,
because the mirror's doublet capacitor to vdd lifts the mirror's gate with the supply and the pair
must pull it back.

Dark case
---------

In the dark the main sink carries only the replica's standing current, in main-stage units, plus
whatever current nulls the chain's offset. If the offset asks for more than the standing current,
the loop reaches vcan's lower end and the output rests at the offset's sign until light arrives.
``make dark-margin`` measures both from the closed loop in the dark with 30 mismatch samples at
each corner: the currents through the main and replica feedback, over the feedback resistance from
a 1 kHz run with vcan held. The chain's offset is the sink's current less the standing current. It
is mostly a voltage offset at the TIA's output, of about 8 mV sigma in both settings, so in
current it is about twice as large in the 2.5 Gb/s setting. Run on the sources of commit 056090b:

.. list-table::
   :header-rows: 1

   * - Corner, setting
     - Standing current
     - Chain offset, mean and sigma
     - Least sink current of 30
     - Margin
   * - tt, 2.5 Gb/s
     - 23.2 uA
     - -1.09 uA, 6.27 uA
     - 12.5 uA
     - 3.5 sigma
   * - tt, 1.25 Gb/s
     - 23.1 uA
     - -0.52 uA, 2.95 uA
     - 18.3 uA
     - 7.7 sigma
   * - ss_cold, 2.5 Gb/s
     - 14.4 uA
     - -1.06 uA, 7.43 uA
     - 0.2 uA
     - 1.8 sigma
   * - ss_cold, 1.25 Gb/s
     - 14.4 uA
     - -0.54 uA, 3.57 uA
     - 7.7 uA
     - 3.9 sigma
   * - ss_hot, 2.5 Gb/s
     - 23.6 uA
     - -0.88 uA, 5.38 uA
     - 14.9 uA
     - 4.2 sigma
   * - ss_hot, 1.25 Gb/s
     - 23.5 uA
     - -0.43 uA, 2.54 uA
     - 19.3 uA
     - 9.1 sigma
   * - ff_cold, 2.5 Gb/s
     - 22.1 uA
     - -1.34 uA, 8.03 uA
     - 7.1 uA
     - 2.6 sigma
   * - ff_cold, 1.25 Gb/s
     - 22.0 uA
     - -0.63 uA, 3.75 uA
     - 15.3 uA
     - 5.7 sigma

The margin is the standing current plus the offset's mean, over its sigma. It falls short of
3 sigma at ss_cold and ff_cold in the 2.5 Gb/s setting: at ss_cold about 4% of dies, by the normal
distribution of these 30 samples, would rest at the loop's end in the dark. The plan assumed a
chain offset of 10 uA and a standing current of 15 uA or more; the standing current follows the
bias, which is 40% low at ss_cold. Such a die still acquires when light arrives: ``acquire`` from
the dark to the 80 uApp input's mean at ss_cold, in the 2.5 Gb/s setting with the same 30 samples,
locked in 47.6 to 85.0 us (``signoff sim signoff/viello.toml acquire --corner ss_cold --samples 30``
at that case). A larger standing current would lift the TIA's output in the dark, which narrows the
bleed's headroom at ss_hot, and take from the sink's range for the overload; it is not changed here.

Overload
--------

The chain receives 250 uApp of PRBS7 light (27.8 to 277.8 uA, a mean of 153 uA) at both rates with
its closed-loop operating point solved; a run whose operating point is lost is refused. The rows
``overload_2g5_*`` and ``overload_1g25_*`` hold it to no bit error and the specification's eye of
200 mV and 0.6 UI at every corner. The 1.25 Gb/s setting, with 600 mVpp across the TIA's 2.4 kOhm,
is the narrower: its eye is narrowest at ss_hot.

Sensitivity
-----------

The sensitivity is the smallest peak-to-peak photocurrent of PRBS7 light at 10 dB extinction at
which the eye at the last CTLE stage stays open at a BER of 1e-12 (Q = 7.03), with the
specification's residual offset of 2 uA and the chain's own noise from 10 MHz to the bit rate. The
model, its equations, what it leaves out and its figures at every corner, with and without the
offset term and within a sampling window of +-0.1 UI, are in ``doc/model.rst``.

The design holds the 2.5 Gb/s sensitivity to a target of 19.5 uApp at every corner
(``sensitivity_target``), and the worst within the +-0.1 UI window to 22.5 uApp
(``sensitivity_window``). Each target is the worst corner's figure at the time it was set, with
the core alone drawn, with a margin of about 15% that was left for the extraction of the CTLE and
the LA, which are now drawn. The specification's limit is 80 uApp.

Avalanche assembly
------------------

The photodiode multiplies its photocurrent near breakdown, so the same electrical sensitivity needs
about five times less light. The specification's rows are judged in the specification's assembly,
with the diode's cathode ``vpd`` on ``vdd`` and ``apd`` low. The avalanche assembly fits an
external boost converter whose output is ``vpd`` and drives ``apd`` high:

.. code-block:: text

      converter output --+-- 200 Ohm --+-- vpd (both diodes' cathodes)
                         |             |
                       R1 1 MOhm     47 nF
                         |             |
      feedback fb -------+-- apdctl    gnd
                         |
                       R2 110 kOhm
                         |
                        gnd

      vapd = vfb (1 + R1/R2) + R1 Ictl,  vfb = 0.8 V +-2 %,  8.07 V with Ictl = 0

The converter regulates its feedback node to its reference vfb, with a pole near 2 kHz and a
ceiling of 15 V. ``apdctl`` sits at vfb and sinks the control current Ictl, so each microampere
raises vapd by 1 V. With ``apd`` low, or with the supply absent, Ictl is zero and the converter
stands by at 8.07 V, where the diode's gain is 1.13.

The bench photodiode follows Miller's law, M = 1 / (1 - (V/VBR)^n), with VBR = 12.97 V and
n = 3.94 fitted to 51 mA/W at 0.5 V, 272 mA/W at 12.3 V (M = 5.3) and 1.03 A/W at 12.8 V
("Recent Developments in Transceiver SoC Design for Next Generation Optical Networks", section
"Measured Responsivity"). Its breakdown rises 0.1% per kelvin, an assumption not measured on this
diode, and its junction is taken as linearly graded, 480 fF at 0.6 V and 223 fF at 12.3 V, each
assembly's junction linear at its own bias. The
replica's dummy on ``pdr`` is a dark diode of half the area beside the main one in both
assemblies, so it follows the main junction and the converter's ripple reaches both inputs alike.

``apd_bias`` makes Ictl from two weak-inversion PTAT cores. The main core's current, a voltage
difference over rppd, rises with temperature, and 2.2 of its branches hold the reverse bias at a
constant share of the breakdown, about 12 nA/K. The trim core's is the same over rsil, whose
temperature coefficient cancels the PTAT rise, so the trim is flat in temperature: five pins
``trim[4:0]`` add code x 84 nA (70 nA at ss, 102 nA at ff), 84 mV of vapd a step, less a flat
0.45 uA. In avalanche mode ``apd`` also switches 257 fF onto the TIA's input and 128 fF onto the
replica's, the junctions' fall from 0.6 V to 12.3 V.

The trim is a one-point production step at 27 C: with 9.2 uA of primary mean photocurrent (the
80 uApp input's mean once multiplied), a successive approximation of the five bits picks the code
whose M is nearest 5.3. Every avalanche bench trims first, on its corner's process, supply and vfb.

.. figure:: apd_gain.png

   M at -40, 27 and 85 C at each corner's process, supply and vfb, at the middle code and after
   the trim at 27 C, with the gain window of 4.2 to 6.4 shaded (``doc/plot_apd.py`` on the
   ``apd_trim`` records of the CI run on commit d1e1a14; ``make apd-plots`` makes it from a run of
   its own). ss_cold and ss_hot lie on one another.

A current limit senses the cancellation sink's current through a 1/16 copy of the sink and a 1/8
mirror, compares it with a flat reference for 150 uA of mean diode current, integrates the
difference on 40 pF and steals Ictl's input, so vapd and M fall under strong light. The loop runs
through the converter, the diode and the offset loop, and its gain follows the diode's, 25 times
over its range: ``apd_loop`` holds its phase margin at the highest gain, the top trim code with the
diode held at the limit at M = 6.4 (or 3% under the top code's own gain, where that is lower), and
prints its settling after a 10% step of light at 100 uA of primary, the lowest gain at which the
limit acts. The limit
cannot take vapd under the converter's floor: above about 134 uA of primary mean the diode carries
1.13 times the primary whatever the loop does, so the row at 150 uA of primary stays open (see the
row table and ``doc/failures.rst``).

The CI run on commit 26b2600 gave, at each corner (the trim, the limit and the model; ss_cold and
ss_hot trim alike, as the trim and the gain run on the corner's process, supply and vfb at -40, 27
and 85 C):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - M at -40 / 27 / 85 C
     - Untrimmed M (code 16)
     - Diode current, 150 / 100 uA primary
     - OMA at BER 1e-12, specification's / avalanche assembly
   * - tt
     - 16
     - 5.66 / 5.48 / 5.34
     - 5.34 to 5.66
     - 170.2 / 144.9 uA
     - -5.20 / -12.43 dBm
   * - ss_cold
     - 29
     - 6.06 / 5.41 / 4.99
     - 2.54 to 2.61
     - 172.0 / 148.1 uA
     - -5.26 / -12.65 dBm
   * - ss_hot
     - 29
     - 6.06 / 5.41 / 4.99
     - 2.54 to 2.61
     - 170.0 / 126.6 uA
     - -4.96 / -11.63 dBm
   * - ff_cold
     - 6
     - 4.71 / 5.19 / 5.74
     - 14.9 to 17.2
     - 177.3 / 162.1 uA
     - -4.91 / -11.56 dBm

The gain row's window is 4.2 to 6.4. The avalanche assembly needs 6.6 to 7.4 dB less light than
the specification's at the same corner, at M = 4.7 to 6.2 at the corner's temperature (the model's
``apd_gain_m``). The diode current at 150 uA of primary is the converter's floor, over the row's
165 uA, and stays open. In the same run the limit loop's margin was 86.9 deg (tt, crossing
118 Hz), 91.2 (ss_cold), 98.1 (ss_hot) and 65.9 deg (ff_cold, 781 Hz), and it settled within 2% in
11.5, 19.1, 20.0 and 1.9 ms after the step at 100 uA of primary; ``noise_apd_2g5`` gave 0.667 to
0.779 uA rms (ff_cold); ``eye_apd_2g5`` 492 mV and 0.917 UI at tt, 318 mV and 0.913 UI at ss_cold,
443 mV and 0.850 UI at ss_hot, 514 mV and 0.974 UI at ff_cold, with no bit error; and
``tia_step_apd`` at most 3.75% on the main TIA and 4.66% on the replica (ff_cold, 2.5 Gb/s). The
avalanche eye and step run at spice's default tolerance of 1e-3, at which alone their operating
point at ss_cold solved; at tt the eye moved by 0.02 mV from its run at 1e-4. The row table holds every row at every corner.

Curves
------

.. figure:: response.png

   Response from the photocurrent at tt in both settings (``make model-plots``, from the
   ``sensitivity`` run's logarithmic AC sweep, with every drawn cell extracted): the photodiode's
   ladder, the CTLE's gain, which at tt rises 6.7 dB over the decade from 100 MHz to 1 GHz in both
   settings (about 11 dB per decade at its steepest, between 0.5 and 1 GHz, at 2.5 Gb/s), the chain
   from the photocurrent to the last CTLE stage, and the ladder and chain together, within -0.1 to
   +1.1 dB of their 158 MHz value from 1 MHz to 1 GHz at 2.5 Gb/s. The chain curves are relative to
   their value at 158 MHz and 112 MHz.

.. figure:: eyes.png

   Eyes at the sampler input, 80 uApp at 2.5 Gb/s and 40 uApp at 1.25 Gb/s, PRBS7, at tt and at the
   corner of the smallest eye height (``make eye-plots``, from the ``eye_2g5`` and ``eye_1g25``
   runs at all four corners). These traces are from the runs on commit 23656cd, with tia_core and
   ota_pair alone extracted; the eyes of the present netlists are in the row table (373 mV had
   become 346 mV at ss_cold, 0.844 UI had become 0.817 UI at ss_hot).

.. figure:: noise_density.png

   Input-referred noise current density, the output density at the last CTLE stage over the
   transimpedance from the photocurrent (``make model-plots``, from the ``sensitivity`` run's
   ``.noise`` sweeps).

.. figure:: ber.png

   The model's BER against the peak-to-peak photocurrent at each corner, at the sampling instant
   of the sensitivity, with the sensitivity marked (``make model-plots``, from the ``sensitivity``
   run).

Specification
-------------

Every row of the specification and the project's own rows, at every corner where the row holds:
the worst value at each corner over the row's settings (rate, mean photocurrent, supply ramp,
differential input, supply) and mismatch samples, in the unit of its limit. "not run" marks a
corner where the row sets no limit, and "open" a row of ``signoff/pending`` that the run left
without a figure; its reason there gives its best one. ``oc_loop_stability_ss_cold_hv`` is the offset loop at the
ss_cold devices, passives and temperature with the supply raised to 1.32 V. The values are those
of one ``signoff run signoff/viello.toml`` on the sources of this version, which ended SIGNOFF
OPEN with ``apd_limit`` alone open, written into the table by ``make table`` (``doc/rows.py``). The line above the table names
the cells that the run extracted, and each row's source counts them.

.. include:: rows.rst

Crossed corners
---------------

The four corners above pair slow devices with slow passives and fast with fast. ``make crossed``
runs each block's shortest bench and the chain's eyes and noise once more, outside CI, at ten
corners that cross them within the specification's supply and temperature ranges
(``crossed/corners.toml``): ss at -40 C and 1.32 V with wcs passives (ss_cold_hv); ff at 85 C and
1.08 V with bcs (ff_hot_lv) and with wcs (ff_hot_lv_wcs); ss with bcs passives at -40 C and at
85 C, 1.08 V (ss_cold_bcs, ss_hot_bcs); ff with wcs at -40 C, 1.32 V (ff_cold_wcs); and the
skewed devices sf and fs at -40 C, 1.08 V with wcs (sf_cold_lv, fs_cold_lv) and at 85 C, 1.32 V
with bcs (sf_hot_hv, fs_hot_hv). Every row below held at all ten, with the core extracted. These
runs were made on commit af3cca1, before the offset loop's first stage was doubled, the TIA's
switched branch was shortened and the CTLE's idle switch nodes were held, and were not repeated
since, except ``tia_bandwidth``, which was run at the ten corners on the present tia_core and its
whole-chain bench. The other figures are those of that version:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of the ten
     - Where
   * - tia_bandwidth (signoff/tia_core.toml)
     - at least 1.1 GHz
     - 1.200 GHz
     - ff_hot_lv_wcs
   * - tia_stability, replica_stability
     - at most 10%
     - 6.44%, 8.00%
     - ss_cold_hv, 2.5 Gb/s
   * - oc_loop_stability
     - at least 60 deg
     - 69.6 deg
     - fs_cold_lv, dark, 2.5 Gb/s
   * - la_replica_stability
     - at least 60 deg
     - 80.2 deg
     - ff_cold_wcs
   * - bias_startup
     - at most 5 us
     - 0.27 us
     - ss_cold_bcs, 1 us ramp
   * - sensitivity_2g5, sensitivity_target
     - at most 80 and 19.5 uApp
     - 17.43 uApp
     - sf_hot_hv
   * - noise_2g5
     - at most 1.2 uA rms
     - 0.865 uA rms
     - sf_hot_hv
   * - noise_1g25
     - at most 0.7 uA rms
     - 0.272 uA rms
     - sf_hot_hv
   * - function_2g5, function_1g25
     - 0 errors
     - 0 errors
     - all ten
   * - eye_2g5_height, eye_2g5_width
     - at least 200 mV, 0.6 UI
     - 297.7 mV, 0.857 UI
     - ss_cold_bcs, ff_hot_lv_wcs
   * - eye_1g25_height, eye_1g25_width
     - at least 200 mV, 0.6 UI
     - 309.7 mV, 0.938 UI
     - ss_cold_bcs, ss_hot_bcs

The smallest eyes of all fourteen corners are at ss_cold_bcs, 80 mV under the locked ss_cold. Low
resistors there lower the gain of the TIA, the CTLE and the LA at once: the transimpedance to the
last CTLE stage at 158 MHz is 0.96 kOhm against 1.28 kOhm at ss_cold (noise_2g5). That is the
likely cause; it was not isolated further. The LA's swing-replica loop still regulates there, with
41 dB of loop gain. The power at fs_hot_hv, the highest of the ten, is 15.8 mW.

Two runs of the first ``make crossed`` lost the closed loop's operating point (oc_loop at
ss_cold_hv, 150 uA, 1.25 Gb/s; eye_2g5 at ss_cold_bcs); the failure log records the cause and the
fix, and the first case is kept as the row ``oc_loop_stability_ss_cold_hv``. ``make op-grid``
solves the closed loop over every corner, five supplies from 1.08 to 1.32 V and, for oc_loop,
five photocurrents from dark to 150 uA, and every case found its operating point: 700 oc_loop cases
(phase margin 69.5 to 78.7 deg), 70 cases of each noise bench, and eye_2g5 at 1.08, 1.2 and 1.32 V
at all fourteen corners (42 cases, no bit error, eyes of at least 297.7 mV and 0.846 UI).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - tia_core, tia
     - main and half-scale replica NMOS common-source stages, 800 Ohm rsil loads with PMOS bleeds,
       2.4 kOhm rsil feedback with a switched branch behind a transmission gate at its output end,
       the two equal at ss_cold, where the gate is most resistive, the cancellation sink and the replica's standing sink, the reference low-pass
       and the bias mirrors
   * - ctle
     - three source-degenerated NMOS pairs with rppd loads; the first is degenerated with rsil;
       the 1.25 Gb/s setting adds degeneration capacitance in the first stage and load
       capacitance in the third
   * - la
     - three CML stages with rppd loads; the last stage's tail is set by a swing replica held at
       0.24 of vdd
   * - offset_loop: ota_pair and offset_amplifier
     - rppd sense dividers to about 0.55 of the LA output, an RC low-pass, a two-stage Miller OTA
       around an 80 um2 NMOS pair (ota_pair), and an RC output filter at vcan; every device but the
       pair is in offset_amplifier
   * - bias
     - constant-gm core with an rppd resistor, a start-up branch, and four PMOS outputs of 50 uA
       at tt (30 uA at ss_cold, 51 uA at ss_hot)

The LA's swing-replica loop is broken for AC between its amplifier's output and the replica's gate
(``la_loop``, in the chain with the bias at the top and the sampler load). Its loop gain is 38 to
42 dB at DC and crosses unity at 15 to 39 MHz over the four corners, with the stages balanced by the
offset loop or held at their limit by light far past the sink's range (4 mA, which leaves 0.17 to
0.34 V at the LA's input); its phase margin is the row ``la_replica_stability``.

The bias's start-up is judged on every output with the blocks that it feeds as their loads
(``bias_startup``, the whole chain ramped with the supply), each against the corner's own settled
current from an operating point at the full supply (about 30 uA at ss_cold, 50 uA at tt).

Layout
------

Every block but the TIA's periphery is drawn, each leaf by its own klayout.db script in
``layout/`` from the kit's PCells, and ``make`` builds them into ``build/gds/``. Each cell has its
own configuration, which runs the kit's DRC, LVS against its schematic, capacitance extraction and
one or two rows on the cell alone at every corner, with the rest of the chain around it as
schematics, so that the cell is loaded by its real neighbours. The chain's configuration lists the
seven cells with their layouts, so every chain bench simulates their extracted netlists; the wires
between the cells stay estimated loads in ``design/viello.spice`` and ``design/offset_loop.spice``.

.. figure:: cells_layout.png

   The drawn cells at one scale (``make layout-plots``), left to right: tia_core, ctle, la,
   ota_pair, offset_amplifier, bias, apd_bias. The offset amplifier's 57 pF and the avalanche
   bias's 40 pF of MIM capacitors take most of the area; apd_bias's one row of 124 trim units sets
   its width, and two mirrored rows would about halve it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Matching
     - Row
     - Figure
   * - tia_core
     - 54.2 x 58.4 um
     - input devices ``D M R M M R M M R M D`` in 8/0.13 um two-finger units (main 6, replica 3);
       bleeds ``D M R M M R M D`` in two rows of 40/0.5 um eight-finger units in one well; rsil
       array ``D RL RF RS ML MF MS RL RF RS D`` of equal serpentine units, the replica's two units
       of each kind one period either side of the main unit; the cancellation sink beside the
       replica's standing sink; substrate ring strapped on Metal2 and tied to vss on every side,
       and a tap strip under the input row; ``in`` leaves on Metal4 at the left edge between vss
       tracks
     - tia_bandwidth: -3 dB bandwidth of the main TIA in the whole chain with the photodiode, the
       CTLE loaded by the LA, 2.5 Gb/s, at least 1.1 GHz
     - 1.506 GHz (tt), 1.401 GHz (ss_cold), 1.121 GHz (ss_hot), 2.029 GHz (ff_cold)
   * - ctle
     - 54.9 x 108.3 um
     - pair 1 ``D A B B A A B B A A B B A D`` of two-finger 10/0.3 um units, six a side; pairs 2
       and 3 ``D A B A B A B D`` of two-finger units, mirrored about the axis, their centroids one
       unit apart; tails in four-finger units, common-centroid, the reference diode at the middle of
       the first stage's; each degeneration resistor and capacitor centred on the axis; each stage's
       output on Metal3 between quiet tracks, the p side left of the axis and the n side mirrored;
       dummies at the ends of every row
     - ctle_rise: rise of the gain from 100 MHz to 1 GHz in the whole chain, in each setting, 5 to
       10 dB per decade
     - 6.81 / 6.81 (tt), 5.48 / 6.24 (ss_cold), 7.41 / 8.16 (ss_hot), 5.48 / 5.24 dB/dec (ff_cold),
       1.25 / 2.5 Gb/s
   * - la
     - 107.1 x 74.8 um
     - each stage's pair interdigitated about its own axis (stages 1 and 2 in two rows,
       ``D B B A A B B D`` over ``D A A B B A A D``; stage 3 ``D A A B B B B A A D``), the three
       side by side along the signal; tail rows centred on their pairs, the reference diode at the
       middle of the first; the third stage's loads either side of the replica's four units in one
       row of equal 2 um units, ``D P P R R R R N N D``; outp and outn leave on Metal3 lines alike
     - la_gain and la_bandwidth: gain from the CTLE outputs to the sampler at 100 MHz, and its
       -3 dB frequency, in the whole chain, at least 14.79 dB and 1.795 GHz
     - 17.44 dB, 2.07 GHz (tt); 15.13 dB, 1.85 GHz (ss_cold); 16.50 dB, 1.93 GHz (ss_hot);
       18.61 dB, 2.18 GHz (ff_cold)
   * - ota_pair
     - 69.9 x 9.4 um
     - ``D A B B A D`` of 4/10 um one-finger devices, the right half mirrored, so that each drain
       strip faces the other side's; Metal2 straps over the whole row, ``vss d1 tail d2 vss``
       over the channels and ``inp inn`` above the gates; substrate ring
     - pair_offset: input offset on the OTA's own tail and mirror diode, 3 sigma of 30 mismatch
       samples, within 3 mV
     - -1.86 to 2.18 mV (mean +- 3 sigma, the same at every corner)
   * - offset_amplifier
     - 259.8 x 380.3 um
     - dividers and low-pass ``D L P N N P P N N P P N N P P N N P P N L D`` of equal 2/106 um
       rppd units; the mirror's two stacks ``D A1 B1 B2 A2 A3 B3 B4 A4 D``; the sink gate's mirror
       in halves crossed over two rows, ``D R M D`` over ``D M R B D``; the capacitors as 55 tiles
       of 26 um in a map by net; a tap under every device row
     - sense_corner: -3 dB corner from the LA output to the OTA's inputs in the whole chain, 4 to
       9 MHz
     - 5.29 MHz (tt), 4.71 MHz (ss_cold), 4.49 MHz (ss_hot), 6.27 MHz (ff_cold)
   * - bias
     - 62.4 x 41.2 um
     - the core's NMOS ``D B B A B B D`` (xmn1 as A, xmn2's four units as B); the outputs and the
       core's PMOS in two mirrored rows, ``D 1 2 3 4 P Q 4 3 2 1 D`` over
       ``D 4 3 2 1 Q P 1 2 3 4 D``, each output's centroid at the middle; ntap bars either side of
       the PMOS rows and a substrate ring
     - bias_current_low and bias_current_high: the least and the greatest of the four outputs in
       the whole chain, at least 26.97 and at most 56.68 uA
     - 49.57 to 49.61 uA (tt), 29.96 to 29.99 uA (ss_cold), 51.48 to 51.53 uA (ss_hot), 46.06 to
       46.10 uA (ff_cold)
   * - apd_bias
     - 767.4 x 153.4 um
     - main core ``D B B B B A B B B B D`` (xmn1 as A, xmn2's eight units as B), trim core
       ``D B B A B B D``; the PMOS mirrors ``D O P Q O D``; the output and offset mirrors and the
       limit OTA's pairs side by side; the 124 trim, reference and core units in one row of equal
       1-unit PCells, mirrored about the trim's least unit; the sense resistors ``A B B A``; the
       40 pF integrator as six tiles of 66.5 um; a substrate ring
     - apd_ictl_code16: the control current in the avalanche assembly with the whole chain, dark,
       trim code 16, at the corner's temperature, 3.0 to 7.0 uA
     - 4.94 uA (tt), 3.50 uA (ss_cold), 4.87 uA (ss_hot), 4.81 uA (ff_cold), each under 1 nA off

The figures come from ``signoff run`` on each cell's configuration in the CI run on commit 274499f,
apd_bias's from the CI run on commit 26b2600.

The extracted wiring on the nets that face a neighbouring cell, from the same run's netlists:

- tia_core: in 8.4 fF, out 56.2 fF;
- ctle: inp 8.5 fF and inn 7.9 fF from the TIA, outp 14.7 fF and outn 15.2 fF to the LA;
- la: inp 3.3 fF, inn 3.8 fF, outp 3.5 fF, outn 3.3 fF;
- ota_pair: inp 25.2 fF, inn 25.8 fF, d1 14.3 fF, d2 14.3 fF, tail 14.9 fF;
- offset_amplifier: senp and senn 1.1 fF each, inp 48.0 fF, inn 41.2 fF, d1 109 fF, d2 125 fF
  and vcan 394 fF, the last three mostly their capacitors' plates and tile joints;
- bias: iref_tia 16.7 fF, iref_ctle 17.3 fF, iref_ota 17.4 fF, iref_la 17.2 fF;
- apd_bias (``signoff run signoff/apd_bias.toml`` on its branch before it joined the chain): apdctl
  19.9 fF, vcan 15.4 fF, apd 88 fF (31.9 fF of it to its own inverse), trim0 to trim4 15.0 to
  15.2 fF each, mostly between neighbouring Metal3 spines.


In tia_core the extracted wiring adds 8.4 fF to the TIA input and 56 fF to its output, most of the
latter from the bleeds' drain strips. The input node carries the photodiode's 480 fF, so it is kept
to one short bar across the main gates and a 0.3 um Metal4 exit to the left edge, 1.0 um from a vss
track on either side, which adds 2.9 fF. The parent carries the remaining 30 um to the photodiode's
pad as ``cw_pd`` (0.1 fF/um). The planted layout fault of tia_core (its input exit drawn beside the
output without its vss shield) is caught at ss_hot alone.

In ota_pair the drains carry 14.30 fF (d1) and 14.31 fF (d2) of extracted wiring: 6.69 and 6.72 fF
to vss, 6.01 fF each to the tail, 0.73 fF each to their own side's gate and 0.40 fF each to the
other side's, and 0.46 fF between them. The bench feeds the pair's tail from the bias block through
``ota_bias`` and holds both drains on a copy of the first stage's mirror diode, as the mirror does
in the closed loop; the offset's 3 sigma hardly moves with the corner, since the pair runs in weak
inversion.

The LA's drawn bandwidth lost most to the Metal1 strips that the kit's PCells put on every drain
and source of its 0.13 um pairs, about 0.1 fF per um of pair width, which the schematic's estimated
wire loads had left out. Its stages stand side by side along the signal with each link's lines
apart, and its first two stages take 20% more tail current into smaller loads than in the first
cut, to keep its bandwidth row. The CTLE keeps each stage's output between quiet tracks, and its
1.25 Gb/s load capacitors were made smaller to keep its rise row (``doc/failures.rst``).

In offset_amplifier the sense divider's and low-pass resistors lie in one row, each side's units
interleaved in pairs with the other's about the middle, the low-pass units at the two ends; the
capacitors are 26 um tiles grouped by net (36 for vcan, 8 for the Miller capacitor, 7 for the
mirror's capacitor to vdd, 4 for the sink gate's filter). Its nets reach vertical Metal3 lines at
the left edge, each line spanning only its own connections. The low-pass nodes carry 48.0 fF
(inp) and 41.2 fF (inn) of wiring, unequal because the right unit's track crosses the row to the
lines; against their 0.38 pF capacitors that moves the two corners by under 2%.

Extraction is capacitance only. One exploratory run of the earlier ``tia_bw``, with the CTLE
unloaded, with resistance extracted as well (``parasitics = "rc"``) gave 1.07 GHz at ss_hot, under
the 1.1 GHz of the row. Its resistor network, which holds branches of several megaohms from
Magic's resistance extraction, was not examined further, so that figure is neither signed off nor used.

.. figure:: tia_core_layout.png

   tia_core (``make layout-plots``): rsil array above, input array with the sinks and rate
   switches in the middle, bleed rows below.

.. figure:: ctle_layout.png

   ctle: the three stages from the bottom up, each pair below its tails, its degeneration network
   and its loads, its capacitors over its rows; the first stage's rate switches in the row above its
   tails, the third stage's in the PMOS row under its loads.

.. figure:: la_layout.png

   la: the three pairs side by side at the top left with the first two stages' loads above them,
   the third stage's loads and the replica's units in one row below, the tails in a band at the
   bottom; right of the bus channel the swing replica's amplifier, its divider and its 2 pF
   capacitor.

.. figure:: ota_pair_layout.png

   ota_pair: the gate straps above the row, the drain and tail straps over the channels,
   substrate ring.

.. figure:: offset_amplifier_layout.png

   offset_amplifier: the capacitor tiles below, the device rows above them with the resistor row
   beside, the Metal3 lines at the left edge.

.. figure:: bias_layout.png

   bias: the two mirrored PMOS rows of the outputs and the core, the core's NMOS pair and the
   start-up below, the rppd resistor along the bottom, substrate ring.
