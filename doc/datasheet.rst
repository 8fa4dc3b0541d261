Viello datasheet
================

Viello receives PRBS or NRZ light on an on-chip p-well/deep n-well photodiode and delivers limited
differential data to a sampler at 1.25 or 2.5 Gb/s. All figures are from schematic netlists with
estimated wire loads, made by ``signoff run signoff/viello.toml`` at the corners tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C). No layout is
drawn yet.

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
   * - vpd
     - supply
     - photodiode cathode, tied to vdd
   * - pd
     - input
     - photodiode anode; the photocurrent flows into this pin
   * - rate
     - static input
     - high selects 2.5 Gb/s, low selects 1.25 Gb/s
   * - outp, outn
     - output
     - limited differential data, about 0.12 V under vdd, for a sampler's input pair

Operation
---------

.. list-table::
   :header-rows: 1

   * - Quantity
     - 2.5 Gb/s mode
     - 1.25 Gb/s mode
   * - Binding input, PRBS7 at 10 dB extinction
     - 80 uApp, mean 48.9 uA
     - 40 uApp, mean 24.4 uA
   * - Eye at the sampler input, tt
     - 502 mV, 0.92 UI
     - 516 mV, 0.98 UI
   * - Eye at the sampler input, worst corner
     - 379 mV (ss_cold), 0.85 UI (ss_hot)
     - 405 mV (ss_cold), 0.93 UI (ss_hot)
   * - Midband transimpedance to the last CTLE stage, tt
     - 1.74 kOhm at 158 MHz
     - 3.52 kOhm at 112 MHz
   * - Input-referred noise, tt / worst
     - 0.78 / 0.80 uA rms (ff_cold), 10 MHz to 2.5 GHz
     - 0.25 / 0.25 uA rms, 10 MHz to 1.25 GHz
   * - Offset after cancellation, mean and 3 sigma of 30 samples, tt
     - -0.50 to 0.31 uA
     - -0.25 to 0.15 uA
   * - Offset loop unity gain, dark to 150 uA mean, every corner
     - 6.8 to 79 kHz, margin 69.9 deg or more
     - 11.5 to 160 kHz, margin 70.7 deg or more
   * - Supply power, tt
     - 9.6 mW
     - 9.6 mW

The offset figures at the other corners come from ``signoff sim signoff/viello.toml offset``
with the same 30 samples, and reach 0.79 uA at ss_cold in the 2.5 Gb/s mode. The unity-gain
frequencies come from ``signoff sim signoff/viello.toml oc_loop`` at each corner.

The input range of the cancellation loop runs from dark to a mean photocurrent of 150 uA, which is
about 250 uApp at 10 dB extinction. The supply power is 5.2 mW at ss_cold and 12.0 mW at ff_cold.
Power figures are the supply current averaged over the PRBS7 transient, without the sampler load.

.. figure:: eye_2g5_tt.png

   Eye at the sampler input, 2.5 Gb/s, 80 uApp PRBS7, tt, schematic (``make plots``, which runs
   ``eye_2g5`` at tt and draws it with ``doc/plot_eye.py``).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - tia_core, tia
     - main and half-scale replica NMOS common-source stages, 800 Ohm rsil loads with PMOS bleeds,
       2.4 kOhm rsil feedback with a switched 2.2 kOhm branch behind a transmission gate at its
       output end, the cancellation sink and the replica's standing sink, the reference low-pass
       and the bias mirrors
   * - ctle
     - three source-degenerated NMOS pairs with rppd loads; the first is degenerated with rsil;
       the 1.25 Gb/s setting adds degeneration capacitance in the first stage and load
       capacitance in the third
   * - la
     - three CML stages with rppd loads; the last stage's tail is set by a swing replica held at
       0.24 of vdd
   * - offset_loop, ota_pair
     - rppd sense dividers to about 0.55 of the LA output, an RC low-pass, a two-stage Miller OTA
       around a 40 um2 NMOS pair, and an RC output filter at vcan
   * - bias
     - constant-gm core with an rppd resistor, a start-up branch, and four PMOS outputs of 50 uA
       at tt (30 uA at ss_cold, 51 uA at ss_hot)

The start-up of the bias settles within 0.3 us of the end of a 1 us supply ramp at every corner,
and is settled before the end of a 1 ms ramp.
