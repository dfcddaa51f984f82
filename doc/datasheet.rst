pemgmc datasheet
================

pemgmc is a second-order gm-C low-pass filter hard macro in SKY130 1.8 V devices. It holds a
100 kHz Butterworth corner after a one-time trim, and cleans the current-sense and rail-monitor
signals of a power-management chip ahead of the 2 pF, 200 kS/s sampler of its housekeeping ADC.

Description
-----------

The filter core contains two follower-integrators. The first OTA integrates fin - fout onto C1
(node mid, nine 1.25 pF MIM units) and the second integrates mid - fout onto C2 (node fout, four
units)::

    H(s) = 1 / (1 + s*tau1 + s^2*tau1*tau2),   tau_i = C_i/gm,   gm = kappa*Ib/(2*UT)

The corner is therefore f0 = gm/(2*pi*sqrt(C1*C2)), and Q = sqrt(C2/C1) is 0.667 from the
capacitor ratio alone. The excess phase of the OTAs raises Q to 0.701 to 0.712 after trim. Each
OTA is a wide-output-range amplifier with an nfet_01v8 input pair in weak inversion, in a p-well
of its own whose body is tied to the pair's tail, and low-voltage cascoded mirrors, which keep its
current gain independent of the supply. A 2 pF MIM on the first OTA's tail holds the tail still
above 1 MHz, so that the input pair's gate capacitance no longer carries fin past the filter to
fout, and the attenuation keeps falling to 10 MHz, where a power-management chip's switching
ripple lies.

The trim DAC copies the 1 uA PTAT reference into both tails as Ib = Iu*(36 + code), with
Iu = iref/99, so that a typical part trims to code 7 and one code moves f0 by 1.89 to 2.63%.
Because Ib rises with UT, tau and f0 stay nearly flat over temperature. A cascoded follower with a
loop gain of 675 to 717 buffers fout onto out. For production test, the test-mode decoder sets a
mux that feeds the filter from test_in in place of in, and that routes either the output (through
the test buffer) or the DAC's tuning current to test_out. With en low every current of the macro
is zero, out and test_out are high impedance, and the decoder keeps its routes.

::

                      +----------+  fin   +----------------------+  fout  +--------+
     in ------------->|          |------->| pemgmc_core          |------->| buffer |---+---> out
     test_in -------->| test mux |        |  ota1 + C1 (9 units) |        +--------+   |   (ADC sampler,
     test_out <-------|          |        |  ota2 + C2 (4 units) |            ^        |    2 pF, 200 kS/s)
                      +----------+        +----------------------+            |        |
                        ^  ^   ^              ^ tail1      ^ tail2            | bias   |
                        |  |   |          +---+------------+------------------+        |
                        |  |   +----------|      trim DAC       |<-- iref, trim[3:0], en
                        |  |   itune      +---------------------+                      |
                        |  |              +-------------+                              |
                        |  +--------------| test buffer |<-----------------------------+
                        |   tbuf          +-------------+
                        +-- route_in, route_out, route_tune (from the test-mode decoder)

The figures of this datasheet come from ``bash .ci/run`` on a clean clone of revision 4c54715,
which runs ``signoff run`` on the models configuration (signoff/pemgmc.toml) and on the
configuration of each drawn block. In that run every block of the macro (filter core, trim DAC,
output buffer, test buffer and test mux) is simulated as drawn and extracted by Magic (capacitance
only). A figure from another run names that run.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 46 30

   * - pin
     - direction
     - description
     - levels
   * - vdd
     - supply
     - positive supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
     - 0 V
   * - in
     - input
     - filter input in normal mode
     - 0.9 V common mode, 0.75 to 1.20 V including the signal
   * - out
     - output
     - buffered filter output to the ADC sampler, high impedance with en low
     - follows in, 0.9 V common mode. With en low it leaks at most 0.62 nA held at 0.5 or 1.3 V
   * - iref
     - input
     - PTAT reference current, sunk by the macro. Grounded through a switch while en is low
     - 1 uA at 27 C. The pin sits at 0.40 to 0.50 V, so the reference must hold its current up to
       0.55 V. Without a reference current the macro draws 0.42 to 5.75 nA and out and test_out
       are not driven
   * - trim0 to trim3
     - input
     - static trim code from the chip's trim register (trim0 is the LSB)
     - CMOS, vss to vdd
   * - en
     - input
     - power-down, active low. The bias chain restarts from iref on en rising, and out is usable 60 us later
     - CMOS, vss to vdd
   * - test_clk
     - input
     - serial test clock
     - CMOS, 20 MHz at most
   * - test_data
     - input
     - serial frame data, sampled on rising test_clk
     - CMOS
   * - test_load
     - input
     - evaluates the frame on the first rising test_clk while high
     - CMOS
   * - rst_n
     - input
     - asynchronous reset of the decoder to normal mode, active low
     - CMOS, low for at least 10 ns
   * - test_in
     - input
     - tester input, replaces in under route_in
     - as in
   * - test_out
     - output
     - out through the test buffer under route_out, the tuning current under route_tune, high
       impedance otherwise and with en low
     - out less 0.47 to 0.58 V (source follower, small-signal gain 0.86 to 0.88) under route_out,
       held at 0.9 V by the tester under route_tune. Off, it leaks at most 0.04 nA held at 0.5 or
       1.3 V

