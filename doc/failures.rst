Design failures
===============

Each failure met while the first cut of the receiver was designed, with its cause and its fix. The
block runs were made in scratch decks on the kit's corner models; the chain runs are the project's
benches through ``signoff sim``. With tia_core and ota_pair alone extracted every row of the
specification was met in one ``signoff run signoff/viello.toml`` that ended SIGNOFF PASS. With all
seven leaves extracted every row of the specification is met, and one of the project's rows is
open: ``apd_limit``, the avalanche assembly's diode current at 150 uA of primary light, whose
three attempts are counted under "Limit out of reach at 150 uA of primary mean". Figures in this log are
the values of their time, from the runs that each entry names; the current figures of every row are
in ``doc/rows.rst``.

TIA
---

Bandwidth 1.375 GHz at tt in the 2.5 Gb/s mode
   The gate-drain capacitance of a 64 um input device (about 38 fF) sits across the feedback
   resistor and adds to the input pole. The input device was narrowed to 48 um, the bleed was
   lengthened to 0.5 um for output resistance, and RD was raised to 800 Ohm. The bandwidth is now
   1.48 GHz.

Rate switch too resistive
   A 16 um PMOS in the transmission gate measured 513 Ohm at tt and 690 Ohm at ss_hot, because its
   n-well sits at vdd while its terminals are near 0.7 V. It was widened to 32 um and the switched
   rsil branch was shortened by the switch's typical 230 Ohm.

Cancellation sink short of range at ss_hot
   A 5/1 um sink carried only 171 uA with its gate at vdd - 0.3 V at ss_hot, because it had been
   sized at ss_cold only. It is now 8/1 um and carries 220 uA under 0.73 V at every corner.

Replica standing current low
   The standing sink gave 8.7 uA instead of 11 uA, from narrow-width effects against a 10 um
   diode. The diode and the sink now share 2.2 um fingers.

Bleed out of saturation at ss_hot in the 1.25 Gb/s mode
   The standing current through 2.4 kOhm lifts the output, and the bleed's saturation voltage is
   larger when hot, which left 13 mV of margin. The bleed was widened from 250 to 320 um and the
   standing current reduced from 28 to 23 uA main-equivalent. The margin is now 59 mV.

Low-frequency tail on the step
   The bleed's gate-drain capacitance coupled the output onto vbl and added 1.4% of
   transimpedance below 3 MHz. The vbl capacitor was raised from 1 to 2 pF.

Rate switch 357 Ohm at ss_cold
   At ss_cold only the switch's PMOS conducts (vsg 0.72 V against a threshold of 0.59 V, its
   n-well at vdd), so the 32 um switch measured 357 Ohm at its terminals' 0.72 V against the
   230 Ohm that its branch had been trimmed for, and the switched branch stood 5.8% above the fixed
   one. Widening the PMOS to 48 or 64 um brought it to 238 or 179 Ohm, but its gate and junction
   capacitance on out and fs cost 26 to 28 MHz of bandwidth at ss_hot. The width was kept and the
   branch's six segments were shortened from 25.22 to 23.5 um, so that the branch equals the fixed
   one at ss_cold; where the switch conducts better it is lower, by 6.6% at tt (237 Ohm), 8.0% at
   ss_hot (274 Ohm) and 6.8% at ff_cold (158 Ohm). The 2.5 Gb/s transimpedance at tt fell from
   0.973 to 0.942 kOhm. These were a scratch deck of the switch alone on the kit's corner models
   and ``tia_bw`` with the schematic core.

Bandwidth 1.0996 GHz at ss_hot in the whole chain
   ``tia_bw`` had fed the sink from an ideal 48.9 uA source through a copy of itself and 10 pF,
   left the CTLE unloaded and tied the OTA and LA bias outputs to vdd through 10 kOhm, and gave
   1.116 GHz at ss_hot. Rewritten on the whole chain, with the LA as the CTLE's load, the real bias
   and the offset loop held open for AC by 1 GH, it gave 1.0996 GHz with the same extracted core,
   under the row's 1.1 GHz. The switched branch's trim above lowers the 2.5 Gb/s feedback at ss_hot
   by 3.1%, which gave 1.126 GHz, and 1.121 GHz once the input's exit was drawn.

CTLE and LA
-----------

Swing replica eight times too large
   The rppd length was given as the total with bends, while ``l`` is per segment, so the LA's last
   stage was starved. The replica is now four series units of the load's length.

LA last tail out of saturation
   At 75 uA/um the tail sat 30 to 70 mV below saturation at ss_cold and ss_hot. The tail and its
   replica now run at 2.5 uA/um.

LA swing 399 mVpp at ss_cold
   The tail-to-replica ratio was 7.5 instead of 8 (unequal drain voltages), and the replica
   amplifier's offset added to it. The swing reference was raised from 0.216 to 0.24 of vdd, which
   gives 428 mVpp into the sampler load.

Swing replica loop with 23 to 52 deg of margin
   Its unity-gain frequency was 130 to 320 MHz, too close to the pole at the replica node. The
   amplifier tail was cut to 10 uA and a 2 pF capacitor added. These were scratch runs; the
   ``la_loop`` bench now breaks the loop at the replica's gate and gives 79.3 to 85.1 deg at the
   four corners.

