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
OTAs' excess phase, which brings Q from 0.667 to about 0.72. The trim law is Ib = Iu*(36 + code),
with Iu = iref/99 so that the typical corner trims to code 7.

Each OTA is a wide-output-range amplifier with an nfet_01v8 input pair in weak inversion and
low-voltage cascoded pmos and nmos mirrors. The cascodes hold both halves of every mirror at the
same drain voltage, so the mirror gain no longer follows the supply, and the regular-Vt pair keeps
gm*UT/Ib nearly flat from 0 to 70 C, so the PTAT tail current holds tau steady. The cascode gates
(vcp, vcn) come from two diodes in the trim DAC fed by its own units. The output buffer is a
cascoded follower with a loop gain near 1,000, which keeps the path's DC gain within 0.2% of unity.

## Results

The figures below come from one whole `signoff run` of each configuration on this revision. The
filter core (`pemgmc_core`) is simulated as drawn and extracted by Magic (capacitance only); the
trim DAC, both buffers and the test mux are simulated from their schematics. Rows without mismatch
except the yield row.

| figure | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| f0 after trim (kHz), worse of track and hold | 96 to 104 | 100.68 | 98.30 | 101.32 | trim | extracted core |
| f0 with the sampler in track, in hold (kHz) | | 100.00, 100.68 | 98.30, 98.97 | 100.67, 101.32 | trim | extracted core |
| Q, worse of track and hold | 0.62 to 0.80 | 0.721 | 0.715 | 0.727 | trim | extracted core |
| trim code (tester, in/out) | 1 to 14 | 7, 7 | 12, 12 | 2, 2 | trim | extracted core |
| tester path lag at 100 kHz (deg) | 0.6 | 0.406 | 0.393 | 0.422 | trim | extracted core |
| DC gain error out/in at 1 kHz (%) | 1 | 0.128 | 0.167 | 0.112 | trim | extracted core |
| yield at 1.62 V, 200 samples | 0.97 | 0.995 | | | trim | extracted core, with mismatch |
| THD, 100 mVpp at 20 kHz, harmonics 2 to 15 (dB) | -40 | -46.70 | -48.03 | -47.14 | thd | extracted core |
| sampler kick at fs - f, fs + f (dBc) | | -50.5, -49.3 | -52.0, -51.1 | -50.9, -49.7 | thd | extracted core |
| output noise, 10 Hz to 1 MHz (uVrms) | 400 | 117.0 | 107.6 | 131.0 | noise | extracted core |
| supply current (uA) | 20 at tt | 12.40 | | | idd | extracted core |
| PSRR at 1 MHz (dB, stretch) | 30 | 51.7 | 52.5 | 50.6 | psrr | extracted core |
| gain at 10 kHz into the sampler (dB) | -0.5 to 0.5 | -0.042 | -0.042 | -0.038 | top | extracted core |
| gain at 1 MHz into the sampler (dB) | -30 | -46.5 | -49.8 | -43.0 | top | extracted core |
| output buffer phase margin, worse of track and hold (deg) | 60 | 66.5 | 68.1 | 64.5 | stab | extracted core |
| test buffer phase margin (deg) | 60 | 102.9 | 103.6 | 102.0 | stab | extracted core |
| start-up settling (us) | 100 | 39.1 | 47.6 | 31.4 | startup | extracted core |
| f0 spread over 0 to 70 C at code 7 (%) | 3 | 1.80 | 1.92 | 1.61 | tempco | extracted core |
| f0 change from 1.8 V to 1.62 and 1.98 V at 27 C (%) | 1 | 0.18 | 0.19 | 0.18 | tempco | extracted core |
| f0 shift over the input range, codes 7 and 15, 0 and 70 C (%) | 2 | | 1.90 | | headroom | extracted core |
| output offset over the input range (mV) | 20 | | 1.80 | | headroom | extracted core |
| OTA gm lag at 100 kHz (deg) | 1.2 | 1.08 | 1.08 | 1.11 | ota | schematic |
| output buffer transconductance (uS) | 130 | 135.0 | 133.6 | 136.2 | buffer | schematic |
| test path bandwidth into 10 pF (MHz) | 10 | 16.70 | 16.36 | 16.67 | test_buffer | schematic |
| largest error of the trim law (%) | 0.3 | 0.189 | 0.187 | 0.180 | dac | schematic |
| input switch on-resistance (kohm) | 10 | 2.88 | 6.63 | 1.39 | test_mux | schematic |
| core Q at code 7, tails from the DAC | 0.62 to 0.80 | 0.705 | 0.700 | 0.712 | core | extracted core |
| model f0 against the transistors, worst of codes 0, 7 and 15 (%) | 3 | 0.71 | 0.84 | 0.50 | model | model against extracted core |
| model f0 against the transistors at code 7 (%) | | 0.10 | 0.10 | 0.12 | model | model against extracted core |
| model Q at code 7 (transistors) | 0.62 to 0.80 | 0.720 (0.721) | 0.714 (0.714) | 0.728 (0.729) | model | model against extracted core |
| test routes through the co-simulated decoder, failed checks | 0 | 0 | 0 | 0 | routes | extracted core, decoder RTL |
| decoder bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | decoder | RTL in Icarus |
| decoder setup and hold slack at slow and fast, 5% derate (ns) | 0 | 9.15, 0.19 | | | flow | routed sky130hd netlist |
| decoder routing and antenna violations | 0 | 0 | | | flow | routed sky130hd netlist |

