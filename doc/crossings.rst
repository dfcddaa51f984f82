Crossings of the operating ranges
=================================

The three locked corners pair slow devices with cold, low supply and high passives, and fast
devices with hot, high supply and low passives. The crossings below pair them otherwise. Each
block's shortest bench, and the trim and top benches of the whole macro, were run once at each
crossing by ``make crossings`` (configuration ``crossings/pemgmc_crossings.toml``) on a clean clone
of revision 0274352, with every drawn block extracted from its layout, without mismatch. The ota
bench alone simulates the OTA's schematic, because the OTAs are drawn only inside the core; the
drawn OTAs' lag is the models configuration's ota_lag row. As at the locked corners, the trim code
is chosen at 27 C and 1.8 V of the crossing's process and passives, then held at the crossing's own
supply and temperature.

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
     - 6, 6
     - 2, 2
     - 12, 12
   * - f0 after trim, worse of track and hold (kHz)
     - 96 to 104
     - 100.63
     - 99.12
     - 100.75
     - 101.63
   * - Q
     - 0.62 to 0.80
     - 0.705
     - 0.706
     - 0.708
     - 0.702
   * - DC gain error out/in at 1 kHz (%)
     - 1
     - 0.205
     - 0.212
     - 0.200
     - 0.172
   * - tester path lag at 100 kHz (deg)
     - 0.6
     - 0.448
     - 0.475
     - 0.448
     - 0.478
   * - gain at 10 kHz into the sampler (dB)
     - -0.5 to 0.5
     - -0.044
     - -0.047
     - -0.040
     - -0.048
   * - gain at 1 MHz into the sampler (dB)
     - -30
     - -44.1
     - -43.8
     - -42.3
     - -45.3
   * - gain at 3 MHz into the sampler in track (dB)
     - -55
     - -59.7
     - -60.3
     - -57.9
     - -62.0
   * - gain at 10 MHz into the sampler in track (dB)
     - -55
     - -62.5
     - -65.5
     - -60.7
     - -67.2
   * - output buffer phase margin (deg)
     - 60
     - 65.1
     - 64.2
     - 63.2
     - 65.7
   * - test buffer phase margin (deg)
     - 60
     - 102.0
     - 101.6
     - 102.0
     - 100.9
   * - OTA gm lag at 100 kHz, OTA schematic (deg)
     - 1.2
     - 0.92
     - 0.96
     - 0.92
     - 0.95
   * - output buffer transconductance (uS)
     - 130
     - 142.8
     - 149.0
     - 142.8
     - 151.3
   * - test path bandwidth into 10 pF (MHz)
     - 10
     - 16.22
     - 16.31
     - 16.22
     - 16.54
   * - trim law error (%)
     - 0.3
     - 0.216
     - 0.206
     - 0.216
     - 0.204
   * - tail sink knee at code 15 (V)
     - 
     - 0.125
     - 0.140
     - 0.125
     - 0.140
   * - test mux input switch on-resistance (kohm)
     - 10
     - 6.51
     - 2.78
     - 6.51
     - 1.33
   * - test mux off leakage (nA)
     - 1
     - 0.016
     - 0.043
     - 0.016
     - 0.019

Every block works and every row holds at the four crossings (76 of 76 row figures met), so no
case was added as a row. The block benches of the DAC, buffers and mux measure nothing that the
passives corner moves, so their figures repeat between the crossings that share process, supply
and temperature. The four crossings took 7 minutes 51 seconds of wall time on 8 cores.
