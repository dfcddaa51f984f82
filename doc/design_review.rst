Design review
=============

The plan was reviewed before design work by working concrete failing cases through it. A second
review of the plan added two cases (S1 and S2). The table keeps each case that held, its severity,
the fix and the bench or run that covers it. Figures are from ``signoff sim`` on the schematic
netlists, at the corner named, without mismatch unless the yield row is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Mirror poles at 40*f0 put Q near 0.76, and mirror mismatch in weak inversion spreads each
       OTA's gm by about 3%, so the yield row is missed.
     - high
     - C1:C2 = 9:4 from 1.25 pF MIM units. Mirror poles of at least 70*f0, so each OTA lags at most
       1.2 degrees at 100 kHz.
     - ota bench, project row ``ota_lag`` (1.00, 1.04 and 0.97 degrees at tt, ss_cold and ff_hot).
       trim bench ``q`` (0.704 at tt). The yield row through the trim bench in CI.
   * - R2
     - With route_out the slow buffer drove 10 pF through a switch, so the tester read the
       crossing 5 to 13% low and trimmed 2 to 4 codes high.
     - high
     - A test buffer on only while route_out, at least 10 MHz into 10 pF. The trim bench runs the
       tester's own search through test_in and test_out, beside an in/out search.
     - Project rows ``test_buffer_bw`` (15.3 to 16.4 MHz), ``test_buffer_peaking``,
       ``test_buffer_pm`` (102.9 degrees at tt) and ``trim_tester_agrees`` (equal codes at tt,
       ss_cold and ff_hot).
   * - R3
     - Each track dumps 2 pF precharged to 0.9 V onto ``out``, a tone at the ninth harmonic of
       20 kHz at -40 to -43 dB with a 55 uS buffer.
     - high
     - Output buffer transconductance of at least 130 uS (136 uS drawn from about 10 uA).
     - Project row ``buffer_gm``. thd bench ``h9_db`` beside ``thd_db`` with the sampler clocked
       (-50.1 and -48.2 dB at tt). top bench ``kick_error_mv`` at the end of a track
       (0.016 mV at tt).
   * - R4
     - A model of DC gm and C alone places f0 2.7 to 4.3% above the transistors' crossing.
     - high
     - The model takes each OTA's gm in magnitude and phase at 100 kHz, the node capacitance and
       the buffer pole from block runs, and uses the same -90 degree rule.
     - Open. The model is not built yet and the model row is pending.
   * - R5
     - A trim law centred on the ideal formula trimmed tt to code 10, left ss_cold without codes
       and gave steps near 3% at ff.
     - medium
     - Ib = Iu*(36 + code), with Iu set so that tt lands on code 7.
     - Project rows ``trim_code_range`` (codes 7, 14 and 1 at tt, ss_cold and ff_hot) and
       ``dac_law`` (0.157% at tt).
   * - R6
     - With regular-Vt input pairs the cascoded tail had 0.18 V at a 0.75 V input at ss_cold,
       below what the cascode sink needs.
     - medium
     - nfet_01v8_lvt input pairs in both OTAs and the buffer. The input range is stated as what
       the DC sweep shows.
     - headroom bench at ss_cold, 0 and 70 C, with each tail's, sink's and pair's saturation
       margin at 0.75 and 1.15 V (least 0.093 V). Project rows ``headroom_f0`` (0.55%) and
       ``headroom_offset`` (16.4 mV).
   * - R7
     - A configuration of kind models never runs DRC, LVS or extraction, so a drawn core would
       never be checked against its schematic.
     - medium
     - A second configuration of kind analog for the drawn core, repeating the locked corners.
     - Open. The core layout is not drawn yet, and its configuration is pending.
   * - R8
     - A 19-bit frame could match a key with a leading zero, and a load held over two edges
       cleared every route.
     - low
     - A bit counter that must read exactly 20, evaluation on the first edge of a load only, and
       a key whose most significant bit is 1.
     - Open. The decoder is not built yet and its rows are pending.
   * - R9
     - .ac benches froze the sampler in whatever state its clock had at the operating point,
       a 1.6% spread of the crossing.
     - low
     - Every .ac bench holds the sampler in track.
     - Each .ac and .noise bench prints ``sampler_track`` (1 in every run so far).
   * - S1
     - A test path lag of 0.6 degrees lowers the tester's reading by about 0.74%, enough to pick
       the code above the in/out choice and spend 2.06% of the 4% budget on trim.
     - high
     - The tester searches for -90 degrees less the nominal lag of its own path, 0.48 degrees
       from the trim bench at tt, so only the spread of that lag is budgeted.
     - trim bench prints ``test_lag_deg`` (0.476, 0.469 and 0.488 degrees at tt, ss_cold and
       ff_hot) and ``code_difference``. Project rows ``trim_test_lag`` and
       ``trim_tester_agrees``.
   * - S2
     - No cell joins the decoder to the transistor test paths, so swapped route_out and
       route_tune ports at that joint would pass every row.
     - high
     - A top cell with the macro's pins, in which a transient clocks key frames through the
       decoder (d_cosim) and checks the filter output and the tuning current at test_out.
     - Open. The top cell and the decoder are not built yet, and the case is pending.