The iref range is the dac bench's pin voltage at 1 uA (0.454, 0.496 and 0.399 V at tt, ss_cold and
ff_hot) with a 50 mV margin. The test_out levels are the routes bench's (test_out against out
before the step, and the step's gain) and the test buffer bench's level shift. The leakage figures
are the power-down bench's, with en low and route_out left set. The rst_n pulse covers the slow
library's minimum pulse width at the reset pin of the decoder's flip-flops (under 3 ns at the
pin's 1.5 ns transition limit) and the 10 ns bound on the reset net's delay.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 16 16

   * - mode
     - set by
     - supply current, iref excluded
     - out
     - test_out
     - iref pin
   * - normal
     - en high, no route
     - 14.45, 13.03, 16.62 uA
     - filter output of in
     - high impedance
     - 0.454, 0.496, 0.399 V
   * - trim search
     - en high, route_in and route_out
     - 54.8, 49.4, 63.1 uA
     - filter output of test_in
     - out through the test buffer
     - as normal
   * - tuning current
     - en high, route_tune
     - 14.06, 12.50, 16.33 uA
     - filter output of in
     - sinks (36 + code)*iref/99
     - as normal
   * - power-down
     - en low, routes kept
     - 0.29, 0.22, 4.75 nA
     - high impedance
     - high impedance
     - grounded, 1.1, 1.0, 1.2 mV with the reference on
   * - no reference
     - en high, iref = 0
     - 0.82, 0.42, 5.75 nA
     - not driven
     - not driven
     - 0.06, 0.04, 0.19 mV

Each triple is tt, ss_cold and ff_hot. The supply currents of the three routed modes come from
the routes bench (one transient through the decoder in d_cosim), and those of the power-down and
no-reference modes from the power-down bench. With en low the chip's reference, if it stays on,
flows to vss through the grounded iref line from the reference's own supply.

On en rising the bias lines come up in order. The reference cascode and vbig's cascode have a
fast gate line of their own, so iref and vbig never overshoot while the cascode line vcasc rises,
and no tail sink conducts more than its settled current. On a wake out of normal operation (en low
for 50 us) the supply current, as a 100 ns mean, rises at most 0.47, 0.22 and 1.06 uA above its
settled value at tt, ss_cold and ff_hot, the worse of the routes off and route_out set, and out
stays between 0.884 and 1.044 V (wake bench). After a long power-down, out settles within 1 mV of
its final value 44.4, 56.0 and 39.4 us after en rises at tt, ss_cold and ff_hot, the worse of mid
and fout started at vss and at vdd (power-down bench, after 250 us off). The ADC must wait 60 us
after en rises before it uses out. After the supply ramps up, out is within 5 mV of its final
value 32.5 to 50.2 us after the ramp starts (startup bench).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - condition
   * - supply
     - 1.62 to 1.98 V, 1.8 V nominal
   * - temperature
     - 0 to 70 C
   * - reference current
     - 1 uA at 27 C, proportional to absolute temperature, sunk by iref from a source on a separate
       supply that holds its current up to 0.55 V
   * - input common mode
     - 0.9 V
   * - input range
     - 0.75 to 1.20 V including the swing (a 100 mVpp tone centred from 0.80 to 1.15 V)
   * - source impedance of in and test_in
     - 1 kohm in the testbenches
   * - load on out
     - the ADC sampler, a kit transmission gate into 2 pF at 200 kS/s, tracking for 1 us of every
       5 us and precharged to 0.9 V before each track
   * - load on test_out
     - 10 pF (pad and probe)
   * - trim code
     - static, chosen once at 27 C and 1.8 V and then held over supply and temperature

Electrical characteristics
--------------------------

The model rows compare the model, with its parameters from block runs at the corner, against the
transistors at the same code. No row includes mismatch except the yield row.

The corners are tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V, 0 C, high resistors and
capacitors) and ff_hot (ff devices, 1.98 V, 70 C, low resistors and capacitors). At each corner the
trim code is chosen at 27 C and 1.8 V and then held at the corner's supply and temperature.
Limits hold at all three corners unless the row names one, and "not run" marks a corner at which the
row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 30 10 11 11 11 9 18

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench
     - source
   * - f0 after trim, worse of track and hold (kHz)
     - 96 to 104
     - 101.56
     - 99.20
     - 98.99
     - trim
     - extracted
   * - f0 with the sampler in track, in hold (kHz)
     -
     - 100.94, 101.56
     - 99.20, 99.89
     - 98.99, 99.51
     - trim
     - extracted
   * - Q, worse of track and hold
     - 0.62 to 0.80
     - 0.704
     - 0.702
     - 0.712
     - trim
     - extracted
   * - trim code, tester and in/out
     - 1 to 14
     - 7, 7
     - 12, 12
     - 1, 2
     - trim
     - extracted
   * - tester path lag at 100 kHz (deg)
     - 0.6 max
     - 0.460
     - 0.450
     - 0.476
     - trim
     - extracted
   * - DC gain error out/in at 1 kHz (%)
     - 1 max
     - 0.178
     - 0.210
     - 0.163
     - trim
     - extracted
   * - yield at 1.62 V and 27 C, 200 samples
     - 0.97 min
     - 1.000
     - not run
     - not run
     - trim
     - extracted, with mismatch
   * - THD, 100 mVpp at 20 kHz, harmonics 2 to 15, sampler clocked (dB)
     - -40 max
     - -44.43
     - -43.01
     - -46.63
     - thd
     - extracted
   * - sampler kick at fs - f, fs + f (dBc)
     -
     - -51.5, -50.3
     - -51.9, -51.0
     - -52.8, -51.6
     - thd
     - extracted
   * - output noise, 10 Hz to 1 MHz, estimated by .noise with the sampler in track (uVrms)
     - 400 max
     - 120.1
     - 110.2
     - 134.6
     - noise
     - extracted
   * - supply current, iref excluded (uA)
     - 20 max at tt
     - 14.45
     - not run
     - not run
     - idd
     - extracted
   * - PSRR at 1 MHz, stretch row (dB)
     - 30 min
     - 48.1
     - 47.7
     - 48.1
     - psrr
     - extracted
   * - gain at 10 kHz into the sampler (dB)
     - -0.5 to 0.5
     - -0.045
     - -0.048
     - -0.039
     - top
     - extracted
   * - gain at 1 MHz into the sampler (dB)
     - -30 max
     - -43.9
     - -45.7
     - -41.8
     - top
     - extracted
   * - gain at 3 MHz into the sampler in track (dB)
     - -55 max
     - -60.1
     - -61.4
     - -58.3
     - top
     - extracted
   * - gain at 10 MHz into the sampler in track (dB)
     - -55 max
     - -65.8
     - -64.1
     - -63.0
     - top
     - extracted
   * - output buffer phase margin, worse of track and hold (deg)
     - 60 min
     - 64.5
     - 66.9
     - 62.1
     - stab
     - extracted
   * - test buffer phase margin (deg)
     - 60 min
     - 101.6
     - 102.0
     - 100.9
     - stab
     - extracted
   * - start-up settling after a 10 us supply ramp (us)
     - 100 max
     - 40.9
     - 50.2
     - 32.5
     - startup
     - extracted
   * - supply current with en low, 50 us after 200 us off (nA)
     - 100 max
     - 0.29
     - 0.22
     - 4.75
     - power_down
     - extracted
   * - wake-up from en rising, out within 1 mV, worse of mid and fout at vss and at vdd (us)
     - 100 max
     - 44.4
     - 56.0
     - 39.4
     - power_down
     - extracted
   * - supply surge on wake out of normal operation, largest 100 ns mean above the settled current, worse of routes off and route_out set (uA)
     - 20 max
     - 0.47
     - 0.22
     - 1.06
     - wake
     - extracted
   * - out during that wake, lowest and highest (V)
     -
     - 0.885, 0.968
     - 0.884, 0.931
     - 0.886, 1.044
     - wake
     - extracted
   * - out leakage with en low, held at 0.5 and 1.3 V (nA)
     - 1 max
     - 0.017
     - 0.011
     - 0.613
     - power_down
     - extracted
   * - test_out leakage with en low and route_out set (nA)
     - 1 max
     - 0.019
     - 0.016
     - 0.038
     - power_down
     - extracted
   * - f0 spread over 0 to 70 C at code 7 (%)
     - 3 max
     - 0.90
     - 1.13
     - 0.80
     - tempco
     - extracted
   * - f0 change from 1.8 V to 1.62 and 1.98 V at 27 C (%)
     - 1 max
     - 0.16
     - 0.16
     - 0.16
     - tempco
     - extracted
   * - f0 shift over the input range, codes 7 and 15, 0 and 70 C (%)
     - 1 max
     - not run
     - 0.21
     - not run
     - headroom
     - extracted
   * - output offset over the input range (mV)
     - 20 max
     - not run
     - 1.47
     - not run
     - headroom
     - extracted
   * - OTA gm lag at 100 kHz, larger of the two drawn OTAs (deg)
     - 1.2 max
     - 1.153
     - 1.156
     - 1.184
     - model
     - extracted
   * - output buffer transconductance (uS)
     - 130 min
     - 147.3
     - 142.8
     - 151.3
     - buffer
     - extracted
   * - test path bandwidth into 10 pF (MHz)
     - 10 min
     - 16.56
     - 16.22
     - 16.54
     - test_buffer
     - extracted
   * - largest error of the trim law (%)
     - 0.3 max
     - 0.217
     - 0.216
     - 0.204
     - dac
     - extracted
   * - input switch on-resistance (kohm)
     - 10 max
     - 2.74
     - 6.51
     - 1.33
     - test_mux
     - extracted
   * - leakage of an off path of the test mux (nA)
     - 1 max
     - 0.019
     - 0.016
     - 0.019
     - test_mux
     - extracted
   * - core Q at code 7, tails from the DAC
     - 0.62 to 0.80
     - 0.692
     - 0.689
     - 0.697
     - core
     - extracted core, DAC schematic (core configuration)
   * - model f0 against the transistors, worst of codes 0, 7 and 15, code 7 in brackets (%)
     - 3 max
     - 0.57 (0.02)
     - 0.73 (0.02)
     - 0.37 (0.05)
     - model
     - model against extracted
   * - model Q at code 7, transistors in brackets
     - 0.62 to 0.80
     - 0.705 (0.709)
     - 0.702 (0.704)
     - 0.710 (0.714)
     - model
     - model against extracted
   * - model gain at 200 kHz against the transistors at code 7 (dB)
     - 0.5 max
     - 0.038
     - 0.002
     - 0.050
     - model
     - model against extracted
   * - model gain at 1 MHz against the transistors at code 7 (dB)
     - 2 max
     - 0.16
     - 0.50
     - 0.08
     - model
     - model against extracted
   * - test routes through the co-simulated decoder, failures
     - 0
     - 0
     - 0
     - 0
     - routes
     - extracted, decoder RTL in d_cosim

