# pemgmc

pemgmc is a second-order gm-C low-pass filter hard macro with a 100 kHz Butterworth corner, for
the housekeeping ADC of a power-management chip, in SKY130 1.8 V devices. It cleans current-sense
and rail-monitor signals ahead of a 2 pF, 200 kS/s sampler. Two subthreshold OTAs, each a
follower-integrator on a MIM capacitor, set the corner from a 1 uA PTAT reference through a 4-bit
trim DAC. A test mux lets a production tester drive the filter from test_in and read its output or
the tuning current at test_out, so that the trim code can be chosen on the tester.

```
                  +----------+  fin   +----------------------+  fout  +--------+
 in ------------->|          |------->| pemgmc_core          |------->| buffer |---+---> out
 test_in -------->| test mux |        |  ota1 + C1 (9 units) |        +--------+   |   (ADC sampler,
 test_out <-------|          |        |  ota2 + C2 (4 units) |            ^        |    2 pF, 200 kS/s)
                  +----------+        +----------------------+            |        |
                    ^  ^   ^              ^ tail1      ^ tail2            | bias   |
                    |  |   |          +---+------------+------------------+        |
                    |  |   +----------|      trim DAC       |<-- iref, trim[3:0]   |
                    |  |   itune      +---------------------+                      |
                    |  |              +-------------+                              |
                    |  +--------------| test buffer |<-----------------------------+
                    |   tbuf          +-------------+
                    +-- route_in, route_out, route_tune (from the test-mode decoder)
```

The corner is f0 = gm/(2*pi*sqrt(C1*C2)) with gm = kappa*Ib/(2*UT), and Q = sqrt(C2/C1) before the
OTAs' excess phase, which brings Q from 0.667 to 0.701 to 0.712 after trim. The trim law is
Ib = Iu*(36 + code), with Iu = iref/99 so that the typical corner trims to code 7.

Each OTA is a wide-output-range amplifier with an nfet_01v8 input pair in weak inversion and
low-voltage cascoded pmos and nmos mirrors. The pair sits in a p-well of its own on deep n-well,
with its body on the tail, so that kappa does not follow the input level. The cascodes hold both
halves of every mirror at the same drain voltage, so the mirror gain no longer follows the
supply, and the regular-Vt pair keeps gm*UT/Ib nearly flat from 0 to 70 C, so the PTAT tail
current holds tau steady. The cascode gates (vcp, vcn) come from two diodes in the trim DAC fed by
its own units. The output buffer is a cascoded follower with a loop gain of 675 to 717 (buffer
bench), which keeps the path's DC gain within 0.25% of unity.

A power-down pin, en, turns every current of the macro off when low. Switches hold every gate
line at its off rail and ground the iref line, out and test_out go high impedance, and the decoder
keeps its routes. On en rising the bias chain restarts from iref as at power-up. The reference
cascode and vbig's cascode take their gate from a fast line of their own, so no bias line
overshoots and no tail sink draws more than its settled current while the slower cascode line
vcasc comes up. A 2 pF MIM on the first OTA's tail holds the tail still above 1 MHz, so that the
input pair no longer carries fin past the filter, and the gain into the sampler stays under
-58 dB at 3 and 10 MHz, where the chip's switching ripple lies.

## Results

