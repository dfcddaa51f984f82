Design review
=============

The plan was reviewed before design work by working concrete failing cases through it. A second
review of the plan added S1 and S2, a review of the first circuit's netlists and records added V1
to V6, and a review of the changed plan added P1 to P4. A review of the signed-off macro added D1
to D10, a review of the plan for the drawn macro and its power-down mode added E1 to E5, a review
of the power-down landing added F1 to F7, and a power-up simulation of the shipped netlist added
G1. The table keeps each case that held, its severity, the fix and the bench or run that covers
it. Each figure comes from the run that covered the case when it landed, without mismatch unless
the yield row is named. The rows E2, E4, E5 and F1 to F7 carry the clean-clone CI run of revision
4c54715, in which every block of the macro (core, trim DAC, output buffer, test buffer and test
mux) is simulated as drawn and extracted.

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
     - Project row ``ota_lag`` on the drawn OTAs through the model bench (1.153 to 1.184 degrees).
       trim bench ``q`` (0.702 to 0.712). The yield row prints each sample's q (sigma 0.025, 200 of
       200 samples pass).
   * - R2
     - With route_out the slow buffer drove 10 pF through a switch, so the tester read the crossing
       5 to 13% low and trimmed 2 to 4 codes high.
     - high
     - A test buffer on only while route_out, at least 10 MHz into 10 pF. The trim bench runs the
       tester's own search through test_in and test_out, beside an in/out search.
     - Project rows ``test_buffer_bw`` (16.4 to 16.7 MHz, through the macro's own mux),
       ``test_buffer_peaking``, ``test_buffer_pm`` (102.0 degrees worst) and ``trim_tester_agrees``
       (equal codes at tt, ss_cold and ff_hot).
   * - R3
     - Each track dumps 2 pF precharged to 0.9 V onto ``out``, a tone at the ninth harmonic of 20
       kHz at -40 to -43 dB with a 55 uS buffer.
     - high
     - Output buffer transconductance of at least 130 uS (134 to 136 uS from about 10 uA).
     - Project row ``buffer_gm``. thd bench ``h9_db`` and ``h11_db`` beside ``thd_db`` with the
       sampler clocked (-50.5, -49.3 and -46.7 dB at tt). top bench ``kick_error_mv`` at the end of
       a track (0.013 mV at tt).
   * - R4
     - A model of DC gm and C alone places f0 2.7 to 4.3% above the transistors' crossing.
     - high
     - The model takes each OTA's gm in magnitude and phase at 100 kHz, the node capacitance and the
       buffer pole from block runs, and uses the same -90 degree rule.
     - model bench: f0 within 0.10 to 0.12% of the transistors at code 7 and within 0.84% at codes 0
       and 15 (``signoff sim`` of the model bench at each corner, extracted core). The model test
       ``model_excess_phase_moves_the_crossing`` lowers the crossing of an ideal Butterworth by
       2.31 +- 0.15% with 2 degrees of lag in each OTA. Project row ``model_q``.
   * - R5
     - A trim law centred on the ideal formula trimmed tt to code 10, left ss_cold without codes and
       gave steps near 3% at ff.
     - medium
     - Ib = Iu*(36 + code), with Iu = iref/99 so that the extracted core trims to code 7 at tt.
     - Project rows ``trim_code_range`` (codes 7, 12 and 2 at tt, ss_cold and ff_hot) and
       ``dac_law`` (0.189% worst).
   * - R6
     - With regular-Vt input pairs the cascoded tail had 0.18 V at a 0.75 V input at ss_cold, below
       what the cascode sink needs.
     - medium
     - Tail cascodes narrowed so that the sinks hold their current to within 1% down to 0.125 V at
       ss_cold and code 15. The input range is stated as what the sweep shows (0.75 to 1.20 V
       including the tone).
     - dac bench ``knee_v`` at code 15. headroom bench at ss_cold, codes 7 and 15, 0 and 70 C,
       printing each tail's and sink's saturation margin. Project rows ``headroom_f0`` (1.90%) and
       ``headroom_offset`` (1.80 mV).
   * - R7
     - A configuration of kind models never runs DRC, LVS or extraction, so a drawn core would never
       be checked against its schematic.
     - medium
     - A second configuration of kind analog for the drawn core, repeating the locked corners, and
       the models configuration simulates the extracted core.
     - ``signoff run signoff/pemgmc_core.toml``: zero DRC errors, LVS match, C-only extraction and
       row ``core_q`` (0.700 to 0.712). The planted fault ``core_c2_unit_off_fout`` is caught by
       LVS.
   * - R8
     - A 19-bit frame could match a key with a leading zero, and a load held over two edges cleared
       every route.
     - low
     - A bit counter that must read exactly 20, evaluation on the first edge of a load only, and a
       key whose most significant bit is 1.
     - decoder bench: the 19-bit frame (checked against a second decoder whose key has its MSB
       cleared, so that the count alone refuses it), the 21-bit frame, a load held over four edges,
       rst_n after 10 bits then 10 more and a load, route_out with route_tune, and every legal frame.
       Reset test in Icarus. Rows ``logic_bench`` and ``logic_reset``, planted fault
       ``decoder_counts_21_bits``.
   * - R9
     - .ac benches froze the sampler in whatever state its clock had at the operating point, a 1.6%
       spread of the crossing.
     - low
     - Every .ac bench holds the sampler in a fixed state and prints it.
     - Each .ac and .noise bench prints ``sampler_track``. The trim bench measures both states (V4).
   * - S1
     - A test path lag of 0.6 degrees lowers the tester's reading by about 0.74%, enough to pick the
       code above the in/out choice and spend 2.06% of the 4% budget on trim.
     - high
     - The tester searches for -90 degrees less the nominal lag of its own path, 0.41 degrees, so
       only the spread of that lag is budgeted.
     - trim bench prints ``test_lag_deg`` (0.393 to 0.422 degrees) and ``code_difference``. Project
       rows ``trim_test_lag`` and ``trim_tester_agrees``.
   * - S2
     - No cell joins the decoder to the transistor test paths, so swapped route_out and route_tune
       ports at that joint would pass every row.
     - high
     - A top cell with the macro's pins, in which a transient clocks key frames through the decoder
       (d_cosim) and checks the filter output and the tuning current at test_out.
     - routes bench: one transient of pemgmc_top clocks a route_in and route_out frame and then a
       route_tune frame through the decoder in d_cosim, and checks the test_in step at out, its copy
       at test_out, and the tuning current against iref. Project row ``routes`` at every corner,
       planted fault ``top_routes_swapped``.
   * - V1
     - The OTA mirrors' channel-length modulation made f0 follow the supply (-2.98/+2.97% from 1.8 V
       to 1.62 and 1.98 V), so ss_cold trimmed at 1.8 V ran at 94.76 kHz at 1.62 V.
     - high
     - Low-voltage cascoded pmos and nmos mirrors, with their cascode bias from diodes fed by DAC
       units. The pmos mirrors are 3/2 um so that the mirrors and their cascodes both keep about 0.1
       V at ff_hot.
     - Project row ``supply_slope`` in the tempco bench (0.18 to 0.19% at 27 C), the f0 row
       (98.30 to 101.32 kHz) and the yield row (0.995).
   * - V2
     - The lvt pair's gm*UT/Ib rose about 2.4% from 27 to 70 C, all of f0's temperature slope
       (tempco 4.83% at tt).
     - high
     - An nfet_01v8 input pair in both OTAs.
     - Project row ``tempco`` (1.61 to 1.92%) and the f0 row. The pair's body effect moves f0 with
       the input level, which the headroom rows cover (see P2).
   * - V3
     - The path lost 3.1 to 3.6% of DC gain and its offset moved with the supply, from the mirrors'
       gain error and a buffer gain near 55.
     - medium
     - The OTA cascodes of V1, and a buffer with cascoded pair and mirror (loop gain near 1,000) and
       no more gate area on fout.
     - Project row ``dc_gain`` in the trim bench (0.112 to 0.167%) and ``headroom_offset``. buffer
       bench prints ``loop_gain`` and the offset at 1.62 and 1.98 V.
   * - V4
     - f0 read 100.34 kHz with the sampler held in track and 101.01 kHz in hold.
     - medium
     - The trim bench measures both states, and f0_khz and q are the worse of the two. The spread
       was left at 0.67%, because a faster buffer costs supply current.
     - trim bench ``f0_track_khz`` and ``f0_hold_khz`` (100.00 and 100.68 kHz at tt) and the f0 and
       q rows.
   * - V5
     - The THD figure left out the sampler kick's upper sideband at fs + f (h11).
     - low
     - thd_db counts harmonics 2 to 15, prints h11_db beside h9_db, and integrates the record
       exactly instead of resampling it, which had folded the kicks onto low harmonics.
     - The thd row (-46.7 dB worst) and the measurement tests of harmonics above the ninth.
   * - V6
     - benches/test_buffer.sp measured a regular-Vt pad switch that the mux does not use.
     - low
     - The bench instantiates pemgmc_test_mux itself.
     - Project rows ``test_buffer_bw`` and ``test_buffer_peaking``.
   * - P1
     - A longer buffer pair would put about 1.7 pF more on fout and push Q past 0.80.
     - medium-high
     - The pair keeps its length, and the gain comes from cascodes; the buffer's input capacitance
       fell from 171 to 115 fF.
     - The q row (0.727 worst), ``buffer_gm`` and ``dc_gain``.
   * - P2
     - With nfet_01v8 pairs the tail sits near 0.17 V at a 0.75 V input at ss, 0 C, and the headroom
       rows ran at code 7 only.
     - medium
     - The headroom rows run at codes 7 and 15 with the input at 0.75 and 1.20 V, the ends of a 100
       mVpp tone centred from 0.80 to 1.15 V, which is the stated range. At 0.70 V the body effect
       of the pair moved f0 2.2%, over the 2% row.
     - Project rows ``headroom_f0`` (1.83 to 1.90%) and ``headroom_offset`` at ss_cold, 0 and 70 C.
   * - P3
     - The two sidebands of the sampler's kick add to about -48.2 dB, not the -50 dB budgeted.
     - low
     - The kick is budgeted at -48 dB, and the THD figure counts both sidebands.
     - The thd row (-46.7 dB at tt, -48.0 dB at ss_cold).
   * - P4
     - With nfet_01v8 pairs, start-up at ss_cold takes near 55 us after the ramp.
     - low
     - Budget of about 60 us.
     - The startup row (47.6 us at ss_cold).
   * - D1
     - Magic counts metal4 over metal3 under each MIM top plate, about 55 fF a unit that silicon does
       not have, so the trim was centred on too much capacitance and a fast part would trim to
       code 0.
     - high
     - Each unit is drawn with a strip of mimcapcontact under a narrow metal4 strap (4.8% of the
       capm), and extracts within 0.60% of the kit's device at tt, ss and ff. The trim then lands on
       codes 7, 12 and 2 with Iu still iref/99, because the pair's body change (D2) lowered f0 by
       about as much.
     - Lone-unit extraction in doc/failures.rst. Project row ``trim_code_range`` at every corner,
       the f0 and yield rows on the extracted core.
   * - D2
     - f0 at 0.75 V in at ss_cold moved 1.83 to 1.90%, which with the trimmed mismatch spread left
       0.43 kHz to the f0 row's lower bound.
     - medium
     - Each OTA's input pair sits in its own p-well on deep n-well with its body on the tail, so
       kappa no longer follows the input level. The shift is 0.17 to 0.21%.
     - Project row ``headroom_f0``, tightened to 1%, at ss_cold, codes 7 and 15, 0 and 70 C.
   * - D3
     - The output buffer's diode-side pmos cascode was in triode at ff_hot, and the DAC's buffer
       tail sink kept under 30 mV at ss_cold.
     - low-medium
     - The cascode bias comes from an lvt diode (W = 0.42, L = 14) that tracks the lvt cascodes, the
       tail sink's cascode has three fingers a sink finger, and the pair cascode's bias diode is
       W = 0.55. Every device keeps at least 57 mV at 0.9 V in at every corner. At ss_cold with
       1.15 V in, XM1C keeps 49 mV and XMPM 28 mV (doc/failures.rst).
     - ``make records`` (margins at 0.75, 0.9 and 1.15 V, schematic). Project row ``buffer_gm``
       from the terminal current.
   * - D4
     - The OTA and buffer benches fed bias currents of an older DAC law, 22% below what the chip
       runs at.
     - low
     - Both benches take their tail and cascode bias from the trim DAC itself at code 7.
     - Project rows ``ota_lag`` and ``buffer_gm``.
   * - D5
     - The supply-rejection bench fed iref from an ideal source on a quiet supply.
     - low
     - iref comes from a pmos mirror on vdd with its drain capacitance, as the chip's reference.
     - The psrr row (stretch).
   * - D6
     - The model drove out to 0 V whenever the decoder's routes were unknown (rst_n tied at the
       port, or one X bit in a frame), and nothing was flagged.
     - high
     - The model holds its routes off while rst_n is not 1. An unknown route keeps in, raises an
       error, and makes out and test_out NaN, and so does an unknown en.
     - decoder bench (row ``logic_bench``): one model with rst_n tied high at its port (out NaN and
       flagged), one tied low (out follows in), and a legal frame with an unknown route_in bit (out
       NaN and flagged, fin kept on in, out back on in after the next frame).
   * - D7
     - The model fell 5.6 dB short of the transistors' attenuation at 1 MHz.
     - medium
     - The missing roll-off was the bridge from fin through ota1's pair and tail to fout, about 51 fF,
       which puts a notch near 1 MHz. The model bench reads it as the current into fout with fin
       driven and mid and fout held, and the model adds C_BRIDGE*d(fin)/dt to fout. Since F7 the
       bridge passes through the pole of ota1's tail capacitor, fitted at 1 MHz.
     - Project rows ``model_band_200k`` (0.5 dB) and ``model_band_1meg`` (2 dB), model against
       transistors at code 7 at every corner. The model test ``model_bridge_sets_the_floor`` checks
       the gain at 3 MHz against the closed form with and without a bridge.
   * - D8
     - The datasheet's trim procedure had no reject rule, windows, sweep definition or waits.
     - high
     - The procedure gives the sweep as the trim bench runs it, the reject rule for codes 0 and 15,
       windows for the crossing and the tuning current, and the waits after a route change or a
       trim write from the settling record.
     - Trim bench and ``make records`` (settling), read against the datasheet's steps.
   * - D9
     - Datasheet figures were stale or named no run, and the pin table left out iref's compliance,
       iref = 0, rst_n's pulse, test_out's leakage and power-down.
     - medium
     - Every figure names its run and source, the drawn size is the script's printout, and the pin
       table and the modes table give the missing facts. The flow's recovery check is stated as
       run; only removal is waived.
     - The datasheet read against the final sign-off run.
   * - D10
     - The core's mirror rows had no end dummies, the top-plate lines of one capacitor crossed units
       of the other (31.2 fF between mid and fout), and every finger joined its track through one
       via.
     - low
     - Every matched row ends in dummies, the top plates are joined in the gaps between units, and
       each finger strip and ring joins its track through two vias. mid and fout are coupled by
       4.3 fF.
     - Core configuration: DRC, LVS and row ``core_q``. Planted fault ``core_c2_unit_off_fout``.
   * - E1
     - Binary corner-range ratios miss their own window because the pair is in moderate inversion.
     - critical
     - The corner range is left out of this release. A later one sets its ratios from the OTA's
       measured gm.
     - None in this release. No row, pin or mode refers to a range.
   * - E2
     - Cutting the iref sink in power-down would leave the reference and tail gate line floating up,
       drawing tens of microamps.
     - critical
     - The iref gate line is grounded by a switch while en is low, every other gate line is held at
       its off rail, and every bench's reference has a compliance limit at its own supply.
     - Project row ``power_down_idd`` (0.22 to 4.75 nA) and planted fault
       ``dac_iref_switch_on_ubias`` (the switch drawn with its drain on ubias, 111 to 298 uA).
   * - E3
     - After a long power-down mid and fout have leaked towards a rail, and the wake-up row ignored
       it.
     - major
     - The wake-up bench starts from mid and fout at vss after 250 us off, and since F2 also from
       vdd.
     - Project row ``wake_up``.
   * - E4
     - Block benches read device probes that extraction renames and splits.
     - major
     - Every bench takes its figures from terminal currents and node voltages: the buffer's
       transconductance from an output held at 0.9 V, the headroom and test buffer figures from
       node voltages. The inner nets that benches probe or guess (tamid, tbmid, btmid and the DAC's
       bias lines) are labelled in the DAC's layout. The buffer's saturation margins are a
       schematic record outside CI.
     - No deck under benches/ reads a device probe. Every drawn block's own row runs on its
       extracted layout: ``core_q``, ``dac_tail_ratio``, ``buffer_gm``, ``test_buffer_bw`` and
       ``test_mux_ron``. ``make records``.
   * - E5
     - CI time was not budgeted for the added configurations.
     - moderate
     - The power-down rows share one short bench, and its planted fault reruns that bench alone.
       The DAC's law row is judged in the models configuration only, and each block's fault is
       caught by LVS or its short row. With every block drawn, the DAC's tail sinks run 4 um
       fingers (632 extracted devices against 1146), every operating point starts from the bias
       levels at tt, the yield row's mismatch samples search only the tester's path, and the top
       and buffer benches take longer steps between the sampler's edges.
     - ``make test`` took 20.2 minutes on 8 cores: the models configuration 18.2 minutes (746 s of
       rows, 347 s of faults) against a 20 minute budget, the five block configurations 63 s. A
       second run of the same circuits took 23.7 minutes, its models configuration 21.6.
   * - F1
     - On en rising, iref overshot and vbig went to the rail while vcasc came up last, so the
       buffer's and the test buffer's tail sinks drew 183 to 647 uA for about half a microsecond.
     - medium
     - The reference cascode and vbig's cascode take their gate from vcb, a diode of their own fed
       by one unit, which is up before vcasc. vcasc comes from three units into three diodes with
       1 pF, which keeps the test path's lag at 0.454 to 0.524 degrees.
     - Project row ``wake_peak_idd`` (wake bench, worse of routes off and route_out set):
       0.47, 0.22 and 1.06 uA at tt, ss_cold and ff_hot. out stays within 0.884 to 1.044 V during the wake.
   * - F2
     - After a long power-down mid and fout may sit at vdd, and the wake-up row started them only at
       vss.
     - low
     - The power-down bench wakes from both starts and the row takes the worse.
     - Project row ``wake_up``: 44.4, 56.0 and 39.4 us at tt, ss_cold and ff_hot.
   * - F3
     - The pocket's p-well to deep n-well junction was missing from the schematic.
     - low
     - The macro netlist holds each pocket's junction as its capacitance at the tail's bias, 126 fF
       for the redrawn 410.5 um2 pocket. The kit's diode itself stalls ngspice's operating point,
       and signoff's LVS refuses an OTA schematic that holds it, since Magic extracts no such
       device. That part stays in the pending list with its reason.
     - Row ``psrr``, with the junctions: 48.1, 47.7 and 48.1 dB at tt, ss_cold and ff_hot.
   * - F4
     - The drawn OTAs lagged 1.76 degrees at 100 kHz, against a 1.2 degree row that saw only the
       schematic, because the mirror diode nodes carried 35 to 44 fF of wiring and d1 and d2 ran
       side by side.
     - medium
     - Each pocket sits under its own pmos rows. d1, d2 and d3 carry 11.1, 16.5 and 12.0 fF, d1 and
       d2 couple by 0.08 fF, and the row reads the OTAs' lag from the model bench on the extracted
       core.
     - Project row ``ota_lag``: 1.153, 1.156 and 1.184 degrees at tt, ss_cold and ff_hot. Planted
       fault ``core_mirror_dummies_on_d1`` (1.30 to 1.33 degrees).
   * - F5
     - No port of the core reached its edge, and the core had no abstract view.
     - medium
     - Every port is a pin on the edge that the macro's floorplan will meet: fin on the left,
       fout on the right, the tails, bias lines, en and en_b at the bottom, mid and vdd at the top
       and vss at the bottom. Magic writes the LEF into build/layout.
     - The lef check of the core configuration, and of each drawn block's configuration.
   * - F6
     - Every metal2 to metal3 junction of the core was a single via2.
     - low
     - Every via1, via2 and via3 junction has two cuts or more (273, 41 and 42 junctions). The fin
       and fout gate tracks have the tail between them, and couple by 0.32 fF against 3.55 fF.
     - The layout scripts and their GDS, and each block configuration's DRC and LVS.
   * - F7
     - Above 1 MHz the attenuation stopped near 42 dB, because the first pair's gate capacitance
       bridged fin through the tail to fout.
     - medium
     - A 2 pF MIM on ota1's tail holds it still above 1 MHz. ota2's tail needs none, because its
       bridge starts from mid. The capacitor takes some tail current as the common mode moves, so
       THD reads -44.4, -43.0 and -46.6 dB against -47.9 to -49.2 dB before. The model's bridge gained the pole of
       that capacitor.
     - Project rows ``stopband_3mhz`` (-60.1, -61.4 and -58.3 dB) and ``stopband_10mhz`` (-65.8,
       -64.1 and -63.0 dB), and ``model_band_1meg`` (0.16, 0.50 and 0.08 dB).
   * - G1
     - A power-up transient of the shipped netlist with uic starts at the bias levels of tt, its
       .nodeset guesses.
     - low
     - One sentence in the SPICE row of the datasheet's Views table.
     - Datasheet, Views.
