Noise and ISI model
===================

The model in ``model/`` predicts the receiver's sensitivity at a bit error ratio of 1e-12 from
small-signal runs of its blocks at one corner. It is linear: the chain is taken at its operating
point, and the eye is judged at the last CTLE stage, ahead of the limiting amplifier.

Sensitivity
-----------

The sensitivity is the smallest peak-to-peak photocurrent ``A`` of PRBS7 light at 10 dB extinction
(zeros at ``A/9``), with linear edges of 0.3 UI, at which the eye at the last CTLE stage stays open
at a BER of 1e-12, that is at ``Q = 7.03``, at the best sampling instant. The noise is the chain's
own. The offset is the specification's residual of 2 uA at the input, the same at every corner: it
is not the corner's own offset, which the offset row judges on transistors.

A sampler sits where its clock puts it, not at the best instant. The window sensitivity is the
worst of the sensitivities at the instants within 0.1 UI of the best one. The model also gives the
sensitivity without the offset term, so that the offset's share can be read. The ``sensitivity``
command prints them as ``sens_uapp``, ``sens_window_uapp`` and ``sens_no_offset_uapp`` for
2.5 Gb/s, and ``sens_1g25_uapp``, ``sens_window_1g25_uapp`` and ``sens_no_offset_1g25_uapp``.

The optical sensitivity is the optical modulation amplitude at that photocurrent, at the diode's
51 mA/W, in dBm (1 mW at 0 dBm)::

    OMA = A / 51 mA/W,  OMA_dBm = 10 log10(OMA / 1 mW)

printed as ``oma_dbm`` for 2.5 Gb/s and ``oma_1g25_dbm``.

Equations
---------

The front end's response from the photocurrent to the last CTLE stage is the product of its
blocks' responses, each taken in its place in the chain::

    H(f) = H_pd(f) Z_tia(f) A_ctle(f)

``H_pd`` is the photodiode ladder's photocurrent over its value at DC, ``Z_tia`` the TIA's
differential output (``ref - out``) over the photocurrent, and ``A_ctle`` the last CTLE stage over
the TIA's output. The pattern repeats every ``N = 127`` bits of ``T``, so the output is held on the
lines ``f_k = k / (N T)``, ``k = 1 .. 8N`` (to eight times the bit rate). One bit of height 1 with
linear edges of ``e = 0.3 T`` has the spectrum::

    P(f) = T sinc(f T) sinc(f e) exp(-j pi f T)

and the single-bit response, one bit in every period, is::

    p(t) = sum_k 2 Re[ P(f_k) H(f_k) exp(j 2 pi f_k t) ] / (N T)

The line at zero frequency is left out, because the cancellation loop holds the mean differential
output at zero. Sampled at a delay ``t_s`` after the start of a bit (searched over four UI, 80
points a UI), the cursors are ``h_m = p(t_s + m T)`` and the level of bit ``n`` is::

    v_n = A sum_m h_m b_(n-m)

over the periodic pattern ``b``. The vertical eye is the least one less the greatest zero,
``E(t_s) = min v_n (b_n = 1) - max v_n (b_n = 0)``, and the ISI is the peak distortion
``sum_(m>0) |h_m - h_bar|`` about the mean ``h_bar`` of the other cursors, which the loop's removal
of the pattern's mean shifts alike.

The noise at the last CTLE stage is Gaussian with::

    sigma^2 = integral from 10 MHz to R of S_ctle(f) df + integral from 10 MHz to R of S_la(f) df

``S_ctle`` is the ``.noise`` power density at the last CTLE stage with the whole front end,
``S_la`` the LA's input-referred power density, and ``R`` the bit rate, the band of the noise
rows. Each is recorded on 1000 even points that end on ``R`` and integrated by the trapezoid rule. The offset is the
specification's limit referred through the midband transimpedance::

    v_os = 2 uA |Z_tia A_ctle|(f_m),  f_m = sqrt(10 MHz R)

which is 158 MHz at 2.5 Gb/s and 112 MHz at 1.25 Gb/s. Each level loses ``v_os`` and the BER is
the mean over the pattern::

    BER(A, t_s) = (1/N) sum_n Q((s_n v_n - v_os) / sigma),  Q(x) = erfc(x / sqrt 2) / 2