The figures below come from `bash .ci/run` on a clean clone of revision 4c54715, which runs
`signoff run` on the six configurations (SIGNOFF PASS on each). Every block of the macro is
simulated as drawn and extracted by Magic (capacitance only): the filter core, the trim DAC, the
output buffer, the test buffer and the test mux. Rows without mismatch except the yield row.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| f0 after trim (kHz), worse of track and hold | 96 to 104 | 101.56 | 99.20 | 98.99 | trim |
| f0 with the sampler in track, in hold (kHz) |  | 100.94, 101.56 | 99.20, 99.89 | 98.99, 99.51 | trim |
| Q, worse of track and hold | 0.62 to 0.80 | 0.704 | 0.702 | 0.712 | trim |
| trim code (tester, in/out) | 1 to 14 | 7, 7 | 12, 12 | 1, 2 | trim |
| tester path lag at 100 kHz (deg) | 0.6 | 0.460 | 0.450 | 0.476 | trim |
| DC gain error out/in at 1 kHz (%) | 1 | 0.178 | 0.210 | 0.163 | trim |
| yield at 1.62 V, 200 samples | 0.97 | 1.000 |  |  | trim, with mismatch |
| THD, 100 mVpp at 20 kHz, harmonics 2 to 15 (dB) | -40 | -44.43 | -43.01 | -46.63 | thd |
| sampler kick at fs - f, fs + f (dBc) | | -51.5, -50.3 | -51.9, -51.0 | -52.8, -51.6 | thd |
| output noise, 10 Hz to 1 MHz (uVrms) | 400 | 120.1 | 110.2 | 134.6 | noise |
| supply current (uA) | 20 at tt | 14.45 |  |  | idd |
| PSRR at 1 MHz (dB, stretch) | 30 | 48.1 | 47.7 | 48.1 | psrr |
| gain at 10 kHz into the sampler (dB) | -0.5 to 0.5 | -0.045 | -0.048 | -0.039 | top |
| gain at 1 MHz into the sampler (dB) | -30 | -43.9 | -45.7 | -41.8 | top |
| gain at 3 MHz into the sampler in track (dB) | -55 | -60.1 | -61.4 | -58.3 | top |
| gain at 10 MHz into the sampler in track (dB) | -55 | -65.8 | -64.1 | -63.0 | top |
| output buffer phase margin, worse of track and hold (deg) | 60 | 64.5 | 66.9 | 62.1 | stab |
| test buffer phase margin (deg) | 60 | 101.6 | 102.0 | 100.9 | stab |
| start-up settling (us) | 100 | 40.9 | 50.2 | 32.5 | startup |
| supply current with en low (nA) | 100 | 0.29 | 0.22 | 4.75 | power_down |
| wake-up from en rising, worse of mid and fout at vss and at vdd (us) | 100 | 44.4 | 56.0 | 39.4 | power_down |
| supply surge on wake, 100 ns mean above settled, worse of routes off and route_out (uA) | 20 | 0.47 | 0.22 | 1.06 | wake |
| out during that wake, lowest and highest (V) | | 0.885, 0.968 | 0.884, 0.931 | 0.886, 1.044 | wake |
| out leakage with en low (nA) | 1 | 0.017 | 0.011 | 0.613 | power_down |
| test_out leakage with en low and route_out set (nA) | 1 | 0.019 | 0.016 | 0.038 | power_down |
| f0 spread over 0 to 70 C at code 7 (%) | 3 | 0.90 | 1.13 | 0.80 | tempco |
| f0 change from 1.8 V to 1.62 and 1.98 V at 27 C (%) | 1 | 0.16 | 0.16 | 0.16 | tempco |
| f0 shift over the input range, codes 7 and 15, 0 and 70 C (%) | 1 |  | 0.21 |  | headroom |
| output offset over the input range (mV) | 20 | | 1.47 | | headroom |
| OTA gm lag at 100 kHz, larger of the two drawn OTAs (deg) | 1.2 | 1.153 | 1.156 | 1.184 | model |
| output buffer transconductance (uS) | 130 | 147.3 | 142.8 | 151.3 | buffer |
| test path bandwidth into 10 pF (MHz) | 10 | 16.56 | 16.22 | 16.54 | test_buffer |
| largest error of the trim law (%) | 0.3 | 0.217 | 0.216 | 0.204 | dac |
| input switch on-resistance (kohm) | 10 | 2.74 | 6.51 | 1.33 | test_mux |
| test mux off leakage (nA) | 1 | 0.019 | 0.016 | 0.019 | test_mux |
| model f0 against the transistors, worst of codes 0, 7 and 15 (%) | 3 | 0.57 | 0.73 | 0.37 | model |
| model f0 against the transistors at code 7 (%) |  | 0.02 | 0.02 | 0.05 | model |
| model Q at code 7 (transistors) | 0.62 to 0.80 | 0.705 (0.709) | 0.702 (0.704) | 0.710 (0.714) | model |
| model gain against the transistors at 200 kHz (dB) | 0.5 | 0.038 | 0.002 | 0.050 | model |
| model gain against the transistors at 1 MHz (dB) | 2 | 0.16 | 0.50 | 0.08 | model |
| test routes through the co-simulated decoder, failed checks | 0 | 0 | 0 | 0 | routes (decoder RTL) |
| decoder bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | decoder (RTL in Icarus, model) |
| decoder setup and hold slack at slow and fast, 5% derate (ns) | 0 | 9.15, 0.19 | | | flow (routed sky130hd netlist) |
| decoder routing and antenna violations | 0 | 0 | | | flow (routed sky130hd netlist) |