Every one of the 200 yield samples passes. Over them the trimmed f0 is 100.12 kHz with a sigma of
0.95 kHz (98.67 to 101.61 kHz), Q is 0.705 with a sigma of 0.025 (0.645 to 0.766), and the
untrimmed offset is 0.68 mV with a sigma of 5.35 mV (-19.27 to 12.20 mV) (``make spread`` on that run's records).

Test-mode interface
-------------------

Frame
~~~~~

The decoder shifts test_data into a 20-bit register on each rising test_clk while test_load is
low, most significant bit first, and counts the bits. The first rising test_clk with test_load
high evaluates the frame. A legal frame sets the three routes from its low bits, and any other
frame turns all routes off. Register and count then clear. A load held high over further edges is
not evaluated again, and no data is shifted while it is high.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - bits
     - name
     - function
   * - 19:4
     - key
     - must equal 0xB62D
   * - 3
     -
     - must be 0
   * - 2
     - route_tune
     - tuning current to test_out
   * - 1
     - route_out
     - out to test_out through the test buffer, which is powered only under this route
   * - 0
     - route_in
     - test_in to the filter in place of in

A frame is refused when the count since the last evaluation or reset is not exactly 20, when the
key differs, when bit 3 is set, or when route_out and route_tune are both set. The count saturates
above 20, so a stray rising edge with test_load low spoils the next frame. A tester that must keep
test_clk running between frames should therefore hold test_load high.

rst_n is asynchronous and active low. It turns all routes off and clears the register and the
count. The registers are unknown until the first reset, so the chip must hold rst_n low at power-up.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - frame
     - routes
     - use
   * - 0xB62D3
     - route_in, route_out
     - trim search from test_in to test_out
   * - 0xB62D4
     - route_tune
     - tuning current at test_out
   * - 0xB62D0
     - none
     - normal mode

Timing
~~~~~~

test_clk runs at 20 MHz at most, the 50 ns period at which the decoder is timed. The constraints
assume that the tester changes test_data and test_load 1 to 5 ns after the falling edge of
test_clk, half a period ahead of the rising edge that samples them. rst_n may be asserted at any
time and must stay low for at least 10 ns. Its release is timed by the flow's recovery check
against rising test_clk, with a slack of 9.15 ns at the slow library and 9.32 ns at the fast one
(the worst setup paths of both). Only the removal check is waived, so rst_n must be released while
test_clk is stopped.

The decoder's figures below come from the same run. The flow times the routed sky130hd netlist at
its slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - figure
     - limit
     - value
     - bench
     - source
   * - self-checking bench around the model, failures
     - 0
     - 0
     - decoder
     - RTL in Icarus
   * - outputs unknown after reset
     - 0
     - 0
     - decoder
     - RTL in Icarus
   * - worst setup slack (ns)
     - 0 min
     - 9.15
     - flow
     - routed netlist
   * - worst hold slack (ns)
     - 0 min
     - 0.19
     - flow
     - routed netlist
   * - routing and antenna violations
     - 0
     - 0
     - flow
     - routed netlist

Trim procedure
--------------

The code is chosen once for each part at 27 C and 1.8 V, with iref at 1 uA, and the tester
repeats the search of the trim bench. The ADC holds its sampler in track for the whole search
(see below), and en stays high.

1. Power the part and wait 100 us. out settles within 5 mV 32.5 to 50.2 us after the supply ramp
   starts (startup bench).
2. Pulse rst_n low for at least 10 ns, and release it with test_clk stopped.
3. Send 0xB62D4 (route_tune), hold test_out at 0.9 V, wait 10 us, and measure the current that
   test_out sinks. Reject the part unless it lies within 10% of (36 + code)*iref/99 at the code
   in the trim register (0.391 to 0.478 uA at code 7 with iref at 1 uA).
4. Send 0xB62D3 (route_in and route_out) and wait 10 us.
5. Search the codes by halving, starting from the range 0 to 15. Each step writes the upper
   middle code of the range, (low + high + 1)/2 rounded down, to the trim register, waits 30 us,
   and finds that code's crossing, the frequency at which test_out lags test_in by 90.49 degrees,
   with a tone of 20 mVpp or less centred on 0.9 V. This is 90 degrees plus 0.49 degrees, the
   nominal lag of the test path (test buffer, pad switch and 10 pF), so that only the spread of
   that lag enters the trim. Both phases are taken at the pins. A crossing at or below 100 kHz
   makes the visited code the low end of the range, and a crossing above 100 kHz makes the code
   below it the high end. After four steps the range holds one code, k.
6. If k is 0, write code 0, wait 30 us and find its crossing as a fifth step. Keep k or k + 1,
   whichever crossing lies nearer 100 kHz, and on a tie k. Code k + 1 has already been visited
   whenever k is below 15.
7. Reject the part if the visited crossings do not rise with code, if the kept code is 0 or 15, or
   if its crossing lies more than 1.5 kHz from 100 kHz.
8. Write the code to the trim register, and send 0xB62D0 or pulse rst_n to return to normal mode.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - step
     - range
     - code visited
   * - 1
     - 0 to 15
     - 8
   * - 2
     - 0 to 7 or 8 to 15
     - 4 or 12
   * - 3
     - four codes
     - 2, 6, 10 or 14
   * - 4
     - two codes
     - the upper one (1, 3, 5 and so on to 15)
   * - 5
     - only when k is 0
     - 0

The search makes four trim writes and four crossing measurements, five when it ends at code 0,
in place of sixteen, which cuts the tester's time for the search to about a quarter. Whenever the
crossings rise with code, it keeps the code whose crossing lies nearest 100 kHz over all sixteen.
At tt the trim bench visits codes 8, 4, 6 and 7 and keeps code 7. At ss_cold it visits 8, 12, 10
and 11 and keeps 12, and at ff_hot it visits 8, 4, 2 and 1 and keeps 1 (the run of revision
4c54715, every block extracted). Over the 200 samples of the yield row
it keeps the same tester and in/out codes as the search of every code at revision e865105, and
every sample's crossings rise with code on both paths.

The trim register may be written while route_in and route_out are set, and the routes stay as
they are. The search needs no new frame between codes.

Limits and waits
~~~~~~~~~~~~~~~~

The trim bench finds each crossing in an ``.ac`` analysis from 70.8 to 141.3 kHz, 13 points at 40
a decade (one point every 5.9%), interpolating the phase linearly against the logarithm of
frequency between the two points either side of -90.49 degrees. The points are those of a sweep
from 10 kHz at 40 a decade, 100 kHz among them, so a crossing reads as it would in a sweep from
10 kHz to 1 MHz. The range holds the crossings of every code at the three corners, 76.3 to 133.6 kHz,
and a visited crossing outside it stops the bench with an error. A tester that steps a tone needs
only this range, and must resolve each crossing to 0.2 kHz, a tenth of the smallest step.

One code moves the crossing by 1.89 to 2.63% (every code swept by ``make plots`` on the records of
the run of 9c9c0ff, at tt, ss_cold and ff_hot), so the nearest code lies within 1.32% of 100 kHz
whenever 100 kHz lies inside the range of codes. In the run of 4c54715 the chosen codes' crossings
are 100.98, 100.09 and 98.75 kHz at tt, ss_cold and ff_hot, and 98.92 to 101.21 kHz over the 200
mismatch samples of the yield row, which chose codes 3 to 11.
A crossing more than 1.5 kHz away, or a code at either end, means that the part's corner lies
outside the trim range, or that its test path is faulty. The window for the tuning current is the
routes bench's own check, which reads 0.435, 0.435 and 0.435 of iref at tt, ss_cold and ff_hot.

The waits come from the settling record of ``make records`` at tt, ss_cold and ff_hot, run on
revision 0203c14, whose circuits are those of e24a11f. The record has not been run again since the
core was redrawn and the trim DAC's cascode lines were changed.
After route_in and route_out are set, test_out is within 1 mV of its level 3.7, 4.4 and 3.0 us
later, while the test buffer slews its 10 pF from the level at which test_out floated. After
route_tune, the sunk current is within 1% of its final value 3.4, 4.0 and 2.2 us later. After a
trim write with the routes set, the DC level of test_out is within 1 mV 0.76, 0.68 and 0.82 us
later. With a tone applied, the filter's own response to the new code decays with a time constant
of 2.3 us (1/(pi*f0/Q) at Q = 0.72), so 30 us leaves under 1e-5 of it. The 10 and 30 us waits of
the procedure hold twice these figures or more.

The crossing depends on the tone's amplitude. A larger tone compresses the first OTA near the
corner, where its input swing is about 1.2 times the tone, and lowers the crossing. Through the
model at the tt set, the crossing falls by 0.29% with a 20 mVpp tone, 1.73% with 50 mVpp and
6.09% with 100 mVpp (``make model_search``, recorded in the model records).

ADC sampler during the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench runs the tester's search at 27 C and 1.8 V with the corner's process and passives.
It repeats the search from in to out in normal mode at -90 degrees, and the two codes agree at all
three corners. The tester's code is then held, and f0, Q and the offset are measured in normal
mode at the corner's supply and temperature with the sampler in track and in hold.

Throughout the search the sampler's track switch is held on by DC levels and its precharge switch
is off, so its 2 pF stays on out. The tester's path takes out through the test buffer and does not
pass the sampler, which is only a load on the output buffer. That load moves the buffer's lag, and
at tt the normal path crosses -90 degrees at 100.10 kHz with the sampler in track and 100.68 kHz
in hold. The ADC must therefore hold its sampler in track during the search, the only state in
which the codes have been simulated. A search with the sampler in hold or clocking has not been
simulated. A clocking sampler would also put its kick at fs - f, close to a tone near 100 kHz.

Tuning current
~~~~~~~~~~~~~~

0xB62D4 (route_tune alone) turns the test buffer off and connects the trim DAC's replica sink to
test_out. The tester holds test_out at 0.9 V and measures the current that it sources into the
pin. The current is 36 + code units of iref/99, 0.43 of iref at code 7. This measurement checks
the reference and the DAC, and plays no part in choosing the code.

Real-number model
-----------------

``pemgmc_model`` (model/pemgmc_model.sv) is a real-number SystemVerilog model of the macro for chip
simulations. It has the macro's pins, with vdd, vss, in, out and test_in as real volts, iref as
real amperes, trim as ``logic [3:0]`` and en and the four test pins as logic. test_out carries
volts under route_out and the sunk tuning current in amperes under route_tune. A real port cannot
be high impedance, so out and test_out read 0.0 wherever the macro leaves them undriven (test_out
with no route, both with en low). The model instantiates the decoder RTL, so
rtl/pemgmc_test_decoder.sv is compiled with it.

Each OTA is Ib*tanh(GM_PER_AMP*dv) with Ib = TAILn_UNIT*iref*(36 + code), lagged by one pole that
gives the OTA's measured phase at 100 kHz, into its node capacitance. fin also reaches fout through
C_BRIDGE, the gate capacitance of the first OTA's pair and its tail. fin passes through one pole
of time constant TAU_BRIDGE, and C_BRIDGE times the rate of change of that copy is added to fout's
current, because ota1's tail capacitor takes the bridge over above about 1 MHz. The buffer is a gain and a pole, OFFSET is added
at out, and each node is clipped to vss and vdd. An unknown trim code or a missing reference leaves
the filter without tail current.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - parameter
     - meaning
   * - TAIL1_UNIT, TAIL2_UNIT
     - tail current per code unit, per ampere of iref
   * - TUNE_UNIT
     - tuning current per code unit, per ampere of iref
   * - GM_PER_AMP1, GM_PER_AMP2
     - gm/Ib below the lag's pole (1/V)
   * - LAG1_DEG, LAG2_DEG
     - phase lag of each OTA's gm at 100 kHz
   * - GAIN1, GAIN2
     - gm over the conductance of the node, negative where the inverting input has the larger gm
   * - C_MID, C_FOUT
     - node capacitance of mid and fout
   * - C_BRIDGE
     - capacitance from fin to fout, read as the current into fout with fin driven and mid and
       fout held
   * - TAU_BRIDGE
     - time constant of the bridge's pole, R*C_BRIDGE with R the real part of the bridge's
       impedance at 1 MHz
   * - BUFFER_GAIN, BUFFER_LAG_DEG
     - output buffer gain, and its lag at 100 kHz with the sampler in track
   * - TEST_LAG_DEG
     - test path lag at 100 kHz, which the model bench does not set
   * - OFFSET
     - out - in at DC (V)
   * - VCM
     - common mode, 0.9 V
   * - STEP_NS
     - time step, 2 ns

The defaults are the tt set. The model bench takes each parameter except TEST_LAG_DEG, VCM and
STEP_NS from block runs at a corner, and writes the set to model_parameters.txt in its run folder,
one override a line (for example ``.C_MID(1.157959e-11)``). A chip simulation joins the lines with
commas into the instance's parameter list, as benches/model_tb.sv does with a macro::

    signoff sim signoff/pemgmc.toml model --corner ss_cold --samples 0 --out build/model
    parameters=build/model/spec/model/ss_cold/model_parameters.txt
    iverilog -g2012 -DMODEL_PARAMETERS=$(paste -sd, $parameters) \
        chip_tb.sv model/pemgmc_model.sv rtl/pemgmc_test_decoder.sv

    pemgmc_model #(`MODEL_PARAMETERS) filter (...);

The model steps every STEP_NS and reads its inputs at each step. An input that changes at the
same instant as a step races with it, so benches/model_tb.sv moves its tones half a step off the
model's steps. The model starts with all nodes at 0 V, and out needs about 60 us to settle.

Reset, routes and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routes stay off while rst_n is not 1, as the decoder's reset leaves them, so a chip
simulation that ties rst_n low, or starts it unknown, runs in normal mode. Once rst_n is 1, an
unknown route (rst_n tied high at the port, which gives the decoder no reset edge, or a loaded
frame with an unknown bit) keeps fin on in, reports an error, and makes out and test_out NaN until
the routes are known again. An unknown en does the same. Every instance must therefore connect
en, and a chip simulation should drive rst_n low from time zero (``initial rst_n = 0;``) so that
the decoder resets.

With en low the tails are off, out and test_out read 0.0, and mid and fout are held at vss, the
state after a long power-down from which the wake-up row starts. The routes are kept. On en rising
the model's out is within 1 mV of its final value after 30.8 us at the tt set (decoder bench),
against 45.0, 58.5 and 39.7 us for the transistors at tt, ss_cold and ff_hot. The model leaves out
the bias chain's restart and the leakage that moves mid and fout while en is low, so a chip
simulation should wait the transistors' figure.

Accuracy
~~~~~~~~

The model has no sampler kick, no noise and no supply dependence, since vdd and vss only clip its
nodes. It has no temperature input, because each corner's set carries its own temperature, and its
buffer lag is the track value. At tt its f0 lies 0.03% from the transistors' at code 7 and 0.54%
at worst over codes 0, 7 and 15, and at the other corners within 0.05% at code 7 and 0.70% over the
three codes. Out of band at code 7, its gain lies within 0.05 dB of the transistors' at 200 kHz
and within 0.46 dB at 1 MHz at every corner (model rows above). The bridge from fin to fout
through ota1's pair passes through one pole, the time constant with which ota1's tail capacitor
takes the bridge over (214 ns at the tt set), so the model follows the transistors' stopband up to
about 1 MHz. Above that it leaves out the bridge's own zero, and the stopband rows are judged on
the transistors alone. The f0 error grows towards the
ends of the trim range because the model holds gm/Ib and the lag of code 7 while the
transistors' gm/Ib falls slightly as the tail current rises.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - view
     - files
     - contents
   * - xschem
     - xschem/pemgmc_ota, pemgmc_trim_dac, pemgmc_buffer, pemgmc_test_buffer and pemgmc_test_mux
       (.sch and .sym)
     - leaf cells, netlisted into build/xschem/ by ``make netlists``
   * - SPICE
     - spice/pemgmc_core.spice, spice/pemgmc.spice, spice/pemgmc_top.spice
     - filter core, analog macro, and top cell with the decoder in d_cosim. spice/pemgmc.spice holds
       ``.nodeset`` first guesses at the bias levels of tt, which ngspice also applies as initial
       conditions in a transient with ``uic``, so a power-up simulation must run without ``uic`` or
       start those nodes at 0 V with ``.ic``, as the startup bench does.
   * - layout scripts
     - layout/pemgmc_core.tcl, pemgmc_trim_dac.tcl, pemgmc_buffer.tcl, pemgmc_test_buffer.tcl,
       pemgmc_test_mux.tcl, and layout/draw.tcl
     - one Magic script a drawn block, and the drawing helpers they share (``make layout`` writes
       each block's GDS and abstract view into build/layout/)
   * - RTL
     - rtl/pemgmc_test_decoder.sv
     - test-mode decoder
   * - model
     - model/pemgmc_model.sv
     - real-number model
   * - flow
     - flow/config.mk, flow/flow.tcl, flow/pemgmc_test_decoder.sdc, flow/io.tcl, flow/padding.tcl
     - the decoder through the stock sky130hd OpenROAD flow
   * - benches
     - benches/\*.sp, benches/trim.tcl, benches/model.tcl, benches/decoder.tcl with its
       testbenches, benches/lib/
     - testbench decks and command benches, with the sampler and chip fixture that they share
   * - sign-off
     - signoff/pemgmc.toml, signoff/pemgmc_core.toml, pemgmc_trim_dac.toml, pemgmc_buffer.toml,
       pemgmc_test_buffer.toml, pemgmc_test_mux.toml, crossings/pemgmc_crossings.toml
     - models configuration, one configuration a drawn block, crossings of the operating ranges
   * - records
     - records/pemgmc_records.toml, records/margins.sp, records/settling.sp
     - the output buffer's saturation margins (schematic) and the tester's settling times,
       ``make records``

Drawn blocks
~~~~~~~~~~~~

Every leaf block is drawn by its own layout script and signed off in its own configuration, which
repeats the three corners, runs DRC (KLayout deck and Magic), LVS, C-only extraction and the lef
check, and holds one row on that block alone. Sizes are the scripts' printouts and areas the
configurations' area figures (run of revision 4c54715).

.. list-table::
   :header-rows: 1
   :widths: 18 14 10 58

   * - cell
     - size (um)
     - area (um2)
     - pins on the edges
   * - pemgmc_core
     - 173.5 x 113.7
     - 19,730
     - fin left, fout right, mid and vdd top, the tails, bias lines, en, en_b and vss bottom
   * - pemgmc_trim_dac
     - 115.3 x 206.0
     - 23,758
     - tail1, tail2, vcp, vcn, en_b and vdd top; iref, trim0 to trim3, route_out, route_tune
       and en left; btail, ttail, bcasc and itune right; vss bottom
   * - pemgmc_buffer
     - 67.8 x 83.9
     - 5,684
     - inp and inn left, out right, tail, casc, en and en_b bottom, vdd top, vss at the lower
       right corner
   * - pemgmc_test_buffer
     - 24.2 x 16.5
     - 409
     - inp left, out, tail and en right, vdd top, vss bottom
   * - pemgmc_test_mux
     - 32.8 x 41.8
     - 1,377
     - in and test_in left, fin, tbuf, itune and test_out right, the routes, en, out_on, tune_on
       and vss bottom, vdd top

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - row of the block's own configuration
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - core Q at code 7, tails from the DAC's schematic
     - 0.62 to 0.80
     - 0.692
     - 0.689
     - 0.697
   * - DAC tail1 to tail2 ratio error, worst of codes 0, 5, 10 and 15 (%)
     - 0.5 max
     - 3e-8
     - 4e-9
     - 6e-9
   * - output buffer transconductance, bias from the DAC's schematic (uS)
     - 130 min
     - 147.1
     - 146.6
     - 147.7
   * - test path bandwidth into 10 pF (MHz)
     - 10 min
     - 16.60
     - 16.26
     - 16.58
   * - test mux input switch on-resistance (kohm)
     - 10 max
     - 2.74
     - 6.51
     - 1.33

The trim DAC's 279 units (2/5 um) form one 17 x 17 common-centroid array in a ring of dummies.
Each unit's twin sits at the point-mirrored place, tail2 mirrors tail1 across the middle column,
and the single units of bit 0 of each tail sit next to the centre, so each group and each binary
bit is centred on the middle unit. The residual centroid offset against the reference is 0.053 um
for tail1 and 0.248 um for tail2, and 0.035 and 0.266 um for the units that code 7 turns on. The
cascodes, trim switches, the buffers' tail sinks (4 um fingers) and the bias rows lie above the
array, and the 1 pF vcasc capacitor beside the pmos rows. The output buffer's pair is two mirrored
ABBA rows of two-finger cells with end dummies tied to the tail, its nmos cascodes an ABBA row of
two-finger cells that share their drain, its pmos mirror one 8 um finger a side between dummies,
and its 24 x 24 um compensation MIM is contacted through a narrow strap as the core's units are.
The test mux draws the in and test_in switches as mirror images about the fin track, and the two
paths extract to the same on-resistance (2.741 kohm at tt).

.. figure:: pemgmc_trim_dac_layout.png

   The drawn trim DAC, 115.3 x 206.0 um, with the unit array at the bottom (``make layout_png``).

The filter core is drawn by its layout script at 173.5 x 113.7 um. Each OTA's pocket and nmos rows sit side by
side under its pmos rows, so the mirror diode nodes d1, d2 and d3 carry 11.1, 16.5 and 12.0 fF of
extracted wiring, and d1 and d2 never share a neighbouring track. ota1 sits on ota2, its tail
capacitor lies under ota1, and the 4 x 4 MIM array lies to the right, with the C1 centroid 2.15 um
from C2's. fin and fout couple by 0.32 fF. Every via junction has two cuts or more. Each pocket is
410.5 um2 of deep n-well with an 82.5 um perimeter.

Every port of every block is a pin on the cell's edge, where the macro's floorplan will meet it,
and Magic writes each abstract view (LEF, pins and obstructions) with its GDS. The core's pins
lie at these positions, in um from its lower left corner:

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - pin
     - edge
     - metal
     - position
   * - fin
     - left
     - metal2
     - y 39.15 to 39.45
   * - fout
     - right
     - metal4
     - y 56.9 to 57.9
   * - mid
     - top
     - metal3
     - x 61.03 to 61.83
   * - vdd
     - top
     - metal4
     - x 41.63 to 52.03
   * - vss
     - bottom
     - metal4
     - x 159.53 to 172.03
   * - tail1
     - bottom
     - metal4
     - x 16.9 to 18.1
   * - vcp, vcn, en, tail2, en_b
     - bottom
     - metal3
     - x 52.63 to 53.43, 54.03 to 54.83, 55.43 to 56.23, 56.83 to 57.63, 59.63 to 60.43

Curves
------

.. figure:: plots/response.png

   Response out/in after trim at tt, ss_cold and ff_hot, sampler in track, from the trim bench's
   records of the run of revision 9c9c0ff (extracted core, other cells schematic).

.. figure:: plots/f0_temperature.png

   f0 over 0 to 70 C at each corner's trimmed code and supply, from the tempco bench run at that
   code by ``make plots`` (extracted core, other cells schematic).

.. figure:: plots/f0_code.png

   f0 against trim code at 27 C and 1.8 V at each corner, from the -90 degree crossings of out/in
   with every code swept from the trim bench's search deck by ``make plots`` (extracted core, other
   cells schematic).

.. figure:: plots/thd_amplitude.png

   THD against input amplitude, from the model. The model has no sampler kick, so the curve
   leaves out the kick that the thd bench's transistor figures include.

.. figure:: pemgmc_core_layout.png

   The drawn core, 173.5 x 113.7 um (19,730 um2, the layout script's printout), with C2 in the
   middle four MIM units of the 4 x 4 array and ota1's tail capacitor under ota1
   (``make layout_png``).
