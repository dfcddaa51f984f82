Crossings of the operating ranges
=================================

The three locked corners pair slow devices with cold, low supply and high passives, and fast
devices with hot, high supply and low passives. The crossings below pair them otherwise. Each
block's shortest bench, and the trim and top benches of the whole macro, were run once at each
crossing by ``make crossings`` (configuration ``crossings/pemgmc_crossings.toml``), with the filter
core extracted from its layout and the other cells from their schematics, without mismatch. As at
the locked corners, the trim code is chosen at 27 C and 1.8 V of the crossing's process and
passives, then held at the crossing's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss, 0 C, 1.62 V
     - ff, 70 C, 1.62 V
     - ss, low R and C, 0 C, 1.62 V
     - ff, high R and C, 70 C, 1.98 V
   * - trim code (tester, in/out)
     - 1 to 14
     - 7, 7
     - 7, 7
     - 2, 2
     - 12, 12
   * - f0 after trim, worse of track and hold (kHz)
     - 96 to 104
     - 98.70
     - 101.63
     - 98.41
     - 101.71
   * - Q
     - 0.62 to 0.80
     - 0.719
     - 0.723
     - 0.723
     - 0.720
   * - DC gain error out/in at 1 kHz (%)
     - 1
     - 0.162
     - 0.146
     - 0.157
     - 0.120
   * - tester path lag at 100 kHz (deg)
     - 0.6
     - 0.389
     - 0.426
     - 0.386
     - 0.431
   * - gain at 10 kHz into the sampler (dB)
     - -0.5 to 0.5
     - -0.039
     - -0.046
     - -0.035
     - -0.048
   * - gain at 1 MHz into the sampler (dB)
     - -30
     - -47.2
     - -45.8
     - -44.4
     - -48.4
   * - output buffer phase margin (deg)
     - 60
     - 66.2
     - 66.7
     - 64.1
     - 68.5
   * - OTA gm lag at 100 kHz (deg)
     - 1.2
     - 1.08
     - 1.12
     - 1.08
     - 1.11
   * - output buffer transconductance (uS)
     - 130
     - 133.6
     - 136.3
     - 133.6
     - 136.2
   * - test path bandwidth into 10 pF (MHz)
     - 10
     - 16.36
     - 16.45
     - 16.36
     - 16.67
   * - trim law error (%)
     - 0.3
     - 0.187
     - 0.181
     - 0.187
     - 0.180
   * - tail sink knee at code 15 (V)
     -
     - 0.125
     - 0.143
     - 0.125
     - 0.143
   * - test mux input switch on-resistance (kohm)
     - 10
     - 6.63
     - 2.92
     - 6.63
     - 1.39
   * - test mux off leakage (nA)
     - 1
     - 0.0008
     - 0.030
     - 0.0008
     - 0.0016

Every block works and every row holds at the four crossings, so no case was added as a row. The
block benches of the DAC, buffers and mux measure nothing that the passives corner moves, so
their figures repeat between the crossings that share process, supply and temperature.