The margins that are thinnest in this run are the trim code at ff_hot, which is 1, the lowest the
row allows, with the in/out path one code away (the row allows one), the OTAs' lag at ff_hot
(1.184 against 1.2 degrees) and the buffer's phase margin at ff_hot (62.1 against 60 degrees).

## Drawn blocks

Each leaf block is drawn by its own Magic script in layout/ (with the shared helpers in
layout/draw.tcl) and signed off in its own configuration of kind analog, which repeats the three
locked corners, runs DRC in the KLayout deck and in Magic, LVS in netgen, C-only extraction and
the lef check on the LEF that Magic writes, and holds one short row on that block alone. Every port
is a pin on the cell's edge, and every via junction has two cuts or more. Sizes are the scripts'
printouts, areas each configuration's area figure.

| cell | size (um) | area (um2) | row of its own configuration | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| pemgmc_core | 173.5 x 113.7 | 19,730 | core Q at code 7, 0.62 to 0.80 | 0.692 | 0.689 | 0.697 |
| pemgmc_trim_dac | 115.3 x 206.0 | 23,758 | tail1 to tail2 ratio error over codes 0, 5, 10, 15, at most 0.5% | 3e-8 | 4e-9 | 6e-9 |
| pemgmc_buffer | 67.8 x 83.9 | 5,684 | transconductance, at least 130 uS | 147.1 | 146.6 | 147.7 |
| pemgmc_test_buffer | 24.2 x 16.5 | 409 | test path bandwidth into 10 pF, at least 10 MHz | 16.60 | 16.26 | 16.58 |
| pemgmc_test_mux | 32.8 x 41.8 | 1,377 | input switch on-resistance, at most 10 kohm | 2.74 | 6.51 | 1.33 |

The blocks take 50,958 um2 together, against about 32,000 um2 in the plan: the DAC's rows of
cascodes, switches, sinks and bias devices over its unit array take as much again as the array, and
the output buffer's 48 pair fingers and its MIM take 2.8 times the plan's estimate. The core's and
the buffer's rows take their bias from the DAC's schematic, and the models configuration runs every
locked row with all five blocks extracted.

The filter core carries each OTA's pair in a p-well pocket under its own pmos rows, so the mirror
diode nodes d1, d2 and d3 carry 11 to 16 fF of wiring, and its sixteen MIM units sit in a 4 x 4
array with C2 in the middle four. The trim DAC draws its 279 units (2/5 um) as one 17 x 17
common-centroid array in a ring of dummies: each unit's twin sits at the point-mirrored place,
tail2 mirrors tail1 across the middle column, and the single units of bit 0 sit next to the
centre. The residual centroid offset against the reference is 0.053 um for tail1 and 0.248 um for
tail2 (0.035 and 0.266 um for the units that code 7 turns on). Its cascodes, trim switches, the two
buffers' tail sinks and the bias rows lie above the array, and the vcasc capacitor beside the pmos
rows. The output buffer's pair is two mirrored ABBA rows of two-finger cells with end dummies, its
nmos cascodes an ABBA row of two-finger cells that share their drain, its pmos mirror one 8 um
finger a side between dummies, and its compensation MIM a unit with a narrow strap (as the core's
units). The test mux draws the in and test_in switches as mirror images about the fin track, so
that the two paths extract to the same on-resistance (2.741 kohm at tt).

![drawn trim DAC](doc/pemgmc_trim_dac_layout.png)

![drawn core](doc/pemgmc_core_layout.png)