with ``s_n = +1`` for a one and ``-1`` for a zero. With ``A(t_s)`` the least ``A`` at which
``BER(A, t_s) = Q(7.03)``, the sensitivity is the least ``A(t_s)`` over ``t_s``, at ``t_b``, and
the window sensitivity the greatest ``A(t_s)`` for ``|t_s - t_b| <= 0.1 T`` (eight points each
side). With no ISI the levels are ``+-A Zt / 2`` and the sensitivity is ``2 Q sigma / Zt``; the
offset adds ``2 v_os / Zt``, which is 4 uA whatever ``Zt``.

Noise band
----------

The band ends on the bit rate, as in the noise rows, and the chain's noise does not end there: at
the top of the band the density at the last CTLE stage is still 13.4 to 22.4 nV/rtHz (2.5 GHz,
2.5 Gb/s setting) and 15.2 to 26.2 nV/rtHz (1.25 GHz, 1.25 Gb/s setting). Integrated from 10 MHz
to 20 GHz, the CTLE's rms is 17 to 27% higher at 2.5 Gb/s and 33 to 54% higher at 1.25 Gb/s. The
band to the bit rate rests on the LA and the sampler filtering the noise above it; the model holds
neither filter, so the band is an assumption and the full band an upper bound. The
``sensitivity`` command prints both: ``ctle_noise_mv_2g5`` and ``sigma_mv_2g5`` over the band,
``ctle_noise_full_mv_2g5`` and ``sigma_full_mv_2g5`` to 20 GHz, and the same for ``1g25``. The
LA's part of ``sigma_full_mv``, 0.63 to 1.05 mV, is input-referred noise above the LA's own
bandwidth, where its gain falls, and overstates what reaches the sampler. The figures are those of
the run below.

Block runs
----------

The ``sensitivity`` bench is a command, ``python3 -m model.sensitivity``, that signoff runs at each
corner with the cells tia_core, ctle, ota_pair, offset_amplifier, la, bias and apd_bias (the drawn
cells extracted); the ``sensitivity_apd`` bench is the same command with the argument ``apd``, for
the avalanche assembly, so that the specification's rows never wait on that assembly's runs. Each
writes its decks around the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in
``$SIGNOFF_DIR``, and stops with no figure if ngspice fails, a record is missing or garbled, or the
eye is closed. For each rate setting:

* ``bench/frontend_small_signal.spice``: the receiver with the photodiode and the sampler load at
  a mean photocurrent, closed loop. An AC run on the lines ``f_k`` records the photocurrent, the
  TIA's output and the last CTLE stage; a second AC run from 1 MHz to 20 GHz records the same for
  the datasheet; a ``.noise`` run records ``S_ctle``, and a second one to 20 GHz the same over the
  full band. The light is set by ``imean``, the mean photocurrent in amperes. The CTLE's output
  common mode is printed for the next run.
* ``bench/la_noise.spice``: the LA alone with its bias, its inputs at that common mode, loaded by
  the sampler; a ``.noise`` run records ``S_la``, and a second one to 20 GHz the full band.

The runs sit at the mean photocurrent of the input at the sensitivity: the first at the binding
input's mean (48.9 uA at 2.5 Gb/s, 24.4 uA at 1.25 Gb/s), each next one at the mean of the figure
before, until two figures agree within 2% (at most four). In the run below the second pass ended
it at every corner, and the first pass was within 1.1% of it.

The ``model_check`` bench (``python3 -m model.check``, tt) runs the front-end deck at the 80 uApp
input's mean, takes the model's eye for 80 uApp at 2.5 Gb/s, and runs ``bench/ctle_eye.spice``, a
noiseless transient of the whole receiver with the same PRBS7 light recorded at the last CTLE
stage. ``measure/eye.py`` measures that record's vertical eye as the eye benches do. The bench
prints ``eye_error_pct``, the absolute difference in percent of the transistors' eye.

Avalanche assembly
------------------

