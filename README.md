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
its own units. The output buffer is a cascoded follower with a loop gain of 633 to 715 (buffer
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

The figures below come from `bash .ci/run` on a clean clone of revision 9c9c0ff, which runs
`signoff run` on both configurations (SIGNOFF PASS on each). The filter core (`pemgmc_core`) is
simulated as drawn and extracted by Magic (capacitance only); the trim DAC, both buffers and the
test mux are simulated from their schematics. Rows without mismatch except the yield row.

| figure | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| f0 after trim (kHz), worse of track and hold | 96 to 104 | 101.64 | 99.42 | 102.15 | trim | extracted core |
| f0 with the sampler in track, in hold (kHz) |  | 101.03, 101.64 | 99.42, 100.03 | 101.56, 102.15 | trim | extracted core |
| Q, worse of track and hold | 0.62 to 0.80 | 0.703 | 0.701 | 0.712 | trim | extracted core |
| trim code (tester, in/out) | 1 to 14 | 7, 7 | 12, 12 | 2, 2 | trim | extracted core |
| tester path lag at 100 kHz (deg) | 0.6 | 0.487 | 0.454 | 0.524 | trim | extracted core |
| DC gain error out/in at 1 kHz (%) | 1 | 0.181 | 0.231 | 0.155 | trim | extracted core |
| yield at 1.62 V, 200 samples | 0.97 | 1.000 |  |  | trim | extracted core, with mismatch |
| THD, 100 mVpp at 20 kHz, harmonics 2 to 15 (dB) | -40 | -44.55 | -43.35 | -46.26 | thd | extracted core |
| sampler kick at fs - f, fs + f (dBc) | | -51.7, -50.5 | -53.1, -52.2 | -52.1, -50.9 | thd | extracted core |
| output noise, 10 Hz to 1 MHz (uVrms) | 400 | 120.2 | 110.3 | 134.9 | noise | extracted core |
| supply current (uA) | 20 at tt | 14.15 |  |  | idd | extracted core |
| PSRR at 1 MHz (dB, stretch) | 30 | 47.7 | 48.2 | 46.6 | psrr | extracted core |
| gain at 10 kHz into the sampler (dB) | -0.5 to 0.5 | -0.045 | -0.047 | -0.040 | top | extracted core |
| gain at 1 MHz into the sampler (dB) | -30 | -43.9 | -45.8 | -41.8 | top | extracted core |
| gain at 3 MHz into the sampler in track (dB) | -55 | -59.8 | -61.0 | -58.1 | top | extracted core |
| gain at 10 MHz into the sampler in track (dB) | -55 | -67.7 | -65.8 | -65.3 | top | extracted core |
| output buffer phase margin, worse of track and hold (deg) | 60 | 65.4 | 67.2 | 63.5 | stab | extracted core |
| test buffer phase margin (deg) | 60 | 101.7 | 102.4 | 100.9 | stab | extracted core |
| start-up settling (us) | 100 | 40.9 | 50.5 | 32.5 | startup | extracted core |
| supply current with en low (nA) | 100 | 0.14 | 0.08 | 4.50 | power_down | extracted core |
| wake-up from en rising, worse of mid and fout at vss and at vdd (us) | 100 | 45.0 | 58.5 | 39.7 | power_down | extracted core |
| supply surge on wake, 100 ns mean above settled, worse of routes off and route_out (uA) | 20 | 0.95 | 0.22 | 2.04 | wake | extracted core |
| out during that wake, lowest and highest (V) | | 0.883, 0.981 | 0.884, 0.936 | 0.885, 1.003 | wake | extracted core |
| out leakage with en low (nA) | 1 | 0.004 | 0.002 | 0.663 | power_down | extracted core |
| test_out leakage with en low and route_out set (nA) | 1 | 0.002 | 0.002 | 0.038 | power_down | extracted core |
| f0 spread over 0 to 70 C at code 7 (%) | 3 | 1.02 | 1.12 | 0.83 | tempco | extracted core |
| f0 change from 1.8 V to 1.62 and 1.98 V at 27 C (%) | 1 | 0.16 | 0.16 | 0.16 | tempco | extracted core |
| f0 shift over the input range, codes 7 and 15, 0 and 70 C (%) | 1 |  | 0.20 |  | headroom | extracted core |
| output offset over the input range (mV) | 20 | | 1.75 | | headroom | extracted core |
| OTA gm lag at 100 kHz, larger of the two drawn OTAs (deg) | 1.2 | 1.153 | 1.157 | 1.184 | model | extracted core |
| output buffer transconductance (uS) | 130 | 150.3 | 163.7 | 139.2 | buffer | schematic |
| test path bandwidth into 10 pF (MHz) | 10 | 16.69 | 16.35 | 16.66 | test_buffer | schematic |
| largest error of the trim law (%) | 0.3 | 0.189 | 0.187 | 0.180 | dac | schematic |
| input switch on-resistance (kohm) | 10 | 2.88 | 6.63 | 1.39 | test_mux | schematic |
| core Q at code 7, tails from the DAC | 0.62 to 0.80 | 0.692 | 0.689 | 0.697 | core | extracted core |
| model f0 against the transistors, worst of codes 0, 7 and 15 (%) | 3 | 0.54 | 0.70 | 0.35 | model | model against extracted core |
| model f0 against the transistors at code 7 (%) |  | 0.03 | 0.02 | 0.05 | model | model against extracted core |
| model Q at code 7 (transistors) | 0.62 to 0.80 | 0.704 (0.708) | 0.700 (0.703) | 0.710 (0.714) | model | model against extracted core |
| model gain against the transistors at 200 kHz (dB) | 0.5 | 0.034 | 0.003 | 0.049 | model | model against extracted core |
| model gain against the transistors at 1 MHz (dB) | 2 | 0.15 | 0.46 | 0.09 | model | model against extracted core |
| test routes through the co-simulated decoder, failed checks | 0 | 0 | 0 | 0 | routes | extracted core, decoder RTL |
| decoder bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | decoder | RTL in Icarus, model |
| decoder setup and hold slack at slow and fast, 5% derate (ns) | 0 | 9.15, 0.19 | | | flow | routed sky130hd netlist |
| decoder routing and antenna violations | 0 | 0 | | | flow | routed sky130hd netlist |

The drawn core measures 173.5 x 113.7 um (19,730 um2, the layout script's printout and the core
configuration's area figure), with zero DRC errors in the KLayout deck and in Magic, and its
extracted netlist matches the schematic in netgen. Every port is a pin on the cell's edge, and
Magic writes the abstract view (LEF) beside the GDS, which signoff's lef check judges. Each OTA's
pocket sits under its own pmos rows, so the mirror diode nodes carry 11 to 16 fF of wiring. The
sixteen MIM units sit in a 4 x 4 array with C2 in the middle four, and ota1's 2 pF tail capacitor
lies under ota1. Each unit's top plate is contacted through a strip of mimcapcontact under a
narrow metal4 strap, so that a lone unit extracts within 0.60% of the kit's device.

![drawn core](doc/pemgmc_core_layout.png)

The yield run also gives the spread of the trimmed part at 1.62 V and 27 C (`make spread`, or
`tclsh scripts/spread.tcl` on the yield row's run folder; extracted core, with mismatch):

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| f0 after trim (kHz) | 100.26 | 0.89 | 98.67 | 101.59 |
| Q | 0.706 | 0.027 | 0.636 | 0.781 |
| untrimmed output offset (mV) | -0.59 | 6.13 | -19.13 | 15.48 |

All 200 samples pass. The drawn OTAs' devices are split and renamed by extraction, so each sample
draws different mismatch than it did on the earlier drawing.

Each planted fault is a patch that `signoff run` applies to a copy of the project, and each must
turn its row from met to missed:

| fault | slip | caught by |
|---|---|---|
| tests/faults/core_mirror_dummies_on_d1.patch | the drawn OTAs' first mirror dummies tied to d1 in place of vdd | ota_lag (lag of the drawn OTAs) |
| tests/faults/ota_long_mirror.patch | OTA schematic's mirrors four times longer, layout unchanged | lvs of the core configuration |
| tests/faults/dac_tail2_short_array.patch | trim DAC's tail2 array indexed [18:2] in place of [36:2] | model_q (the model's Q) |
| tests/faults/dac_iref_switch_missing.patch | trim DAC without the switch that grounds the iref line in power-down | power_down_idd |
| tests/faults/core_c2_unit_off_fout.patch | one C2 unit's strap of the drawn core stopping short of the fout line | lvs of the core configuration |
| tests/faults/decoder_counts_21_bits.patch | decoder accepting a count of 20 or more | logic_bench |
| tests/faults/top_routes_swapped.patch | route_out and route_tune swapped in the top cell | routes |

The crossings of the specification's ranges that the three corners leave out are run outside CI
by `make crossings`, and their table is kept in doc/crossings.rst.

## Temperature tracking

The integrator time constant is tau = 2*C*UT/(kappa*Ib). Because the DAC copies a PTAT reference,
Ib rises with UT and tau stays nearly flat. The tempco bench shows this at code 7, typical process
and 1.8 V, in one run that repeats the sweep with the reference held flat (extracted core):

| reference | f0 at 0 C (kHz) | f0 at 27 C (kHz) | f0 at 70 C (kHz) | spread (%) |
|---|---|---|---|---|
| 1 uA PTAT | 99.56 | 100.10 | 100.59 | 1.03 |
| 1 uA flat | 108.92 | 100.10 | 88.48 | 20.4 |

The remaining 1.0% comes from kappa of the input pairs and the mirrors' residual slope, within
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

Longer records are `make` targets outside CI: `make layout_png` redraws the layout picture,
`make spread` runs the 200 mismatch samples and prints their spread, `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges, `make model_thd`,
`make model_step` and `make model_search` write the model's records into doc/model_records.rst,
`make plots` draws the datasheet's curves under doc/plots/ from a whole sign-off run's records
(with Debian's gnuplot), `make records` writes the output buffer's saturation margins and the
tester's settling times into build/records, and `make flow` takes the decoder through the flow
into build/flow.

`make test` took 10 minutes 9 seconds of wall time and 55 CPU-minutes on 8 cores (revision
9c9c0ff, through `.ci/run` on a clean clone with an empty HOME). The models configuration spent
376 s on its rows and 170 s on its five planted faults, and the core configuration about 11 s (the
sum of its checks' own times). The yield row's trim search halves the codes in one ngspice, four
or five crossings a path in place of sixteen, which cut one yield sample from about 21 s to 6 s.
`.ci/run` installs what the build needs and calls `make test`.

`signoff` is the sign-off tool that this project needs. It runs every bench at the corners of the
specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints first.

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells: pemgmc_ota, pemgmc_trim_dac, pemgmc_buffer, pemgmc_test_buffer, pemgmc_test_mux |
| spice/ | pemgmc_core, the analog macro pemgmc and the top cell pemgmc_top, hand-written SPICE |
| layout/ | Magic Tcl script that draws pemgmc_core and writes its LEF, and its drawing helpers |
| rtl/ | the test-mode decoder, SystemVerilog |
| model/ | the real-number model of the macro, SystemVerilog |
| flow/ | the decoder's configuration, constraints and script for the stock sky130hd flow |
| scripts/ | spread of the yield row's samples, the model's records and the datasheet's curves |
| crossings/ | configuration with the crossing corners, for `make crossings` |
| records/ | configuration and decks of the records outside CI, for `make records` |
| benches/ | ngspice decks, the trim search, the model bench, the decoder's testbenches and their post-processing |
| lib/ | measurement code (wrdata reader, crossings, tone fits and phasors, THD, step response), the trim choice and the model's parameter fits |
| tests/ | tests of the measurement code and planted faults |
| signoff/ | sign-off configurations (the macro's models run and the drawn core's analog run), locked limits and the pending list |
| doc/ | datasheet, model records, design review table, design failures, crossings, curves and the layout picture |
