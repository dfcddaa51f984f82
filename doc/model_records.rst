Model records and datasheet curves
==================================

The records below are too long for CI and are made with the real-number model
(module ``pemgmc_model``) in Icarus. Each record has its own make target, which runs the model's
testbench, measures the record and writes its table into this document between the generated
markers. Nothing but the tables is changed by a run, and a figure that misses what the
specification asks is printed as a miss.

Every model record is taken at trim code 7 with the fixture's PTAT reference (1 uA at 27 C). The tt
parameter set is the model's own defaults. The ss_cold and ff_hot sets are taken afresh by
``make model_thd`` from the model bench (``signoff sim signoff/pemgmc.toml model --corner C
--samples 0``), which fits them to block runs with the filter core extracted from its layout and
the other cells from their schematics. The model's supply and reference follow the corner
(1.62 V and 0 C at ss_cold, 1.98 V and 70 C at ff_hot).

.. list-table::
   :header-rows: 1

   * - target
     - testbench
     - record
     - run time
   * - ``make model_thd``
     - ``benches/model_record_tb.sv``
     - THD of out against input amplitude at 20 kHz, three parameter sets
     - about 2 minutes, most of it the two model bench runs
   * - ``make model_step``
     - ``benches/model_record_tb.sv``
     - step response of out, tt set
     - under a minute
   * - ``make model_search``
     - ``benches/model_tb.sv``
     - the trim search's crossing against tone amplitude, tt set
     - about a minute
   * - ``make plots``
     - none (trim and tempco benches through ``signoff sim``)
     - the PNG curves under ``doc/plots/``
     - under a minute

Distortion against amplitude
----------------------------

A 20 kHz tone centred on 0.9 V is applied at each amplitude. After 100 us of settling, two whole
periods of out are recorded every 20 ns, and harmonics 2 to 15 are taken at their exact bins
(``measure::harmonics`` and ``measure::thd_db``). The input tone itself is checked to be below
-100 dB, so that the figure is the model's alone.

The model has no ADC sampler and therefore no sampler kick. Its THD at 100 mVpp is the distortion
of the two OTAs' tanh alone. The transistors' figure at the same point is the thd bench's row of
the sign-off table (extracted core), and it is set almost wholly by the sampler's kick on
harmonics 9 and 11, which the model lacks. Note also that tanh is odd, so the model makes no even
harmonics.

The specification asks for -40 dB or better at 100 mVpp and 20 kHz on the extracted transistors.
The table gives the model's figure against the same limit, and the amplitude at which the model
reaches -40 dB (interpolated on a logarithmic amplitude scale). The parameter sets are taken at
code 7 and are not trimmed, so the model's f0 differs between them (last row). The first OTA's
input swing at 20 kHz grows as f/f0, which is why the ss_cold set, with the lowest f0, is the
first to reach -40 dB.

.. model_thd start

.. list-table::
   :header-rows: 1

   * - input (mVpp)
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 50
     - -75.7
     - -71.2
     - -81.1
   * - 100
     - -63.6
     - -59.0
     - -69.0
   * - 200
     - -51.1
     - -46.5
     - -56.7
   * - 300
     - -43.4
     - -38.6
     - -49.3
   * - 500
     - -32.6
     - -27.9
     - -39.0
   * - 700
     - -25.2
     - -22.3
     - -31.2
   * - 1000
     - -20.7
     - -20.2
     - -23.2
   * - amplitude at -40 dB (mVpp)
     - 353
     - 279
     - 475
   * - specification, -40 dB at 100 mVpp
     - met
     - met
     - met
   * - model f0 at code 7 (kHz)
     - 101.1
     - 89.7
     - 114.4

.. model_thd end

Step response
-------------

The input steps by 10, 100 and 500 mV, centred on 0.9 V, after 100 us at its lower level. Out
is recorded every 5 ns from 10 us before the step to 80 us after it. The initial level is the
mean of out over the 10 us before the step, and the final level is its mean over the last 20 us.
Rise time is from 10 to 90% of the step, overshoot is the peak beyond the final level in percent
of the step, and settling is the time from the step to the last exit from a band of 1% of the
step about the final level (``records::rise_time``, ``records::overshoot_pct`` and
``records::settling_time``).

The ideal sections are evaluated on the same time grid and measured by the same procedures. The
specification sets no limit on the step response.