In the avalanche assembly the diode's current is ``M`` times its primary photocurrent ``I_p``, the
photocurrent at 51 mA/W, and the diode adds the multiplied shot noise of its mean current. With
``H(f)`` as above, ``H_pd`` being 1 at DC, the response from the primary photocurrent is
``M H(f)``, and the noise at the last CTLE stage gains a third term::

    S_shot = 2 q M^2 F(M) I_p                  (A^2/Hz of diode current)
    F(M)   = k M + (1 - k)(2 - 1/M),  k = 0.2
    sigma^2 = integral S_ctle df + integral S_la df + integral S_shot |H(f)|^2 df

each from 10 MHz to ``R``. ``F`` is McIntyre's excess noise factor, and the ionization ratio
``k = 0.2`` is an assumption, not measured on this diode. The shot noise passes through the same
response as the signal, since each primary carrier reaches the junction through the same diffusion
and is multiplied there (Campbell's theorem); through ``Z_tia A_ctle`` alone, past the ladder, it
would be 0.74 mV rms at tt instead of 0.42 mV. ``|H|^2`` is taken from the logarithmic AC sweep, interpolated on log
scales onto the points of the noise record, and integrated there by the trapezoid rule. ``I_p`` is
the mean primary photocurrent of the run. The offset stays 2 uA of diode current at the TIA's
input, ``v_os`` as above. The sensitivity ``A_p`` that the model then finds is in primary
photocurrent.

The runs, at 2.5 Gb/s only: the one-point trim at 27 C picks the trim code on this corner
(``trim`` in ``model/avalanche.py``, a short search of operating points of the assembly). At that
code and the corner's temperature, ``bench/apd_small_signal.spice`` is the front-end deck in the
avalanche assembly (``bench/apd_chain.spice``: the converter on ``apdctl`` drives ``vpd``, ``apd``
high, no ripple), with the same runs and records and the light given as primary photocurrent; its
operating point gives ``M`` as the diode's current over the primary. ``S_ctle`` there holds the
noise of the converter's divider and output filter on ``vpd`` as well. The LA's run follows at the
CTLE's common mode. The first pass takes the light of 15.4 uApp over 5.3, the specification's
assembly's sensitivity at tt divided by the trim's target gain, and the passes go on as in the
specification's assembly, each at the mean primary photocurrent of the figure before, until two
agree within 2%.

The command prints ``apd_gain_m`` (``M`` at the last pass), ``apd_sens_uapp`` (``M A_p``, in
diode current) and ``apd_oma_dbm`` (``A_p`` at 51 mA/W); the optical gain over the specification's
assembly is the difference of ``oma_dbm`` and ``apd_oma_dbm`` at the same corner. Beside them it
prints ``apd_trim_code``,
``apd_excess_noise`` (``F(M)``), ``apd_sens_primary_uapp`` (``A_p``), ``apd_shot_noise_mv`` (the
shot noise's rms at the last CTLE stage over the band), ``apd_sigma_mv``, ``apd_sigma_full_mv`` and
``apd_zt_kohm`` (``|Z_tia A_ctle|`` at 158 MHz). The specification's assembly and its noise rows
still leave shot noise out, so that gain sets a figure with its shot noise against one without.

At tt (``signoff sim signoff/viello.toml sensitivity --corner tt`` on commit 940e9e9, when the one
bench ran both assemblies, with an earlier apd_bias on its schematic and a charge-based junction) the trim picks code 17 (M = 5.195 at 27 C), and the third pass, at 1.89 uA of
primary mean, ends at ``M`` = 5.249 and ``F(M)`` = 2.50: 3.072 uApp of primary photocurrent, 16.125 uApp
of diode current, -12.20 dBm OMA against -5.19 dBm in the specification's assembly, a gain of
7.01 dB. The shot noise is 0.418 mV rms at the last CTLE stage, and ``sigma`` 1.340 mV against
1.263 mV there.

What the model leaves out
-------------------------

* The sampler's own noise. The sampler decides after the LA, whose gain divides its
  input-referred noise at the last CTLE stage, so it is left out with the LA's nonlinearity.
* The photocurrent's shot noise in the specification's assembly. The bench photodiode carries
  none, as in the noise rows, and only the avalanche assembly's figures add it. At the
  sensitivity's mean of about 10 uA it would be ``sqrt(2 q I R)`` = 0.09 uA rms at 2.5 Gb/s,
  about 1% of the chain's noise power.
* Mismatch. The offset term is the specification's 2 uA, not a drawn sample nor the corner's own
  offset; the offset row judges the mismatch on transistors.
* Large-signal effects: the CTLE's compression and the loop's response to the data. The model is
  linear at its operating point; ``model_check`` measures what this costs at 80 uApp.
* Timing: the model's eye is vertical only, and its only timing is the window of 0.1 UI. The eye
  width and jitter are judged on the transistors.
* Noise under 10 MHz and patterns longer than PRBS7. The band starts at 10 MHz as the noise rows
  do, and the pattern's lowest line is ``R / 127``.

Figures
-------

From the ``sensitivity`` bench (all four corners) and the ``model_check`` bench (tt) of the CI run on
commit 274499f (``signoff run signoff/viello.toml``), with every drawn cell then extracted, before the
avalanche mode added the replica's dark diode and the TIA's restore switches; the rows' current
figures are in ``doc/rows.rst``. The
rows ``sensitivity_2g5``, ``sensitivity_target`` and ``sensitivity_window`` hold the first two
columns; the others are printed beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.5 Gb/s
     - within 0.1 UI
     - without offset
     - 1.25 Gb/s
     - within 0.1 UI
     - without offset
   * - tt
     - 15.415 uApp
     - 18.781 uApp
     - 11.068 uApp
     - 7.975 uApp
     - 8.725 uApp
     - 3.833 uApp
   * - ss_cold
     - 15.140 uApp
     - 17.748 uApp
     - 10.559 uApp
     - 7.774 uApp
     - 8.637 uApp
     - 3.601 uApp
   * - ss_hot
     - 16.230 uApp
     - 19.457 uApp
     - 11.384 uApp
     - 7.898 uApp
     - 8.916 uApp
     - 3.630 uApp
   * - ff_cold
     - 16.481 uApp
     - 18.642 uApp
     - 11.971 uApp
     - 7.996 uApp
     - 8.176 uApp
     - 3.868 uApp

At 2.5 Gb/s the worst instant in the window lies 0.1 UI early at every corner; at 1.25 Gb/s it lies
early at tt, ss_cold and ss_hot and late at ff_cold. The offset term adds 4.4 to 4.9 uApp, 27 to
30% of the sensitivity, at 2.5 Gb/s, and 4.1 to 4.3 uApp, 52 to 54%, at 1.25 Gb/s; on a flat chain
its 4 uA would be 24 to 26% and 50 to 51%. With the ISI, the offset costs more than on a flat chain.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma
     - sigma, to 20 GHz
     - CTLE, band
     - CTLE, to 20 GHz
     - CTLE at 2.5 GHz
     - Zt at 158 MHz
     - v_os
     - Eye over main cursor
   * - tt
     - 1.264 mV
     - 1.669 mV
     - 1.253 mV
     - 1.436 mV
     - 18.4 nV/rtHz
     - 1.694 kOhm
     - 3.39 mV
     - 0.938
   * - ss_cold
     - 0.837 mV
     - 1.455 mV
     - 0.816 mV
     - 0.928 mV
     - 10.8 nV/rtHz
     - 1.242 kOhm
     - 2.48 mV
     - 0.903
   * - ss_hot
     - 1.385 mV
     - 1.893 mV
     - 1.371 mV
     - 1.536 mV
     - 17.7 nV/rtHz
     - 2.006 kOhm
     - 4.01 mV
     - 0.828
   * - ff_cold
     - 1.034 mV
     - 1.383 mV
     - 1.026 mV
     - 1.228 mV
     - 17.9 nV/rtHz
     - 1.331 kOhm
     - 2.66 mV
     - 0.947

This table is for 2.5 Gb/s. At tt the CTLE's rms grows by 14.6% over the full band (1.253 to
1.436 mV), and by 12 to 20% over the corners. The LA adds 0.10 to 0.19 mV rms to ``sigma`` at
either rate, 1.6 to 5.0% of its power. At tt the model's eye at the last CTLE stage for 80 uApp is
123.7 mV and the transistors' 122.9 mV, 0.65% apart (``model_check``).
