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
OTAs' excess phase, which brings Q from 0.667 to about 0.71. The trim law is Ib = Iu*(36 + code)
with the typical corner on code 7.

## Results

Figures come from the schematic netlists (no layout is extracted yet), in one whole
`signoff run signoff/pemgmc.toml` of this revision, without mismatch except the yield row.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| f0 after trim (kHz) | 96 to 104 | 100.34 | **94.76** | **105.96** | trim |
| Q | 0.62 to 0.80 | 0.704 | 0.697 | 0.710 | trim |
| trim code (tester, in/out) | 1 to 14 | 7, 7 | 14, 14 | 1, 1 | trim |
| tester path lag at 100 kHz (deg) | 0.6 | 0.476 | 0.469 | 0.488 | trim |
| yield at 1.62 V, 200 samples | 0.97 | **0.965** | | | trim |
| THD, 100 mVpp at 20 kHz (dB) | -40 | -48.17 | -48.74 | -48.81 | thd |
| output noise, 10 Hz to 1 MHz (uVrms) | 400 | 112.4 | 101.4 | 127.6 | noise |
| supply current (uA) | 20 at tt | 11.79 | | | idd |
| PSRR at 1 MHz (dB, stretch) | 30 | 33.2 | 33.5 | 32.6 | psrr |
| gain at 10 kHz into the sampler (dB) | -0.5 to 0.5 | -0.305 | -0.335 | -0.289 | top |
| gain at 1 MHz into the sampler (dB) | -30 | -47.1 | -53.4 | -41.9 | top |
| output buffer phase margin (deg) | 60 | 74.4 | 75.6 | 73.2 | stab |
| test buffer phase margin (deg) | 60 | 102.9 | 103.7 | 102.0 | stab |
| start-up settling (us) | 100 | 36.7 | 45.1 | 29.1 | startup |
| OTA gm lag at 100 kHz (deg) | 1.2 | 1.00 | 1.04 | 0.97 | ota |
| f0 spread over 0 to 70 C at code 7 (%) | 3 | **4.83** | **5.97** | **3.93** | tempco |

Bold figures miss their limit and stand in `signoff/pending` with their cause. The model, the
test-mode decoder, its flow and the drawn core are not built yet.

## Temperature tracking

The integrator time constant is tau = 2*C*UT/(kappa*Ib). Because the DAC copies a PTAT reference,
Ib rises with UT and tau stays nearly flat. The tempco bench shows this at the tt code, typical
process and 1.8 V, in one run that repeats the sweep with the reference held flat (schematic):

| reference | f0 at 0 C (kHz) | f0 at 27 C (kHz) | f0 at 70 C (kHz) | spread (%) |
|---|---|---|---|---|
| 1 uA PTAT | 98.04 | 100.35 | 102.89 | 4.83 |
| 1 uA flat | 106.32 | 100.35 | 91.47 | 14.8 |

The remaining 4.83% comes from kappa of the lvt input pairs, which rises with temperature. It is
still above the 3% project row.

## Use

The kit is taken from `PDK_ROOT` (sky130A). ngspice, xschem and `signoff` must be on `PATH`.

```
make         # netlists from xschem, then the whole macro at tt, printing its figures
make test    # what CI runs: netlists, measurement tests, then signoff run on each configuration
```

`make` took 1 minute 27 seconds on 8 cores. `make test` took 13 minutes 58 seconds of wall time
on 8 cores, run through `.ci/run` on a clean clone with an empty HOME, most of it the 200-sample
yield row. `.ci/run` installs what the build needs and calls `make test`.

`signoff` is the sign-off tool that this project needs. It runs every bench at the corners of the
specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints first.

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells: pemgmc_ota, pemgmc_trim_dac, pemgmc_buffer, pemgmc_test_buffer, pemgmc_test_mux |
| spice/ | pemgmc_core and the analog macro pemgmc, hand-written SPICE |
| scripts/trim_dac_schematic.tcl | generator of xschem/pemgmc_trim_dac.sch, which is committed beside it |
| benches/ | ngspice decks, the trim search and their post-processing |
| lib/ | measurement code (wrdata reader, crossings, tone fits, THD) and the trim choice |
| tests/ | tests of the measurement code and planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design failures |
