Design review
=============

The plan of the receiver was reviewed before any circuit was drawn. Each finding below was worked
as a concrete case at its worst corner, and the plan was changed where the case failed. No limit of
the specification was eased. The last column names the bench, row or test that covers the finding.
Every row named there is run by ``signoff run signoff/viello.toml`` on the whole chain, with
tia_core and ota_pair drawn and extracted (capacitance only) and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A CTLE boost of 12 to 18 dB is about twice what the photodiode and the TIA lose, peaks the
       front end 3 to 6.5 dB near 1 GHz, and raises the noise to 1.25 uA at ff_cold.
     - fails noise_2g5 at ff_cold
     - Boost derived per rate from the photodiode model and the TIA: 8 to 10 dB at 2.5 Gb/s, 6 to
       7 dB at 1.25 Gb/s, 6 to 8 dB per decade.
     - rows ``noise_2g5`` and ``noise_1g25`` at every corner
   * - 2
     - With the OTA inputs swapped the operating point still balances, the offset reads the same,
       the eye records are shorter than the loop time constant, and a margin read from the phase
       alone passes.
     - risk, silent in CI
     - Polarities fixed in the design. ``oc_loop`` takes the loop gain as positive at its lowest
       frequency and prints a negative margin for a loop of the wrong sign.
     - row ``oc_loop_stability``; planted fault ``swapped_ota_inputs``; ``tests/test_loop.py``
   * - 3
     - The replica read after its low-pass cannot overshoot, and the main TIA without the
       photodiode sees 100 fF instead of 580 fF and overshoots 20%.
     - one row blind, one failing for a bench reason
     - ``tia_step`` drives both inputs through the photodiode model and the replica's dummy with a
       vpd ramp, and reads the replica at ``rout`` of tia_core.
     - rows ``tia_stability`` and ``replica_stability``
   * - 4
     - An NMOS rate switch with 0.65 to 0.73 V terminals gets 0.35 to 0.43 V of gate drive at
       1.08 V, under its threshold, so the 2.5 Gb/s feedback stays at 2.4 kOhm.
     - fails eye_2g5 at ss_cold and ss_hot
     - Transmission gate at the output end of the switched feedback branch, sized at ss_hot, its
       capacitance counted on the output node. The CTLE switches are checked the same way.
     - rows ``eye_2g5_height`` and ``eye_2g5_width`` at ss_cold and ss_hot
   * - 5
     - An OTA input at the LA output level, 0.98 to 1.1 V, puts a 30 um2 NMOS pair up to 0.3 V
       into triode, so the load mismatch sets the offset.
     - risk to the offset row at ss_cold
     - Matched rppd sense divider bringing the OTA input near 0.6 V, its mismatch in the offset
       budget.
     - row ``offset`` (30 mismatch samples, both rates)
   * - 6
     - At 10 dB extinction 270 uApp has a mean of 165 uA, beyond a 150 uA sink. In the dark the loop
       rails when the replica's standing current is under the chain offset. The loop gain rises
       1.8 times at high mean current.
     - risk
     - Replica standing current of 15 uA or more, main sink range 175 uA plus that at ss_cold,
       overload stated as about 250 uApp.
     - row ``oc_loop_stability`` dark and at 150 uA mean; rows ``overload_2g5_*`` and
       ``overload_1g25_*`` with 250 uApp light, every corner; the datasheet's dark case
       (``make dark-margin``), which shows the standing current short of 3 sigma of the chain's
       offset at ss_cold and ff_cold in the 2.5 Gb/s setting
   * - 7
     - On the 1 ms ramp the bias is settled before the ramp ends, so a time measured from the end
       of the ramp is negative and fails a lone maximum.
     - fails bias_startup at tt and ff_cold
     - ``settle_us`` is the time after the ramp until the current stays within 2% of final, 0 if
       it already is, and a failing value when the bias never started.
     - row ``bias_startup``; ``tests/test_settle.py``
   * - 8
     - Holding vcan on a voltage source with a DC loop gain near 6400 leaves the OTA linear only
       within 50 uV, so it saturates, the margin passes for the wrong reason and the offset moves
       0.4 uA.
     - risk at every corner
     - The loop is broken for AC only by 1 GH in series at vcan, with injection through 1 F. The
       offset is the LA output at the closed-loop point over the forward transimpedance from a
       1 kHz AC run with the loop held.
     - benches ``oc_loop`` and ``offset``
   * - 9
     - The rsil feedback moves 0.68 to 1.35 times nominal over corners while the CTLE's rppd and
       MIM products move 0.81 to 1.21 times, leaving ss_hot 6.2 dB down at 1.75 GHz.
     - risk to eye_2g5_width at ss_hot
     - The first CTLE stage is degenerated with rsil, so its zero follows the TIA pole. ff_cold is
       treated as a noise corner.
     - rows ``eye_2g5_width`` at ss_hot, ``noise_2g5`` at ff_cold; ``make crossed`` at ss_hot_bcs
       and ff_cold_wcs, where the passives cross the devices
   * - 10
     - A TIA gain of 5 at ss_cold with RD alone needs a device 0.3 to 0.6 mm wide, whose Cgd puts a
       pole at 0.6 to 1.2 GHz.
     - fails its own budget at ss_cold
     - PMOS bleed beside RD carrying most of the drain current, RD near 700 Ohm, the bleed's noise
       in the budget.
     - rows ``tia_stability`` and the eye rows at ss_cold
   * - 11
     - The constant-gm bias scales current times load as 1/(mu R), so 400 mVpp at typical becomes
       about 240 mVpp at ss_cold.
     - risk to the eye heights at ss_cold and ff_cold
     - LA swing sized at ss_cold, with a swing-referenced tail in the last stage where that
       over-drives typical.
     - rows ``eye_2g5_height`` and ``eye_1g25_height`` at ss_cold and ff_cold
   * - 12
     - With the CTLE boost removed the modelled sensitivity is about 20 uApp, still under
       80 uApp, so a planted CTLE fault fails no row.
     - the faults check fails
     - A project row holds the model's sensitivity to the design target at every corner, and the
       CTLE fault names that row. The target is 19.5 uApp, under the 25 uApp of the plan, because
       the boost trades ISI against noise and four of the five CTLE slips tried moved the worst
       corner by 1.1 uApp or less (see the failure log).
     - row ``sensitivity_target`` (``sensitivity`` bench, every corner) and the fault
       ``ctle_cap_to_ground`` in the faults check of ``signoff run signoff/viello.toml``
   * - 13
     - Ordinary ladder resistors in the photodiode model add about 0.2 uA rms over 2.5 GHz, which
       the noise rows would count against the receiver.
     - noise rows judge the bench
     - The ladder's resistors are noiseless. The photocurrent's shot noise is left out, so the noise
       rows judge the receiver alone.
     - ``tests/test_photodiode.py`` (the model's own output noise is exactly zero)

Second round
------------

The plan's later steps (the loop's acquisition, every block drawn, the avalanche-mode bias) were
reviewed the same way against the specification and the existing circuit. Findings 14, 15, 17 and
18 concern the avalanche mode. Its rows are run by ``signoff run signoff/viello.toml`` in the
avalanche assembly (``bench/apd_chain.spice``: the converter on vpd, ``apd`` high, each command bench
trimming first at 27 C). Two faults of the plan's numbers were found while building it, and are in
the failure log under "Avalanche bias": the control current must rise about 12 nA/K, not 11.3,
because the TIA input falls 0.16 mV/K rather than 1 mV/K, and a trim of +-0.5 uA cannot take the
control current's own process spread.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A trim of 16 steps over +-25% of the control current, a slope tolerance of +-15% and a trim
       that scales the slope leave the avalanche gain between 3.9 and 7.6 against 4.2 to 6.4.
     - fails the gain row at -40 C and 85 C
     - Slope 11.3 nA/K within 8%, and an additive trim flat in temperature, 5 bits over +-0.5 uA.
     - rows ``apd_gain_low`` and ``apd_gain_high`` (bench ``apd_trim``: the trim search at 27 C,
       then M at -40, 27 and 85 C on every corner's process, supply and vfb), and the planted fault
       ``apd_mirror_on_trim_line``
   * - 15
     - With the converter fitted and the mode off, the diode sits at 7.5 V with 190 to 260 fF, the
       TIA overshoots 12 to 16% at ff_cold, and the replica's MIM dummy would hold 7.5 V. Every bench
       ties vpd to vdd.
     - silent in CI
     - The avalanche mode is a second assembly, and the specification's rows are judged with vpd on
       vdd. In that mode ``apd`` restores the TIA's input capacitance, and the replica's dummy
       becomes a dark half-area diode in both assemblies.
     - rows ``tia_apd_stability``, ``replica_apd_stability``, ``eye_apd_2g5_*`` and
       ``noise_apd_2g5`` in the avalanche assembly; every row of the specification with the dark
       dummy on ``pdr`` and the diode's graded junction
   * - 16
     - After slewing, the loop settles at its unity-gain frequency, lowest in the dark (7 kHz, 23 us
       at ss_cold), so the step from 150 uA back to dark takes 116 to 141 us, beyond the planned
       100 us, and power-up is never shown.
     - fails the plan's own row
     - Lock measured as the residual current inside the specification's 2 uA, within 200 us, with
       a power-up case, and DC light to keep the run short.
     - rows ``acquire_power_up``, ``acquire_dark_to_2g5``, ``acquire_dark_to_150`` and
       ``acquire_150_to_dark`` at every corner; ``tests/test_lock.py``
   * - 17
     - The sink gives about 197 uA of diode current at ss_hot, while 250 uA at 10 dB extinction
       puts 0.98 Vpp across 2.4 kOhm, so a current limit above 197 uA acts only after the offset
       loop's output stage has left saturation.
     - fails at ss_hot
     - The current limit at 150 uA of mean diode current, the overload that the chain is proven to.
     - rows ``overload_2g5_*`` and ``overload_1g25_*`` (250 uApp, 153 uA mean, every corner) prove
       the chain at that mean; rows ``apd_limit`` (150 uA of primary, pending: the converter's
       floor) and ``apd_limit_100`` (100 uA of primary) hold the limit
   * - 18
     - The limit loop's gain varies 25 times, and a proportional limit crosses near 120 kHz, inside
       the offset loop's range, with no phase margin.
     - risk
     - An integrating limit, its phase margin checked at its highest-gain point and its settling at
       its lowest.
     - row ``apd_loop_stability`` (bench ``apd_loop``: the margin at M near 6.4, the settling
       printed at 100 uA of primary, the lowest gain at which the limit acts above the
       converter's floor)