The drawn core measures 156 x 115 um (18,045 um2), with zero DRC errors in the KLayout deck and in
Magic, and its extracted netlist matches the schematic in netgen. The sixteen MIM units sit in a
4 x 4 array with C2 in the middle four, and the centroid of C1 lies 2.1 um from that of C2.

![drawn core](doc/pemgmc_core_layout.png)

The yield run also gives the spread of the trimmed part at 1.62 V and 27 C (`make spread`, or
`tclsh scripts/spread.tcl` on the yield row's run folder; extracted core, with mismatch):

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| f0 after trim (kHz) | 100.10 | 0.93 | 98.61 | 101.75 |
| Q | 0.722 | 0.027 | 0.641 | 0.817 |
| untrimmed output offset (mV) | -0.31 | 5.60 | -15.08 | 14.13 |

199 of 200 samples pass. The one miss (sample 116) has Q = 0.817.

Each planted fault is a patch that `signoff run` applies to a copy of the project, and each must
turn its row from met to missed:

| fault | slip | caught by |
|---|---|---|
| tests/faults/ota_long_mirror.patch | OTA mirrors four times longer | ota_lag |
| tests/faults/dac_tail2_short_array.patch | trim DAC's tail2 array indexed [18:2] in place of [36:2] | model_q (the model's Q) |
| tests/faults/core_c2_unit_off_fout.patch | one C2 unit of the drawn core not joined to fout | lvs of the core configuration |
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
| 1 uA PTAT | 99.14 | 100.00 | 100.94 | 1.80 |
| 1 uA flat | 108.37 | 100.00 | 88.88 | 19.5 |

The remaining 1.8% comes from kappa of the input pairs and the mirrors' residual slope, within
the 3% project row.

## Test mode and model

The test-mode decoder (rtl/pemgmc_test_decoder.sv) takes a 20-bit frame on test_data, MSB first on
rising test_clk: the 16-bit key 0xB62D, then bit 3 at 0 and the routes route_tune, route_out and
route_in. The first rising test_clk with test_load high evaluates a frame of exactly 20 bits, and
any other frame, or rst_n low, returns to normal mode. The top cell spice/pemgmc_top.spice has the
macro's pins and runs the decoder RTL in d_cosim beside the transistors. The trim procedure, the
frames and the timing are in doc/datasheet.rst.

The real-number model (model/pemgmc_model.sv) has the same pins. Each OTA is Ib*tanh(gm/Ib*dv) with
Ib = Iu*(36 + code), lagged by one pole that gives its measured phase at 100 kHz, into its node
capacitance, and the buffer is a gain and a pole. The model bench sets every parameter from block
runs at the corner (each OTA's gm in magnitude and phase, the node capacitance of the extracted
core, the tail current of each code, the buffer's lag and the offset) and writes the set to its run
folder. Its defaults are the tt set. Records too long for CI go through the model and are kept in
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
(with Debian's gnuplot), and `make flow` takes the decoder through the flow into build/flow.

`make` took 1 minute 46 seconds on 8 cores. `make test` took 22 minutes 18 seconds, 23 minutes
57 seconds and 19 minutes 19 seconds of wall time in three runs on 8 cores, each through `.ci/run`
on a clean clone with an empty HOME, most of it the 200-sample yield row, the trim DAC bench and the five planted faults.
`.ci/run` installs what the build needs and calls `make test`.

`signoff` is the sign-off tool that this project needs. It runs every bench at the corners of the
specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints first.

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells: pemgmc_ota, pemgmc_trim_dac, pemgmc_buffer, pemgmc_test_buffer, pemgmc_test_mux |
| spice/ | pemgmc_core, the analog macro pemgmc and the top cell pemgmc_top, hand-written SPICE |
| layout/ | Magic Tcl script that draws pemgmc_core |
| rtl/ | the test-mode decoder, SystemVerilog |
| model/ | the real-number model of the macro, SystemVerilog |
| flow/ | the decoder's configuration, constraints and script for the stock sky130hd flow |
| scripts/ | spread of the yield row's samples, the model's records and the datasheet's curves |
| crossings/ | configuration with the crossing corners, for `make crossings` |
| benches/ | ngspice decks, the trim search, the model bench, the decoder's testbenches and their post-processing |
| lib/ | measurement code (wrdata reader, crossings, tone fits and phasors, THD, step response), the trim choice and the model's parameter fits |
| tests/ | tests of the measurement code and planted faults |
| signoff/ | sign-off configurations (the macro's models run and the drawn core's analog run), locked limits and the pending list |
| doc/ | datasheet, model records, design review table, design failures, crossings, curves and the layout picture |