The yield run also gives the spread of the trimmed part at 1.62 V and 27 C (`make spread`, or
`tclsh scripts/spread.tcl` on the yield row's run folder; every block extracted, with mismatch):

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| f0 after trim (kHz) | 100.12 | 0.95 | 98.67 | 101.61 |
| Q | 0.705 | 0.025 | 0.645 | 0.766 |
| untrimmed output offset (mV) | 0.68 | 5.35 | -19.27 | 12.20 |

All 200 samples pass. Extraction splits and renames devices, so each sample draws different
mismatch than it did on the schematics.

Each planted fault is a patch that `signoff run` applies to a copy of the project, and each must
turn its row from met to missed:

| fault | slip | caught by |
|---|---|---|
| tests/faults/core_mirror_dummies_on_d1.patch | the drawn OTAs' first mirror dummies tied to d1 in place of vdd | ota_lag (lag of the drawn OTAs) |
| tests/faults/dac_itune_row_on_tail2.patch | one itune row of the DAC's unit array typed with tail2's letter | model_q (the model's Q) |
| tests/faults/dac_iref_switch_on_ubias.patch | the DAC's power-down switch of the iref line drawn with its drain on ubias | power_down_idd |
| tests/faults/decoder_counts_21_bits.patch | decoder accepting a count of 20 or more | logic_bench |
| tests/faults/top_routes_swapped.patch | route_out and route_tune swapped in the top cell | routes |
| tests/faults/core_c2_unit_off_fout.patch | one C2 unit's strap of the drawn core stopping short of the fout line | lvs of the core configuration |
| tests/faults/ota_long_mirror.patch | OTA schematic's mirrors four times longer, layout unchanged | lvs of the core configuration |
| tests/faults/trim_dac_unit_on_wrong_bit.patch | one unit of tail1's bit 3 drawn with its drain on bit 2 | dac_tail_ratio of the DAC configuration |
| tests/faults/buffer_pair_finger_on_x2.patch | one pair cell of the buffer with its drain on x2 | lvs of the buffer configuration |
| tests/faults/test_buffer_switch_gate_on_inp.patch | the test buffer's enable switch gated from inp | lvs of the test buffer configuration |
| tests/faults/test_mux_in_pmos_gate_on_route_in_b.patch | the in switch's pmos gated from route_in_b | lvs of the test mux configuration |

The crossings of the specification's ranges that the three corners leave out are run outside CI
by `make crossings`, and their table is kept in doc/crossings.rst.

## Temperature tracking

The integrator time constant is tau = 2*C*UT/(kappa*Ib). Because the DAC copies a PTAT reference,
Ib rises with UT and tau stays nearly flat. The tempco bench shows this at code 7, typical process
and 1.8 V, in one run that repeats the sweep with the reference held flat (every block extracted, run of
revision 4c54715):

| reference | f0 at 0 C (kHz) | f0 at 27 C (kHz) | f0 at 70 C (kHz) | spread (%) |
|---|---|---|---|---|
| 1 uA PTAT | 100.51 | 100.96 | 101.42 | 0.90 |
| 1 uA flat | 110.17 | 100.96 | 89.18 | 20.8 |

The remaining 0.9% comes from kappa of the input pairs and the mirrors' residual slope, within
the 3% project row.

## Test mode and model

The test-mode decoder (rtl/pemgmc_test_decoder.sv) takes a 20-bit frame on test_data, MSB first on
rising test_clk: the 16-bit key 0xB62D, then bit 3 at 0 and the routes route_tune, route_out and
route_in. The first rising test_clk with test_load high evaluates a frame of exactly 20 bits, and
any other frame, or rst_n low, returns to normal mode. The top cell spice/pemgmc_top.spice has the
macro's pins and runs the decoder RTL in d_cosim beside the transistors. The trim procedure with
its reject rules and waits, the modes, the frames and the timing are in doc/datasheet.rst.

The real-number model (model/pemgmc_model.sv) has the same pins. Each OTA is Ib*tanh(gm/Ib*dv) with
Ib = Iu*(36 + code), lagged by one pole that gives its measured phase at 100 kHz, into its node
capacitance, fin reaches fout through the first pair's bridge capacitance behind the pole of ota1's tail capacitor, and the buffer is a
gain and a pole. The model bench sets every parameter from block runs at the corner (each OTA's gm
in magnitude and phase, the node capacitance of the extracted core, the bridge, the tail current
of each code, the buffer's lag and the offset) and writes the set to its run folder. Its defaults
are the tt set. The model holds its routes off until rst_n is released, and an unknown route or en
makes out NaN with an error. Records too long for CI go through the model and are kept in
doc/model_records.rst.

## Use

The kit is taken from `PDK_ROOT` (sky130A) and OpenROAD-flow-scripts from `FLOW_HOME`. ngspice,
xschem, Magic, netgen, KLayout, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD and `signoff` must
be on `PATH`. They come with the machine, as the kit does.

```
make         # netlists from xschem, then the whole macro at tt, printing its figures
make test    # what CI runs: netlists, layout, measurement tests, then signoff run on each configuration
```

Longer records are `make` targets outside CI: `make layout_png` redraws each block's layout picture,
`make spread` runs the 200 mismatch samples and prints their spread, `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges, `make model_thd`,
`make model_step` and `make model_search` write the model's records into doc/model_records.rst,
`make plots` draws the datasheet's curves under doc/plots/ from a whole sign-off run's records
(with Debian's gnuplot), `make records` writes the output buffer's saturation margins and the
tester's settling times into build/records, and `make flow` takes the decoder through the flow
into build/flow.

`make test` took 20 minutes 10 seconds of wall time and 102 CPU-minutes on 8 cores (revision
4c54715, through `.ci/run` on a clean clone with an empty HOME). The models configuration spent
746 s on its rows and 347 s on its five planted faults, 18.2 minutes in all, and the five block
configurations 63 s together (core 11 s, trim DAC 21 s, output buffer 11 s, test buffer 10 s, test
mux 10 s). The same run on revision 34e481c, whose circuits and figures are identical, took 23
minutes 42 seconds and 120 CPU-minutes, with the models configuration at 21.6 minutes (833 s of
rows, 462 s of faults), so that configuration sits at its 20 minute budget and passes it on a
slower run. The yield row's trim search halves the codes in one ngspice, four or five crossings a
path, and a mismatch sample searches only the tester's path, whose code alone decides its pass.
Every operating point starts from the bias levels at tt (`.nodeset` in spice/pemgmc.spice and the
block benches), which spares it gmin stepping.
`.ci/run` installs what the build needs and calls `make test`.

`signoff` is the sign-off tool that this project needs. It runs every bench at the corners of the
specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints first.

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells: pemgmc_ota, pemgmc_trim_dac, pemgmc_buffer, pemgmc_test_buffer, pemgmc_test_mux |
| spice/ | pemgmc_core, the analog macro pemgmc and the top cell pemgmc_top, hand-written SPICE |
| layout/ | one Magic Tcl script a drawn block (pemgmc_core, pemgmc_trim_dac, pemgmc_buffer, pemgmc_test_buffer, pemgmc_test_mux), each writing its GDS and LEF into build/layout, and the drawing helpers they share |
| rtl/ | the test-mode decoder, SystemVerilog |
| model/ | the real-number model of the macro, SystemVerilog |
| flow/ | the decoder's configuration, constraints and script for the stock sky130hd flow |
| scripts/ | spread of the yield row's samples, the model's records, the datasheet's curves and the layout pictures |
| crossings/ | configuration with the crossing corners, for `make crossings` |
| records/ | configuration and decks of the records outside CI, for `make records` |
| benches/ | ngspice decks, the trim search, the model bench, the decoder's testbenches and their post-processing |
| lib/ | measurement code (wrdata reader, crossings, tone fits and phasors, THD, step response), the trim choice and the model's parameter fits |
| tests/ | tests of the measurement code and planted faults |
| signoff/ | sign-off configurations (the macro's models run and one analog run for each drawn block), locked limits and the pending list |
| doc/ | datasheet, model records, design review table, design failures, crossings, curves and the layout pictures |
