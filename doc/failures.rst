Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from schematic simulations with
``signoff sim`` at the corner named.

Standard-Vt mirrors starved at ss_cold
--------------------------------------

The first OTA used pfet_01v8 mirrors. At ss_cold (1.62 V, 0 C) the diode-connected pmos needed
more gate drive than the supply left above the lvt pair and its cascoded tail, so the pair's drain
fell into triode and the transconductance collapsed. The mirrors were changed to pfet_01v8_lvt,
which gives back about 0.15 V of headroom.

Mirror pole against mirror area
-------------------------------

Mirror matching asks for large gate area, and the mirror pole asks for small gate capacitance. With
6/1.5 pmos and 3/1.5 nmos mirrors the transconductance lag at 100 kHz is 1.00 degree at tt and
1.04 degrees at ss_cold (ota bench), inside the 1.2 degree project row. A mirror four times longer
gives 3.65 degrees, and is kept as the planted fault of the ota bench.

Trim law centred on code 4
--------------------------

The first DAC set the unit current from the ideal formula, and tt trimmed to code 4, leaving too few
codes below ss_cold's need. The unit was re-centred to iref/128 (about 7.8 nA at tt), after which
the trim bench chooses code 7 at tt, 14 at ss_cold and 1 at ff_hot. The DAC schematic is typed out
again by its generator script whenever the unit changes.

Corner frequency drift over supply and temperature
---------------------------------------------------

With the code held from 27 C and 1.8 V, f0 after trim reads 94.76 kHz at ss_cold and 105.96 kHz at
ff_hot (trim bench), outside the 96 to 104 kHz row. Two causes were separated in block runs:

* The OTA transconductance moves about 3% over 1.62 to 1.98 V, from the channel-length modulation
  of the pmos mirror outputs.
* The OTA transconductance rises about 5% from 0 to 70 C even with an exact PTAT tail, because
  kappa of the lvt pair rises with temperature. The tempco bench reads a 4.83% spread of f0 at tt
  against 14.8% with a flat reference.

The same supply slope costs the yield row. In 200 mismatch samples at 1.62 V and 27 C, 193 meet
every condition (0.965 against 0.97), and all seven misses are f0 between 95.85 and 96.00 kHz after
a trim chosen at 1.8 V. The tempco row reads 4.83%, 5.97% and 3.93% at tt, ss_cold and ff_hot.

The fix is open. A low-voltage cascode on the mirror outputs and a reference whose slope follows
kappa are the candidates, and the f0, yield and tempco rows stay pending until one is chosen.

Output buffer hold phase margin
-------------------------------

The first output buffer had 42 degrees of phase margin with the sampler in hold, because
without the 2 pF the output pole moved up towards the mirror pole. A 1.2 pF MIM on ``out`` sets the
dominant pole in both states, and the stab bench reads 74.4 degrees at tt as the worse of track and
hold. The buffer's 2/1 um mirror also gave 2.1 mV of systematic offset, and was replaced by a 6/2 um mirror.

Test buffer bandwidth and tail headroom
---------------------------------------

A native-device follower lost bandwidth to its large gate capacitance, and its tail sink had too
little headroom at the low end of the input range. The follower is now an lvt device, 160/0.25 um,
and the test buffer bench reads 15.3 to 16.4 MHz into the pad switch and 10 pF.

Test mux leakage and switch gates
---------------------------------

The mux's own inverters leaked 41.6 nA with minimum length, which was raised to 0.35 um.
Regular-Vt switches were nearly off near 0.9 V, so the transmission gates use lvt
devices.

Trim DAC dead state
-------------------

At ss the DAC's wide-swing bias could settle with every sink off, because the sink cascode gate was
derived from a node that itself needed current to start. The cascode gate is now taken from the
iref diode, so the bias starts whenever iref flows.

Bench faults
------------

* The trim bench's ``wrdata`` files were written in the project's root, not in the run folder, and
  a stale file from an earlier code could be read. ngspice now starts in ``$SIGNOFF_DIR``.
* The stab bench lost its first phase margin at ``reset``. The value is now kept in a control
  variable across the reset.
* The tempco bench compared reference names as strings, which ngspice's control language reads as
  vectors. A numeric loop variable replaced them.