CTLE rate switches too resistive at ss_hot
   At 464 Ohm (NMOS, 4 um) and 360 Ohm (PMOS, 8 um) the switched capacitors' corners fell to 2.6
   and 1.9 GHz, near the band. Both switches are now 16 um wide.

CTLE dominating the noise
   The first stage, with a gain under 1 and 2.1 mS, was 65% of the front end's noise and gave
   1.03 uA at tt in the 2.5 Gb/s mode. Its current and width were doubled at the same load, which
   brought the front end to 0.76 uA in the CTLE's scratch runs (0.78 uA in the project's
   noise_2g5 bench with the real offset loop).

Offset loop and bias
--------------------

Pair drain in triode, 12 mV of systematic offset
   A single 100 um PMOS finger lies outside the model's range of widths and gave a wrong gate
   voltage. The mirror devices are now fingers of 10 um or less.

2 mV of systematic offset
   The long NMOS pair in weak inversion has an intrinsic gain near 48, so a 90 mV difference
   between the two drains mattered. The load's source-gate voltage was matched to that of the
   second stage with stacks of four long devices.

vcan noise 1.66 nV per root hertz at 10 MHz
   The nulling resistor, an unfiltered reference path and a 2 MHz output pole each added noise.
   The resistor was removed (its zero lies far above the loop's unity-gain frequency), the sink
   gate bias was filtered, and the output pole was lowered to about 0.8 MHz.

Pair offset 3 mV at 3 sigma
   30 um2 a device gave exactly 3 mV. The devices are now 40 um2.

Bias stuck at zero at ss_cold
   The constant-gm core has a zero-current state and stayed in it at ss_cold. A start-up branch
   was added, which draws 1 to 2.7 uA once the core runs.

Whole chain
-----------

Closed-loop operating point not found at ss_cold
   With the OTA's input pair at 4.7 nA a side (about 3 nA at ss_cold, where the reference current
   is 40% low), ngspice's gmin and source stepping failed for the oc_loop bench at 150 uA in the
   1.25 Gb/s mode and for 4 of 30 mismatch samples of the offset bench. ngspice then fell back to
   a transient operating point that stopped far from balance (vcan 5 mV on one side of the holding
   inductor and 0.61 V on the other). Retrying with other gmin step factors and pivot thresholds
   moved the failures between cases without removing them. Three changes fixed it: the OTA's
   first stage runs five times the current (23 nA a side) with its load stacks five times wider,
   so that the systematic offset stays as designed; every run adds a 1e-12 S shunt from each node
   to ground (``gshunt``), which gives the nodes held only by leakage, such as the plates of the
   switched capacitors, a definite voltage; and the chain benches start the solver near the
   balanced loop with ``.nodeset``. Every run whose log shows a transient operating point is now
   refused by its post script. All 16 oc_loop cases and all 240 offset samples (30 for each
   rate at each corner) converge in the runs of ``signoff sim`` at each corner.