The 10 mV step is linear and rises as fast as the ideal section with the model's Q, but it
overshoots less. The model's Q is read as the trim bench reads it, as the gain at the -90
degree crossing over the gain at low frequency, and the OTAs' and the buffer's lag move that
crossing below the pole frequency, where the gain is higher. The pole Q that gives the step's overshoot is therefore
lower, and is printed under the table. The 100 mV step already takes the first OTA into its tanh
(its linear range is about 1/GM_PER_AMP1, or 80 mV), so it rises more slowly. The 500 mV step
holds that OTA at its tail current for most of the rise, which becomes a slew.

.. model_step start

.. list-table::
   :header-rows: 1

   * - response
     - rise 10 to 90% (us)
     - overshoot (%)
     - settling to 1% (us)
   * - model, 10 mV step
     - 3.41
     - 3.53
     - 10.15
   * - model, 100 mV step
     - 4.07
     - 2.70
     - 10.84
   * - model, 500 mV step
     - 11.21
     - 0.71
     - 15.98
   * - ideal section, 100 kHz, model's Q (0.704)
     - 3.43
     - 4.20
     - 10.49
   * - ideal Butterworth, 100 kHz, Q 0.707
     - 3.42
     - 4.32
     - 10.48

The model's own f0 at code 7 is 101.05 kHz and its Q is 0.704 (model testbench at tt, 27 C, 1.8 V).
The 10 mV step's overshoot belongs to a pole Q of 0.686.

.. model_step end

Curves
------

``make plots`` runs ``scripts/plots.tcl``, which draws each curve with Debian's gnuplot
(package gnuplot-nox) from simulation records and fails when a record is missing. The trim
records are those of the last whole sign-off run (``build/signoff/pemgmc/spec/trim``), or of
another folder of the same layout given as ``PLOT_RECORDS``, for example the folder of
``signoff sim signoff/pemgmc.toml trim --corner tt,ss_cold,ff_hot --samples 0``. The trimmed code
of each corner is read from the trim bench's log. The trim bench's search visits only four or five
codes, so the script sweeps every code from its search deck under the run's start-up file
(``spice/.spiceinit`` beside the records). The temperature points are three
``signoff sim`` runs of the tempco bench made by the script, one at each corner with
``--at code=N`` at that corner's trimmed code. CI draws no plots.

.. list-table::
   :header-rows: 1

   * - curve
     - records
     - netlist
   * - ``plots/response.png``, magnitude and phase of out/in after trim
     - trim bench, ``normal_track.txt`` at each corner (sampler in track, corner's supply and temperature)
     - extracted core, other cells schematic
   * - ``plots/f0_temperature.png``, f0 at 0, 27 and 70 C at the trimmed code
     - tempco bench at each corner, corner's supply
     - extracted core, other cells schematic
   * - ``plots/f0_code.png``, f0 against trim code at 27 C and 1.8 V
     - trim bench's ``search.sp`` at each corner, swept by the script at every code with the routes
       off, -90 degree crossing
     - extracted core, other cells schematic
   * - ``plots/thd_amplitude.png``, THD at 20 kHz against amplitude
     - ``make model_thd`` at each parameter set (``build/model_records/thd.txt``)
     - model

.. image:: plots/response.png

.. image:: plots/f0_temperature.png

.. image:: plots/f0_code.png

.. image:: plots/thd_amplitude.png

Tone amplitude of the trim search
---------------------------------

The tester finds each code's -90 degree crossing with a tone on test_in. The trim bench takes the
crossing in a small-signal analysis, so the tone's own effect is taken here from the model. Tones
of growing amplitude drive in at code 7 with the tt set, and the crossing is read by the model
bench's rule (``model::f0_and_q``) from 25 tones between 70 and 150 kHz. The first OTA's tanh
lowers its transconductance as the tone grows, so the crossing falls.

.. model_search start

.. list-table::
   :header-rows: 1

   * - tone (mVpp)
     - crossing (kHz)
     - shift from 2 mVpp (%)
   * - 2
     - 101.05
     - 0.00
   * - 20
     - 100.76
     - -0.29
   * - 50
     - 99.30
     - -1.73
   * - 100
     - 94.90
     - -6.09
   * - 150
     - 89.39
     - -11.54
   * - 200
     - 83.88
     - -16.99

.. model_search end