Operating point lost in two offset samples with every leaf drawn
   With tia_core, ctle, la, ota_pair, offset_amplifier and bias extracted, 2 of the offset bench's
   240 mismatch runs found the closed loop's operating point only by ngspice's transient fallback,
   which the bench refuses (the CI run on commit 795957f): at ss_cold in the 1.25 Gb/s setting,
   sample 30, the op converged but the AC analysis's own op did not; at ss_hot in the 1.25 Gb/s
   setting, sample 25, neither did. ngspice's warnings name a divider unit of the offset amplifier
   and a resistor of the LA. Three attempts, each run on those two samples' own decks: 50 spice3 gmin
   steps before the AC analysis mended sample 30 (-0.0429 uA, as the fallback gave) but not sample
   25; nodesets for the OTA's drains and inputs near the balanced loop lost sample 30's first op as
   well; 50 gmin steps and 50 source steps from the start lost both. The fallback's figure at
   sample 25 (-0.194 uA) differs from the one that a converged AC op gave in the second attempt
   (-0.204 uA), which is why the refusal stays. The row stood in ``signoff/pending`` with the
   other 238 samples' worst, -0.74 uA at 3 sigma (ss_cold, 2.5 Gb/s), against +-2 uA. In the CI
   run on d1e1a14 (the photodiode's dark dummy added) a third sample failed alike, ss_cold at
   2.5 Gb/s, sample 6.

   Mend: the offset bench sets ``noopiter`` (see "Operating point of the cell bench lost at
   ss_cold" under Avalanche bias). Run on the three failed samples' decks it solved each (sample 6:
   -0.261 uA, where the refused fallback had given 30.4 uA), and in the CI run on c8120a3 all 240
   samples were measured, so the row left the pending list. ``noopiter`` is not set for every bench:
   on the oc_loop grid above it left misses of its own.

A loop of the wrong sign gave no margin at all
   With the OTA inputs swapped the operating point rails instead of balancing, so the returned
   loop gain is near zero and has no crossing. The loop measurement now reads such a loop as not
   regulating and prints -180 deg, which fails the row at every corner.

Operating point lost at crossed corners
   Runs at corners that cross the locked ones (``make crossed``) lost the closed loop's operating
   point twice. At ss, 1.32 V, -40 C the oc_loop bench's own ``op`` converged, but the AC
   analysis's op after it did not, at 150 uA in the 1.25 Gb/s setting. At ss, 1.08 V, -40 C with
   bcs passives the eye_2g5 bench's only op failed; each of seven other starts reached the balanced
   point (LA outputs at 0.960 and 0.961 V, vcan 0.509 V), so the cause was the solver's start and
   not the circuit. The benches now start the LA outputs at
   vdd - 0.12 V, their level at every corner, in place of a fixed 1 V, and oc_loop has no ``op`` of
   its own. The first case is kept as the row ``oc_loop_stability_ss_cold_hv``, which the old
   bench fails in the same way.

   The op stayed fragile in the slow, cold corners. The grid that ``make op-grid`` now runs, oc_loop
   over 14 corners (the locked and the crossed ones), five supplies from 1.08 to 1.32 V, five
   photocurrents from dark to 150 uA and both settings, missed the op in 5 of 700 cases at
   ``reltol=1e-4``, all at ss, -40 C and 150 uA. On the 125 cases of the five cold
   slow or skewed corners in the 1.25 Gb/s setting, other starts (the OTA's inner nodes, the bias,
   vcan as a function of the photocurrent, none for vcan), ``noopiter`` and source stepping first
   each left 5 to 74 misses. Over the 700 cases a 1e-10 S ``gshunt`` left 1 miss, and spice's
   default ``reltol=1e-3`` none. These were runs of ``signoff sim`` in a scratch copy of the
   project with the option set for every bench. The linear benches around the closed loop
   (oc_loop, noise_2g5, noise_1g25 and the model's front-end run) now set ``reltol=1e-3``
   themselves, and ``make op-grid`` finds every op: the 700 oc_loop cases, 70 cases of each
   noise bench and 42 of eye_2g5 (14 corners at three supplies). The transient benches keep
   1e-4, which the kit's MOS models need.

Lock 239 us after power-up at ss_cold
   The first run of the ``acquire`` bench locked within 101 us after a step of light but 239 us
   after the supply ramp, against 200 us. The mirror's doublet capacitor (6.9 pF from d2 to vdd)
   carried d2 up with the supply and turned the mirror off, and the pair's half tail of 12 nA
   took about 150 us to pull it back, while vcan sat 0.12 V above its final value. Tying the
   capacitor to vss was rejected, because supply ripple would then reach the pair's output through
   the mirror. The first stage's tail was doubled (ten units, 50 nA at ss_cold), which halves both
   that time and the slew. Power-up then locked in 133 us at ss_cold, and the loop's least phase
   margin fell from 75.7 to 67.3 deg (ff_cold, 150 uA, 1.25 Gb/s), its unity-gain frequency rising
   to 313 kHz. These were ``signoff sim`` runs of ``acquire`` and ``oc_loop`` at the four corners,
   figures of their time.

Final operating point at 150 uA missed in the acquisition bench
   ``acquire`` solves the final point before the transient, to judge the lock against it. At
   ss_cold, 150 uA and 1.25 Gb/s that op failed at ``reltol=1e-4`` and fell back to a transient one
   that stood 0.27 V from balance. It is now solved at ``reltol=1e-3``, as in the other linear
   benches around the closed loop, and the transient returns to 1e-4.

Start-up run lost halfway up the slow ramp
   With every block on the bias's outputs, the 1 ms ramp of ``bias_startup`` stopped at 0.51 ms
   at ss_cold with a time step too small at the rate pin. A largest step of 0.2 us in place of
   1 us runs it through.

3.2 Gb/s record judged too short
   The eye measurement asked the record to reach the end of the stimulus, which the rounded stop
   time missed by a fraction of a picosecond. It now asks only for the last instant that it
   samples.

Layout
------

OTA pair offset at the edge of its budget
   Drawn as four one-finger 2/10 um devices (40 um2 a side), the pair gave -2.92 mV at 3 sigma of
   30 extracted samples against the 3 mV of its own row, and the draw moves by a few tenths of a
   mV with the order of the devices in the netlist. The fingers were widened to 4 um, 80 um2 a
   side, which gives -2.07 mV at every corner and 0.42 uA instead of 0.79 uA for the chain's
   offset at ss_cold. The pair runs in weak inversion at kHz, so the extra gate area costs
   nothing.

OTA pair's drains loaded unequally
   Each strap of the first ota_pair spanned only its own fingers below the row, the tail's
   nearest, d1's next and d2's outermost, so d1's strap ran three device pitches between the
   tail's and d2's and d2's one pitch at the outside; d1's strips also faced a tail and a vss
   strip, d2's two tail strips. The extraction gave 6.69 fF on d1 against 3.29 fF on d2, and
   2.88 fF from the tail to d1 against 0.49 fF to d2. Every strap now runs the whole row, the
   drain and tail straps over the channels with d1 and d2 either side of the tail, and the right
   half of the row is mirrored, so that the drain strips face each other.

OTA pair's outer drain straps beside different nets
   With d1, tail and d2 alone over the channels, d1's strap lay nearest the inp gate strap and
   d2's nearest the substrate ring: 2.42 fF from d1 to inp against 0.89 fF from d2 to inn, and
   1.29 against 2.92 fF to vss. A vss strap above d1 and one below d2, tied to the dummies'
   strips, give both the same neighbours: 14.30 against 14.31 fF in all, 0.73 fF each to their
   own gate and 6.69 against 6.72 fF to vss.

Layout build not reproducible
   ``layout.write`` stamped the GDS with the time of the build, so two builds of the same script
   differed in 16 bytes. ota_pair's GDS is now written with
   ``SaveLayoutOptions.gds2_write_timestamps`` off, and two builds compare equal.

Input pair's offset bench on an ideal bias
   The bench fed an ideal 46 nA tail and held both drains at vdd - 0.41 V, while the offset loop's
   tail carries 24.5 nA at ss_cold and the chain's mirror diode sits 0.389 V (ff_cold) to 0.456 V
   (ss_cold) under vdd (``signoff sim signoff/viello.toml offset --samples 0 --at rate=1`` in a
   scratch copy that printed the loop's drains). The bench now takes the tail from the bias block
   through ``ota_bias`` and holds both drains on a copy of the mirror diode, which gives the
   chain's level at every corner. The 3 sigma went from -2.07 to 2.18 mV at ss_cold; at tt, where
   the operating point hardly changed, it went the same way, so the shift comes from the mismatch
   draws, which the pair now shares with the bias and mirror devices (sigma 0.63 to 0.67 mV).

DRC faults of the first tia_core
   The four bars of the substrate ring left pSD gaps at the corners (pSD.b), each rsil PCell drew
   its own EXTBlock 0.04 um from its neighbour's (EXTB.b), the Metal1 to Metal3 stacks on the well
   taps held too little Metal2 (M2.d), the buried layers of two ntaps lay 1.26 um apart (NBL.b),
   and 0.7 um via stacks stuck out of 0.6 um rails (M2.b). The ring's corners are patched with
   pSD, one EXTBlock covers the whole resistor array, each stack gets a Metal2 pad, the bleed rows
   moved 0.4 um down, and the rails are 0.7 um wide.

Metal current in tia_core
   In the first layout a 0.4 um out strap carried 1.9 mA and about 3.75 mA of vss reached the ring
   through one 0.16 um connection, beyond the metal current limits of the process specification at
   105 C. The vss current now flows to a Metal3 plate over the input array through stacked vias at
   every source, vdd enters on a 2.4 um Metal3 strap, out runs on a 1.4 um Metal4 strap, and the
   rails and drops are 0.7 to 1.0 um wide. These widths were set by hand; no current-density check
   was run.

Resistor values after segmentation
   Each rsil unit is drawn as a serpentine of equal segments, and each segment adds the kit's
   4.5 Ohm um / w at both heads. The first segment lengths, from a hand formula, left the
   resistors 0.05 to 0.08% high. The lengths were trimmed on the 5 nm grid until each resistor
   matched its schematic value at tt within 0.005% in ngspice.

Input not brought out
   ``in`` was labelled on the Metal1 bar over the main gates and never reached the cell's edge, and
   no level above put the wire to the photodiode on it. It now leaves on a 0.3 um Metal4 track to
   the left edge, away from out, between two 0.5 um vss tracks that run from the edge to the vss
   spine. With the vss tracks 0.4 um away the exit added 5.4 fF to in and cost 8 MHz at ss_hot; at
   1.0 um it adds 2.9 fF (in 5.6 to 8.4 fF, 0.16 fF/um along the track). The wire from the cell's
   edge to the photodiode's pad stays the parent's estimate ``cw_pd``, 30 um at 0.1 fF/um.

Replica midpoints 27 to 29 Ohm
   The replica's series midpoints rd1, rf1 and rf2 crossed the array on 0.3 um Metal2 tracks of
   29 to 37 um with one Via1 cut at each end, about 27 to 29 Ohm each from the kit's 88 mOhm/sq
   and 9 Ohm a cut. They lie in series with the replica's loads alone, so its 1.6 kOhm rd read
   1.7% high. The tracks are now 0.7 um with six cuts an end, about 7 to 8 Ohm, and rd1 is 0.4% of
   the replica's rd. The extraction is capacitance only, so no simulation sees either figure.

Substrate ring tied at one point
   The ring was the ptap PCell's 0.16 um Metal1, about 39 Ohm a side, joined to vss at one point,
   and the input row had no tap within 17.8 um. The ring is now strapped on Metal2 over a row of
   cuts on every bar and tied to vss on every side: the left by the Metal2 vss rail and the input's
   vss tracks, the top and bottom by a Metal4 spine from the vss plate, the right by Metal5 from the
   spine. A tap strip runs 1 um under the input row from the sinks' tap to the array's end, with
   cuts up to the vss plate.

DRC of the straps
   Via stacks that pass through Metal3 and Metal4 left those metals under their minimum area
   (M3.d, M4.d), and the left tie's own Via1 overlapped the ring strap's row of cuts (V1.a, V1.b).
   Every stack now pads the metals it passes through, and the tie lost its own via.

Layout built to different bytes
   KLayout wrote the time of the build into the GDS, so two builds of the same script differed.
   The script now writes without timestamps, and two builds compare equal with ``cmp``.

Replica overshoot grows with the layout
   The half-scale replica carries proportionally more wiring than the main stage (35 fF on rout
   against 55 fF on out), because its series midpoints and rin cross the common-centroid array. Its
   overshoot rose from 5.8% to 7.6% at ff_cold in the 2.5 Gb/s setting. The row allows 10%, so
   the layout was kept.

CTLE's rise short of 5 dB per decade at 1.25 Gb/s
   The CTLE's own row, ``ctle_rise`` (gain rise from 100 MHz to 1 GHz in the whole chain, 5 to
   10 dB per decade in each setting), was missed in the 1.25 Gb/s setting by the schematic itself,
   4.70 dB/dec at ss_cold and 4.80 at ff_cold, and by the first drawn cell, 4.29 and 4.69
   (``signoff run signoff/ctle.toml``). The third stage's switched load capacitors (230 fF) put its
   load pole near 1.25 GHz, which takes the rise away below 1 GHz. A larger first-stage switched
   capacitor (15.5 um side for 13.3 um) left ss_cold at 4.82 on the schematic. The load
   capacitors are now 150 fF (10 um side): 5.48 at ss_cold and 5.47 at ff_cold on the drawn cell,
   the 2.5 Gb/s setting unchanged (5.23 at ff_cold, its least).

CTLE's drawn rise below the schematic's
   The first drawn CTLE lost up to 0.6 dB/dec against the schematic. Its output tracks ran beside
   tail and gate straps, and pairs 2 and 3 were drawn as one-finger units, which doubled the drain
   junction area on o2 and on the outputs. The output tracks now run between quiet lines on the
   outer levels of each row, the input straps lie 1.4 um apart, and pairs 2 and 3 are two-finger
   units with shared drains; the loss is 0.1 to 0.4 dB/dec.

LA's extracted bandwidth under its row
   The LA's own row, ``la_bandwidth``, asks 1.795 GHz of the cell in the chain: the schematic's worst
   figure when the row was set, 1.889 GHz at ss_cold with the estimated wire loads, less 5% for the
   wiring. The first drawn LA, its three stages in one column with their loads above and the tails
   in a band below, gave 1.605 GHz at ss_cold and 1.683 at ss_hot (``signoff run
   signoff/la.toml``): 12.6 fF of wiring on o1p, 8.2 fF on o2p, 5.6 fF on outp. Moving the tails'
   lines to both sides of the pairs gained 0.015 GHz. Redrawn along the signal, the pairs side by
   side, each link's lines 3.8 um apart rising straight into their loads, the tails in a band below
   each centred on its pair and on another metal than the drains, it gave 1.665 GHz (o1p 8.2 fF,
   o2p 6.1 fF, outp 3.5 fF). The rest is in the pair cells themselves: every drain and source of a
   0.13 um finger carries a full-height Metal1 strip, about 0.1 fF per um of pair width, which no
   wire load estimate held; removing every other wiring capacitor on the six signal nodes would
   have given only 1.786 GHz. The first two stages now take 20% more tail current (68 and 48
   fingers, 850 and 600 uA by the mirror ratio) into 14% smaller loads (610 and 840 Ohm), which
   keeps each swing within 3%: 1.852 GHz and 15.13 dB at ss_cold on the drawn cell, against
   1.795 GHz and 14.79 dB. The tails keep 228, 193 and 173 mV above saturation at ss_cold; at
   ss_hot, where the bias is 51.5 uA, they keep 104, 53 and 96 mV (118, 72 and 100 mV before), under
   the 150 mV that the plan sets at ss_cold.

First offset_amplifier open in LVS and DRC
   The low-pass capacitors' top plates met their TopMetal1 straps only along an edge, and the
   right capacitor's bottom-plate stack lay past the end of the vss track, so LVS found three nets
   more than the schematic. One-column stacks to TopMetal1 left Metal4 under its minimum area
   (M4.d), and the Via1s that tied each row's tap overlapped the source strips' own (V1.a, V1.b).
   The straps now overlap the plates, each bottom-plate stack sits on the array's inner side over
   the track, the stacks are two by two, and the taps are tied through the source strips alone.
   The Metal2 to Metal4 stacks of the compacted cell then left Metal3 under its minimum area
   (M3.d), and each got a Metal3 pad.

Fault build lost a PCell module
   In the first whole CI run with every leaf drawn, the planted CTLE fault's rebuild of ctle.gds
   failed: KLayout could not find ``ntap1_code_pre.py`` in the temporary folder. The kit's PCell
   library, loaded at every KLayout start, writes each preprocessed module there under a fixed name
   and deletes it, and the CTLE and LA faults' builds ran at once. Every KLayout run of the
   Makefile now has a temporary folder of its own.

Sense low-pass corner lowered by the drawing
   On the schematic the divider and low-pass corner is 5.02 MHz at ss_hot (7.11 MHz at ff_cold).
   Drawn with the resistor row above the device rows it fell to 4.31 MHz, and to 4.12 MHz once the
   resistor row moved beside the device rows with its exits on Metal4, against 4 MHz for the row
   ``sense_corner``: every Metal3 spine ran the whole cell's height, about 400 um on inp and on
   inn. Each spine now spans only its own connections, and the corner is 4.49 MHz at ss_hot
   (``signoff sim signoff/offset_amplifier.toml sense_filter --corner ss_hot``, each step). The
   rest of the loss is the resistor bodies' capacitance to the substrate, which the extraction
   adds to the units of the dividers.

Model
-----

Main cursor taken one bit early
   The first cut sampled the single-bit response only within the first UI after the bit's start,
   while the chain's latency to the last CTLE stage is 1.06 UI. The eye was then judged against
   the bit before, and the model gave 118.2 mV against the transistors' 127.5 mV at tt (7.3%),
   and 17.07 uApp at tt. The sampling delay is now searched over four UI, as the eye benches
   search their latency: 128.4 mV (0.68%) and 15.71 uApp.

Noise plot named by its number
   ``setplot noise1`` found no plot after two AC runs in the same deck, because ngspice numbers
   each noise plot after the plots before it. The deck prints the total from the current plot
   and reaches the density with ``setplot previous``.

Line frequencies rounded
   ``$&f1`` passes a ``.csparam`` to ``ac lin`` with six digits, so the first line sat 2e-5 away
   from ``f_k``. The model accepts lines within 1e-4 of ``f_k``, which moves no figure.

CTLE slips that leave the sensitivity
   Of five slips tried in copies of the CTLE, four left the worst corner within 1.1 uApp of the
   design's 16.86 uApp: the third stage's load switch driven by ``rateb`` (17.93 uApp at ss_hot),
   the first stage's rate switches driven by ``rate`` (17.17 at ff_cold), and the third or second
   stage's degeneration capacitor tied to ground (17.28 at ss_hot, and 16.39 at ff_cold, lower
   than the design's). Less boost lowers the noise about as much as it raises the ISI, because
   the sensitivity is set mostly by the noise. Only the first stage's degeneration capacitor tied
   to ground moved it past the design target (21.01 uApp at ss_hot), and it is the planted fault.
   These runs were ``signoff sim signoff/viello.toml sensitivity`` in scratch copies of the project.

Noise band short of the bit rate
   The noise benches swept ``dec 50 10e6 2.5e9``, whose last point is 2.40 GHz, because ngspice
   ends a decade sweep at the last grid point under the stop. The top 4% of the band, where the
   input-referred density is highest, was left out: ``noise_2g5`` read 0.795 uA at ff_cold for
   0.811 uA over the whole band, and ``noise_1g25`` 0.251 for 0.258 uA. Every ``.noise`` run now
   sweeps ``lin 1000`` from 10 MHz to the bit rate, which ends on it. On that sweep ngspice's own
   integrated total came out NaN once (the model's front-end run at ss_hot, 1.25 Gb/s setting), so
   the noise benches and the model integrate the density by the trapezoid rule. On a 1 kOhm, 1 pF
   network that rule gave 61.7313 uV rms against 61.7313 uV from the closed form.

Avalanche bias
--------------

Gain fell with temperature after the trim at tt and ss
   The first cut of apd_bias made 2 main branches of its PTAT core on rppd plus the trim, 10.94 nA/K
   at tt, about the plan's 11.3 nA/K. ``apd_trim`` then gave M = 5.87 at -40 C and 4.78 at 85 C at tt,
   and 4.93 to 3.92 at ss_hot, under the row's 4.2. The plan's slope assumed that the TIA input falls
   about 1 mV/K; in the chain it falls 0.16 mV/K (0.695 V at -40 C to 0.675 V at 85 C, tt), so the
   control current must rise about 12.1 nA/K to hold the reverse bias at a constant share of the
   breakdown. The main part is now 2.2 branches (12 nA/K at tt): M 5.00 to 5.24 at tt, 4.74 to 5.67
   at ss_hot, 4.91 to 5.94 at ff_cold (``signoff sim`` of ``apd_trim``, before the offset below).

Trim too narrow for the process spread
   The plan's trim of +-0.5 uA counted the converter's reference (+-0.16 uA) and the diode's
   breakdown, but not the control current's own spread: a delta-Vgs over rppd moves with rppd's
   +-10% and the slope factor. At 27 C on code 16 the first cut gave 4.12 uA at ss and 5.61 uA at ff
   against 4.84 at tt. At ss_hot the trim ended at its top code with M = 4.30 at 27 C. The trim's
   units were widened to an 84 nA step at tt (70 nA at ss, 102 at ff, 5 bits), and a flat 0.45 uA
   from the trim core is taken off the sum so that the codes found sit inside the range at every
   corner (the first try, 0.58 uA, found code 30 at ss and 8 at ff). A step is 84 mV at vapd, so the
   trim leaves up to +-42 mV, inside the gain window of +123 / -195 mV.

Limit loop with 43 deg of margin at ff_cold
   With the limit's OTA driving its 40 pF integrator one to one, ``apd_loop`` crossed at 516 Hz with
   75 deg at tt but at 1.71 kHz with 43 deg at ff_cold, where the diode sat at M = 6.9 at the limit
   and the OTA's tail, from the trim core, is larger; the converter's 2 kHz pole is then inside the
   crossing. With the OTA's output mirrors at a third of the pair's current it crossed at 1.09 kHz
   with 57.7 deg; with the OTA's tail halved as well, at 781 Hz with 65.9 deg (``signoff sim`` of
   ``apd_loop`` at ff_cold).

Limit loop read where the limit did not act
   The bench first set the highest-gain case with the top trim code and 150 uA / 6.4 of primary. At
   ss_hot the top code reaches only M = 5.9, so the limit never acted, the loop did not regulate and
   the bench read -180 deg. A second try took the primary from the limit's current at 50 uA of
   primary (116.5 uA) and raised it until the diode carried 98% of that, which it never did: the
   limit is soft at ss_hot, holding 133 uA at 100 uA of primary but already taking control current at
   108 uA. The bench now raises the primary 5% at a time from the limit's current over the highest
   gain that the top code reaches, until the limit has taken 3% of the control current, and reads the
   margin there: 98 deg at 7.6 Hz at ss_hot.

Charge-based junction held tia_step past 30 minutes
   The photodiode's junction was first a charge-based capacitor following its graded law. With it,
   ``tia_step`` at ff_cold in the 1.25 Gb/s setting had not finished after 30 minutes (5.5 minutes
   before), while the same deck with linear junctions took 5.5 minutes and one with the charge-based
   junction but without the TIA's avalanche-mode capacitors 8.4 minutes (scratch copies of the
   bench's deck). The junction is now linear within a run at its assembly's reverse bias, from the
   same law: 480 fF at 0.6 V in the specification's assembly, 223 fF at 12.3 V in the avalanche one,
   where the bias moves by under 1.5 V (3% of the capacitance) over temperature. ``tia_step`` at
   ff_cold then gave 6.03% and 6.98% (``signoff sim``).

Operating point of the cell bench lost at ss_cold
   ``apd_ictl_cell`` (apd_bias extracted, the other leaves as schematics, the avalanche assembly in the
   dark at code 16) finds its operating point at ss_cold only by ngspice's transient fallback, which
   leaves the converter at 2.7 V and apdctl at 0.12 V. An op of the diode's law on the way met
   5e81 V, past the power's range, and the law now holds v/vbr under 1.5. Scratch copies of the deck
   failed alike with the converter's integrator at a finite gain of 1e5, with nodesets on the
   converter's nodes, with 2 and 9.2 uA of primary light, with code 28 and 9.2 uA, and with the
   offset loop closed by a short; these are five counted attempts. The bench refuses such a run.
   With every leaf extracted, the ``apd_trim`` run at ss_hot solved the slow process at -40 C
   (before the junction became linear).

   Mend: the bench's control sets ``noopiter``, so that the solver skips its first Newton from the
   start and goes straight to gmin stepping, which then converges. The first Newton failed in almost
   every run of the chain (230 of the 240 offset runs in the CI run on d1e1a14 went on to gmin
   stepping), and the point that it left was what the stepping could not leave at ss_cold. In the
   CI run on c8120a3 the cell's configuration ended SIGNOFF PASS: 3.50 uA at ss_cold, 4.94 at tt,
   4.87 at ss_hot and 4.81 at ff_cold, and at most 0.89 nA off or unpowered.

Avalanche eye's operating point lost at ss_cold
   In the CI run on d1e1a14, ``eye_apd_2g5`` at ss_cold found the operating point of its PRBS deck
   only by ngspice's transient fallback, and the command refused the run, while the op of the same
   corner at the trimmed code with DC light (``gain_at``) had solved. The deck's start is the chain's
   nodeset with vpd at 12.9 V, where the trimmed bias at -40 C is 12.26 V. In a scratch copy of
   that deck with its analysis cut to the op, a nodeset of vpd at 12.2 V solved the point by source
   stepping, and the copy as it was fell back to the transient again. Each avalanche deck now starts
   vpd at the bias that its command expects (``vpd0``: the gain run's vapd for the signal benches,
   12.9 V elsewhere as before).

   That start was not enough: in the CI run on c8120a3 the ss_cold eye fell back again, and so did
   ``tia_step_apd`` at ss_cold in the run on d1e1a14. Three attempts on the ss_cold eye deck of
   that run, cut to its op: the start at 12.26 V with ``noopiter`` (fallback); without it (fallback);
   every node started at the converged op of the gain run, 564 nodesets written by ``wrnodev``
   (fallback). The op solved only at spice's default ``reltol=1e-3``, by source stepping, as the
   op runs of the avalanche commands and the linear benches already set. Mend: ``eye_apd_2g5`` and
   ``tia_step_apd`` run at ``reltol=1e-3``. At tt this moved the eye from 492.09 to 492.11 mV at
   0.9169 UI, and the overshoots not at all to four digits (2.986% and 4.112%); at ss_cold the eye
   gave 317.9 mV and 0.913 UI and the step 2.20% and 2.73% (``signoff sim``).

Limit out of reach at 150 uA of primary mean
   With 150 uA of primary mean, ``apd_limit`` gave 169.8 uA of diode current at tt: the loop had
   taken the control current to 0.16 uA, and vapd to 8.19 V, the converter's floor, where M is
   1.13. A control pin that only sinks cannot bring vapd under the floor, so above about 134 uA of
   primary the diode current is the primary times 1.12 or more whatever the loop does. At ss_hot
   (``signoff sim`` on the schematic) the steal left 0.78 uA of control current, with its gate at
   the top of the 1.08 V supply, and vapd at 8.66 V gave 170.0 uA; with the whole current taken the
   floor there would give about 163 uA, but the other corners would still miss. A pin that
   also sources current must bring vapd 0.34 V (tt), 0.65 V (ss_cold) and 0.97 V (ff_cold) under the
   floor for M = 1.1, by the diode's law with the anode at 0.68 V, so it must source up to 1 uA into
   the feedback node, and still hold the feedback node within 10 nA while the supply is absent
   (``apd_ictl_unpowered``). Three attempts, the second and third in scratch decks on the kit's
   corner models with the feedback node held at the corner's vfb:

   1. The limit's reference at 22, 23 and 24 units (the design keeps 22): each ``apd_limit`` run at
      tt ended at the floor, 170.0 uA with 22. A lower reference cannot help either, since the
      control current is already near zero there.
   2. An NMOS from vdd to apdctl, 20 um by 0.13 um, its gate at vdd, its most: 8.0 uA at tt and
      112 uA at ff_cold, but 1.9 nA at ss_cold, where vdd less vfb is 0.30 V and the body effect
      raises the threshold, against 0.65 uA needed.
   3. A PMOS from vdd to apdctl, 2 um by 1 um, its well on vdd, its gate held at apdctl: with the
      supply absent its drain junction conducts from the feedback node, 24 nA at ss_cold, 0.12 uA
      at ff_cold, 1.6 uA at tt and 23 uA at ss_hot, against 10 nA.

   The row stays pending with its figure; ``apd_limit_100`` holds the limit where it can act, with
   100 uA of primary. The route left is the third attempt's PMOS in an n-well switched to the
   higher of vdd and apdctl, its gate held at that well while apd is low: in the same scratch
   decks, with the supply absent it drew 7 to 69 pA from the feedback node over the four corners.
   It needs a second output quadrant in the limit (the integrator's output driving the source once
   the sink is taken to zero) and a new n-well island in the drawn cell; neither is built.

Sign-off time
-------------

CI stopped at its two hours
   With the avalanche benches added, CI stopped the run on d1e1a14 at its limit of 7200 s. On this
   machine the same run's spec check of ``signoff/viello.toml`` alone took 7760 s on 8 cores, about
   56,600 core-seconds of runs by their folders' file times, 16,400 of them the avalanche commands.
   A chain run's time is mostly its transient at a fixed largest step, and each operating point
   first spent about 8 s in a Newton run that failed. Mends, each checked against the runs before:

   - the 1.25 Gb/s eye and overload at 10 ps steps, 80 to the bit as at 2.5 Gb/s: each eye within
     0.1 mV and 0.0001 UI of its 5 ps run, about 2.6 times quicker;
   - ``tia_step`` and ``tia_step_apd`` at 5 ps steps in place of 2 ps: 0.01 to 0.03 points more
     overshoot;
   - KLU in place of the sparse solver for the specification's assembly's transients: the 2.5 Gb/s
     eyes and the supply current the same to every printed digit, the transient about 1.5 times
     quicker. In the avalanche decks KLU lost the operating point (the eye at tt, ss_cold and
     ff_cold, the step at ff_cold, the limit's settling at ss_cold), so they keep sparse;
   - ``noopiter`` in the offset and avalanche decks (the mends above), 38 to 25 s an offset run;
   - the project's rows ordered by their runs' length, longest first, so that the short ones fill
     the last free cores.

   In the CI run on 26b2600 on this machine ``.ci/run`` took 5752 s in all: the spec check of
   ``signoff/viello.toml`` 4803 s, its runs about 38,100 core-seconds (14,800 of them the avalanche
   commands), and its faults check 698 s.

Departures from the plan
------------------------

These are not failures of a row, and each is a first-cut result that the next work may revisit.

- The LA gives 17.4 dB and 2.07 GHz at tt, drawn, against the planned 26 dB and 2.5 GHz. Each
  stage's gain is limited by headroom at ss_hot and by the output common mode near vdd. The eyes stay limited at every corner (379 mV
  or more at 2.5 Gb/s), so no row depends on it.
- The replica's standing sink carries 7.2 to 11.8 uA over the corners (14 to 24 uA in main-stage
  units) against the plan's 15 uA or more, and the chain's offset is larger than the plan's 10 uA
  (sigma 7.4 uA at ss_cold in the 2.5 Gb/s setting). In the dark the margin is 1.8 sigma there,
  and about 4% of dies would rest at the loop's end until light arrives; the datasheet's dark case
  gives every corner.
- The replica TIA is an exact half-scale copy, so its input dummy is 240 fF rather than 480 fF.
  The same vpd step then gives the same step at both outputs, as measured by ``tia_step``.
- The TIA's 1.25 Gb/s bandwidth is 0.75 GHz against about 0.8 GHz, because only the feedback
  resistor changes between modes.
- The constant-gm reference moves from -40% (ss_cold) to +3% (ss_hot) of 50 uA, not the expected
  -30% to +40%.
- The OTA input devices are 80 um2 a side rather than 30 um2, for 3 sigma under 3 mV with margin (see Layout).
- The offset loop's unity-gain frequency was 7 to 160 kHz, and is 12.5 to 313 kHz since its first
  stage was doubled, below the 1 MHz allowed; the loop takes about 56 pF of MIM capacitance,
  37 pF of it for vcan noise.
- The 2.5 Gb/s front end peaks 1.9 dB at ss_hot against the 1.5 dB flatness budget in the
  CTLE's own scratch runs with a behavioural TIA; the eye rows at ss_hot are met.
- The supply takes 9.6 mW at tt against a planned 16 mW.
- The model's sensitivity at 2.5 Gb/s was 15.2 to 17.1 uApp over the corners when the model
  landed (15.4 to 17.4 uApp now), against about 11 to 15 uApp in the plan. The specification's 2 uA of offset costs 4 uApp of it, and the noise over
  the transimpedance 0.71 to 0.81 uA rms.
