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

With the code held from 27 C and 1.8 V, the first circuit read 94.76 kHz at ss_cold and
105.96 kHz at ff_hot (trim bench), outside the 96 to 104 kHz row, and 193 of 200 mismatch samples
at 1.62 V met the yield conditions (0.965 against 0.97). Two causes were separated in block runs:

* The pmos mirror outputs saw VDD - 0.9 V while their diodes sat near 0.42 V, so channel-length
  modulation gave each mirror a current gain of 1.07 to 1.16 that followed the supply (about 3% of
  f0 from 1.62 to 1.98 V).
* gm*UT/Ib of the lvt input pair rose about 2.4% from 27 to 70 C, so a PTAT tail could not hold
  tau flat (tempco 4.83% at tt).

The OTA now has an nfet_01v8 pair and low-voltage cascoded pmos and nmos mirrors, biased from DAC
units. Scratch runs of the whole macro at tt, code 7, then read -0.40/+0.36% from 1.8 V to 1.62 and
1.98 V, and -0.85/+0.85% from 27 C to 0 and 70 C.

Cascode bias against mirror headroom
------------------------------------

The first cascode bias used a pfet_01v8_lvt diode W = 1, L = 10 at 85 nA. At ff, 70 C, 1.98 V the
diode-side cascode kept 0.058 V and fell into triode, because the sum of the mirror's and the
cascode's drain voltages is only the mirror's Vsg, about 0.26 V there against 0.57 V at ss, 0 C.
A shorter diode (L = 4) gave the cascode room but left the mirror devices 0.09 V, and f0 then moved
-0.90/+0.81% with the supply, because the output cascode's drain-induced barrier lowering moves
its source and a mirror that close to triode follows it. Mirrors of 3/3 um raised their Vsg and
fixed both, but their gate area lagged the OTA by 1.46 degrees at 100 kHz, over the 1.2 degree
row. The mirrors are now 3/2 um with the L = 10 diode: 0.20 and 0.11 V at ff_hot, 0.16 and 0.45 V
at ss_cold, a supply slope of 0.4%, and 1.08 to 1.11 degrees of lag (ota bench).

Input range and the pair's body effect
--------------------------------------

With the nfet_01v8 pair on a grounded body, kappa rises with the gate-to-body voltage, so f0
followed the input's DC level. The headroom bench at ss_cold, code 15, read f0 -2.2% at 0.70 V and
+1.9% at 1.20 V against 0.9 V, and 1.83 to 1.90% at 0.75 and 1.20 V over codes 7 and 15 and 0 and
70 C, close to the 2% project row and, with the trimmed mismatch spread, 0.43 kHz from the f0 row's
lower bound at ss_cold. The DAC's tail cascode still had 21 mV of margin at 0.75 V, so most of the
shift came from kappa and not from the tail. Each pair now sits in its own p-well on deep n-well
with its body on its tail, and the headroom bench reads 0.17 to 0.21% (``signoff sim`` of the
headroom bench at ss_cold, extracted core). The row was tightened to 1%. The tail node rose by
about 40 mV with the body effect gone, which also widened the tail cascode's margin.

Trim centre after extraction
----------------------------

Magic counts the overlap of metal4 and metal3 under each MIM unit's top plate, about 64 fF a unit,
so the extracted core carries 5.5% more C1 and 6.5% more C2 than its schematic, and f0 at code 7
fell about 6%. With iref/106 the extracted core trimmed to codes 10, 15 and 5 at tt, ss_cold and
ff_hot. The reference array was cut to 99 units (codes 7, 12 and 2), and the buffer tail fingers
that follow the unit current went from 59 to 55 and 236 to 220 to keep 10 and 40 uA.

Trim DAC tail compliance
------------------------

Lowering the tail cascode's bias by widening its bias device from W = 0.42 to 1 um moved the
knee at ss_cold from 0.1275 to 0.2475 V, because a weak-inversion sink loses current as
exp(-Vds/UT) and a lower cascode source leaves the unit less drain voltage. The bias device was
kept at 0.42/20 um (the models have no bin past L = 20), and the tail cascodes were narrowed to
W = 6 (the reference cascode to 15), which gave a knee of 0.125 V at code 15.

xschem instance arrays and probes
---------------------------------

The DAC's unit arrays are now xschem instance arrays. ngspice reads no @ parameter of a bracketed
instance name such as XMta[35], so each tail array keeps one scalar unit (Mta1, Mtb1) for the
headroom bench's saturation probes.

Output buffer gain and offset
-----------------------------

A cascoded pair alone raised the buffer's loop gain to about 320, but its offset still moved from
0.42 to 1.44 mV between 1.62 and 1.98 V at ff, because the simple mirror's two halves saw different
drain voltages. A low-voltage cascode on the mirror brought that change to 0.3 mV and the loop gain
to about 1,000. Its cascode bias first came from an lvt pmos diode, whose Vsg barely exceeds the
cascode's, so the mirror sat in triode (-0.03 to -0.2 V of margin). A regular-Vt pfet_01v8
diode W = 2, L = 1 leaves 0.12 to 0.16 V at every corner.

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

Model sweep lost the corner under a fault
-----------------------------------------

The first model bench swept its tones over a fixed 70 to 150 kHz. With the tail2 array of the trim
DAC cut short (the planted fault of the model's Q), the transistors' corner at code 0 fell to 62
kHz, the model's crossing left the sweep, and the bench stopped with "values never cross". A bench
that stops is no catch. The bench now finds the crossing in a coarse sweep of nine tones from 25 to
400 kHz and then in a fine sweep of seventeen tones within 15% of it, and the fault reads Q 0.92
and an f0 error of 6.9% (``signoff sim`` of the model bench at tt on the patched copy).

Decoder reset from time zero
----------------------------

The first model testbench declared rst_n with an initial value of 0. A declaration's initial value
makes no event, so the asynchronous reset never ran and every route stayed unknown, which took the
filter input from neither in nor test_in. Testbenches now assign rst_n at time zero. Under d_cosim
the Icarus shim passes only changes from an all-zero start, so a pin already low at time zero never
reaches the decoder either, and the routes bench drives rst_n high at time zero and pulses it low
from 0.1 to 0.3 us.

Route check read before the routes settled
------------------------------------------

The first routes bench took its baseline 1.85 us after the routes switched and read an out gain of
1.033 and a test_out gain of 1.134. Switching the routes kicks out by about 60 mV, which rings for
several microseconds, while the test buffer is still slewing its 10 pF down from the level that
test_out floated to. The bench now takes out's gain against the normal-mode reading at 1.9 us and
reads test_out first 4.5 us after the load.

Decoder through the flow
------------------------

* ``set_placement_padding -masters`` given the Liberty cell object of conb_1 stopped detailed
  placement with DPL-0039, because the option takes master names. The script passes the name.
* The first core area (10 10 60 60 um) was snapped to the site and row grid with IFP-0028, and its
  56% utilisation sat close to the 0.60 placement density. The core corners now lie on the 0.46 by
  2.72 um grid, and the die grew to 80 by 80 um (about 40% utilisation).
* Icarus 13 stops with an internal error ("Empty NexusSet from wait expression") on
  ``wait ($realtime >= T)``, so the decoder testbench waits by fixed delays.

Bench faults
------------

* The trim bench's ``wrdata`` files were written in the project's root, not in the run folder, and
  a stale file from an earlier code could be read. ngspice now starts in ``$SIGNOFF_DIR``.
* The stab bench lost its first phase margin at ``reset``. The value is now kept in a control
  variable across the reset.
* The tempco bench compared reference names as strings, which ngspice's control language reads as
  vectors. A numeric loop variable replaced them.
* The THD post-processing resampled its window onto 2,048 points (48.8 ns), and the sampler's
  nanosecond kicks folded onto the low harmonics: h5 and h15 read near -56 dBc at tt where the
  converged values are below -100 dBc, and thd_db read 1.5 dB high. The spectrum now integrates
  the piecewise-linear record exactly.
* The tempco bench's supply sweep set 27 C before each ``reset``, which returns the circuit to the
  deck's temperature, so the supply slope was taken at the corner's own 0 or 70 C (f0 at 1.62 V
  equalled f0 at 0 C at ss_cold). The sweep now sets 27 C after each reset, and the supply slope
  reads 0.19% at ss_cold and 0.18% at ff_hot (``signoff sim`` of the tempco bench), against 0.22 and
  0.13% before.
* The trim bench ran 32 ``.ac`` sweeps a sample, every code on the tester's path and on the in/out
  path, each from 10 kHz to 1 MHz and after a ``reset`` that reads the whole deck again, and the
  yield row's 200 samples took about nine tenths of CI's CPU time. In scratch runs of one sample's
  search deck the operating point and the reset took about 0.35 and 0.25 s of CPU a code, and the
  81 points of a sweep about 0.04 s. The bench
  now halves the codes, four crossings a path or five when the search ends at code 0, in one
  ngspice in pipe mode that alters the trim sources without a reset, and sweeps 70.8 to 141.3 kHz
  on the points of the former sweep. One yield sample took 20.1 and 22.1 s before and 5.7 and
  5.9 s after (two samples of ``signoff sim signoff/pemgmc.toml trim --corner tt --samples 2
  --at vdd=1.62 --at temp=27 -j 1``, since one sample is refused), and the 200 samples with
  ``-j 4`` took 19 minutes 12 seconds (75 CPU-minutes) before and 5 minutes 29 seconds
  (22 CPU-minutes) after, on an 8-core 2.6 GHz machine shared with other work (revision e865105
  against 4f81b7a, extracted core). Every figure that the bench prints is unchanged in all 200
  samples and at tt, ss_cold and ff_hot.
* ``signoff sim --at vdd=1.62,temp=27`` is read as a sweep of one name. The spread target gives one
  ``--at`` for each name.
* The spread tests keep ngspice logs as cases, which the project's ``*.log`` rule hid from git. The
  case folder re-includes them.

Layout script
-------------

* Devices generated with ``viasrc 0 viadrn 0 viagate 0`` lose their first-metal strips too, so
  every stub landed on bare diffusion and LVS saw every device open. The script keeps the
  generator's default contacts.
* Magic's ``select area metal1`` ignores paint inside subcells until they are expanded, so the
  script's probe of a device's terminals found nothing. It expands the cell first.
* Via2 (0.28 um) on 0.26 um metal2 tracks left notches that Magic reported as 544 via2.4a errors.
  The tracks are 0.3 um wide.
* Under the sign-off tool's start-up file (HSPICE compatibility mode), every point of the trim
  DAC bench's compliance sweeps falls back to gmin stepping, so the bench takes 5 to 9 minutes per
  corner where the same deck without that mode runs in 13 seconds. Raising ngspice's iteration
  limits did not help. Once the model, decoder and flow benches were added, it started after the
  yield row's samples and ended the spec stage 8 minutes later (CI took 26 minutes 53 seconds). Its
  compliance sweeps now step by 20 mV and its knee sweep by 5 mV, which takes the bench to
  2 minutes 20 seconds at ss_cold with the same figures within 0.04 points (tail1 0.19 against
  0.20%, btail 0.85 against 0.89%). Listing it first in the configuration did not move its start,
  and it still runs last, now for about 2 minutes (CI took 22 minutes 18 seconds).

MIM units over-counted by extraction
------------------------------------

The kit's MIM generator covers the whole top plate with metal4, and Magic's sky130 rules count the
metal4-over-metal3 overlap under capm as capacitance between the plates, which capm shields in
silicon. A lone 25 x 25 um unit of the generator extracted 55.3 fF more than the kit's device, 4 to
5% of a unit, and the trim had been centred on it. Each unit is now drawn by the layout script
with a 1.2 um strip of mimcapcontact under a metal4 strap, which covers 4.8% of the capm. One unit
extracted alone (Magic ``extract all`` and ``ext2spice cthresh 0`` on a scratch cell, then ngspice
with the kit's combined models at each corner) gives 1271.79, 1427.95 and 1124.15 fF against the
kit's device at 1265.05, 1421.20 and 1117.40 fF at tt, ss with high capacitors and ff with low
ones, that is +0.53, +0.48 and +0.60%. The extra 5.94 fF between the plates and 0.81 fF from the top
plate to the substrate are counted in those figures. The pair's body, tied to its tail in the same
change, lowered f0 by about 3%, and the two changes together left the trim at codes 7, 12 and 2
with the unit still at iref/99.

Core layout
-----------

* The first straps to the top plates began at the capm edge and left a 0.195 um gap to the
  strap, which ends inside the plate, so the top plates were open and metal4 spacing failed at
  the strap ends. The extensions now start 1 um inside the plate and overlap the strap.
* After the top plates were routed in the gaps between units, mid and fout were still coupled by
  14.8 fF, because their metal3 columns, and those of en_b and fout, ran side by side over the
  whole height. The columns are reordered so that vdd runs between fout and mid, and the coupling
  is 4.3 fF.

Output buffer saturation margins
--------------------------------

An operating point of the macro at ff_hot, code 7, left the buffer's diode-side pmos cascode
(XM3C) 5 mV into triode, and at ss_cold the DAC's buffer tail sink (XMbt) kept 23 to 27 mV of
margin. The cascode bias came from a regular-Vt diode (pfet_01v8 W = 2, L = 1), whose Vsg moves
against the lvt mirror's by about 66 mV from ss to ff, and the diode side of the mirror has only the
lvt mirror's Vsg to share between mirror and cascode, about 0.37 V at ff_hot.

* Regular-Vt cascodes with a regular-Vt diode were tried first, so that both would track. The
  kit's pfet_01v8 needs about 1 V of Vsg at 5 uA, and the mirror fell 0.45 V into triode.
* An lvt diode W = 0.42, L = 8 tracked within 13 mV over the corners but left the mirror only
  about 10 mV. At L = 20 the mirror kept 0.15 V and the cascode 35 mV at ff_hot. At L = 14 both
  keep 88 to 109 mV at ff_hot.
* The tail sink's cascode (XMbtc) was given three fingers for each sink finger, so its lower Vgs
  leaves the sink 59 mV at ss_cold.
* The pair cascodes' bias diode (XMB) was widened to W = 0.55 to move about 25 mV from the pair to
  its cascode, which had 28 mV at ss_cold with the input at 1.15 V. W = 0.84 moved 50 mV and left
  the pair 25 mV.

``make records`` reads every device's margin with the input at 0.75, 0.9 and 1.15 V (schematic,
since extraction renames devices). At 0.9 V the least margin is 67 mV at tt (XMbt), 57 mV at
ss_cold (the pair) and 79 mV at ff_hot (XMbt). At ss_cold with the input at 1.15 V the pair
cascode (XM1C) keeps 49 mV and the mirror that feeds its bias diode (XMPM) 28 mV, where the input
range's upper end meets the low supply. Everything else keeps at least 52 mV at every level.

Output buffer transconductance from its terminals
-------------------------------------------------

The buffer bench read its transconductance from the pair's device probe, which extraction would
lose. Taken as the AC current into an output held at 0.9 V, with the bias from the trim DAC, it
read 131 uS at tt and 121 uS at ff_hot against 135 and 136 uS from the probe, below the 130 uS
row. The buffer tail went from 55 to 61 fingers of 18 units (10 to 11 uA), and the bench reads 150,
164 and 139 uS at tt, ss_cold and ff_hot (schematic). The supply current rose from 12.4 to 14.0 uA.

Route changes disturbed the filter's tails
------------------------------------------

The test buffer's and the tuning sink's cascode gates were switched onto vcasc when their route
was set, and 220 cascode fingers shared their charge with the line that also biases the filter's
tail cascodes. At ss_cold vcasc fell from 0.62 to 0.44 V when route_out was set and took about
5 us to recover, out moved by 160 mV and test_out was still 20 mV from its level 4.4 us after the
load, so the routes bench read a test path gain of 1.015 and failed. The two cascodes now sit on
vcasc at all times, since their sinks carry no current while their route is off, and the bench
reads 0.879 at ss_cold.

Model out of band
-----------------

With its parameters from the model bench at tt, the model read -12.81, -25.98 and -39.87 dB at
215, 464 and 1,000 kHz against the transistors' -13.12, -27.69 and -46.07 dB (model testbench
against the model bench's transistor sweep, code 7, before the change). One pole a lag was not the
cause. fin reaches fout through the first OTA's pair and tail, about 51 fF, and at 1 MHz that
current cancels much of the filter's own response. The model bench now reads it as the current
into fout with fin driven and mid and fout held, and the model adds C_BRIDGE*d(fin)/dt to fout.
The same comparison then read -13.17, -27.79 and -45.71 dB, and the new rows read 0.015 to
0.056 dB at 200 kHz and 0.08 to 0.87 dB at 1 MHz over the three corners.

Model with unknown routes
-------------------------

The model chose fin with ``route_in ? test_in : in`` on reals, so an unknown route gave 0.0 and
drove out to 0 V with nothing flagged, for example with rst_n tied high at the port. The routes
are now held off until rst_n is 1, an unknown route keeps in and makes out NaN with an error, and
the decoder bench has a model with rst_n tied high, one tied low, and a frame with an unknown bit.
Icarus 13 would not evaluate ``$bitstoreal`` in a localparam, so the NaN is set in an initial
block.

Power-down bench without a reference
------------------------------------

The first no-reference phase set the reference's supply to 0 V with ``alter`` ahead of
``reset``, which returned the source to its deck value, so the phase read 14 uA and 0.454 V on
iref. The ``alter`` now follows the ``reset``, and the phase reads 0.48 nA at tt.

Supply surge on wake
--------------------

On en rising, iref charged its gate line from the reference's 1 uA while the reference cascode
waited for vcasc, which one pmos unit charges across about 2 pF of cascode gates. iref rose to
0.51 V against 0.454 V, and vbig went to the rail because its own cascode also sat on vcasc. When
vcasc arrived, the buffer's and the test buffer's tail sinks conducted hundreds of microamps. A wake
out of normal operation (wake bench, en low for 50 us, tt, revision a82db81) read 200.8 uA above
the settled 14.0 uA with the routes off and 322.4 uA above 54.2 uA with route_out set, and out fell
to 0.62 V. The reference cascode and vbig's cascode now take their gate from vcb, a diode of their
own fed by one unit, which drives only those two small gates and is up before vcasc. The same wake
read 0.21 and 0.81 uA (``signoff sim`` of the wake bench at tt, revision 8560b5b).

Test path lag after the wake repair
-----------------------------------

With vbig's cascode moved off vcasc, the trim bench's test path lag at tt rose from 0.441 to
0.756 degrees, over the 0.6 degree row. The test buffer's 220 cascode fingers couple the tone at
ttail into vcasc, and vbig's cascode on vcasc had partly cancelled that disturbance. Feeding vcasc
from four units into four diodes brought the lag to 0.47 degrees, but vcasc then rose while iref
and pgate still overshot, and the wake with route_out set read a 30.3 uA surge. In hand runs at
tt with signoff's start-up file, three units with 1 pF on vcasc gave 0.49 degrees, a surge under 1 uA and a 40.0 us wake-up,
against 0.52 degrees, 0.2 uA and 42.5 us for two units with 1 pF. The DAC now has three units,
three diodes and a 22 x 22 um MIM on vcasc. ``signoff sim`` of the trim, wake and power-down
benches read a lag of 0.487, 0.453 and 0.523 degrees, a surge of 0.90, 0.20 and 2.02 uA and a
wake-up of 39.9, 53.9 and 34.4 us at tt, ss_cold and ff_hot (revision 17fb898, core as drawn
before its tail capacitor). The tester's nominal path lag became 0.49 degrees.

Tail capacitors and the second harmonic
---------------------------------------

The first cut of the stopband repair put two 25 x 25 um units (2.53 pF) on each OTA's tail. In
``signoff sim`` of the THD bench on the schematic core at tt, the second harmonic rose from -82.1 to -45.6 dB and
THD from -47.95 to -43.57 dB, because the tail capacitor takes a share of the tail current as the
common mode moves, which modulates the pair's gm at the signal frequency. Hand runs of the top
and THD decks with ideal capacitors on each tail in turn (without signoff's start-up file, see
below) showed that ota2's tail capacitor changed the gain at 3 MHz by less
than 1 dB, because ota2's bridge starts from mid, which C1 has already filtered. One 2 pF MIM on
ota1's tail alone gives -59.5, -59.5 and -58.7 dB at 3 MHz at tt, ss_cold and ff_hot on the
schematic core with an ideal capacitor, with THD of -46.1, -45.5 and -47.3 dB for 1.9 pF.

The pocket junction in the schematic
------------------------------------

The kit's pwell to deep n-well diode with the pocket's area (329.6 um2) and perimeter (74.5 um)
on each tail stopped ngspice's operating point in every deck that starts from one (idd, psrr,
startup and routes at tt): gmin and source stepping both failed. 10 um2 converged, but to a point
with tail1 20 mV low and 0.5 uA more supply current while the diode itself carried 1.4 pA, and
100 um2 failed again. Magic's extraction has no device for this junction either, so signoff's LVS
refuses an OTA schematic that holds it. The macro netlist now holds each junction as its
capacitance at the tail's bias, 126 fF from each tail to vdd for the redrawn pocket (410.5 um2,
82.5 um), and the item stays in the pending list with its reason.

Model out of band with the tail capacitor
-----------------------------------------

With ota1's tail capacitor, the model bench on the schematic core at tt read the model at
-49.19 dB at 1 MHz against the transistors' -42.62 dB, 6.57 dB apart against the 2 dB row. The
capacitor takes the bridge over above about 1 MHz, while the model added C_BRIDGE*d(fin)/dt at
every frequency. The model bench now also drives fin at 1 MHz, reads the bridge there as a
capacitance in series with a resistance, and the model passes fin through the pole of that time
constant before the bridge. The same run then read 0.16 dB.

Scratch runs without signoff's start-up file
--------------------------------------------

Decks copied out of a ``signoff sim`` run folder and run by hand read 16.35 uA of supply current
where the bench had read 14.06 uA, because the hand runs left out the start-up file that signoff
writes (ngbehavior=hsa among others). Hand runs now point SPICE_USERINIT_DIR at a folder with the
same lines.

Drawn OTAs lagging
------------------

The first drawing of the core stacked each OTA as pocket, nmos rows and pmos rows, and ran every
net to a bundle of metal3 columns. The mirror diode nodes d1, d2 and d3 carried 43.8, 37.1 and
35.1 fF of wiring, d1 and d2 ran side by side for 54 um, and the model bench on the extracted core
read a lag of 1.76 degrees for ota1 at tt against 0.93 on the schematic. The redrawn core puts each
pocket beside its nmos rows and under its pmos rows, so that d1 and d2 rise a few microns to their
mirror, and keeps the tail between d1 and d2 and between the fin and fout gate tracks. The wiring
is now 11.1, 16.5 and 12.0 fF, d1 and d2 couple by 0.08 fF, and ota1 lags 1.153, 1.157 and
1.184 degrees at tt, ss_cold and ff_hot (run of revision 9c9c0ff). With every core wire removed
from the extracted netlist the lag reads 0.937 degrees, and about half of what remains on each
diode node lies inside the kit's device cells, so routing alone cannot bring ff_hot much further
below the 1.2 degree row.

Planted fault for the drawn OTAs' lag
-------------------------------------

Once the lag row read the drawn OTAs, the planted long mirror in the OTA schematic no longer
reached it. The same length typed into the layout script broke the drawing itself (LVS found four
unmatched diode nodes), because the script's rows are placed for the drawn mirror's size, and the
model bench then read no transconductance at all. The fault for the lag row is now a slip in the
layout alone, the dummies of the first mirror group tied to d1, which LVS drops as shorted dummies
and which raises the lag to 1.30 to 1.33 degrees. Moving d2 into the track beside d1 in the
pmos channel changed the lag by only 0.002 degrees, because that channel is short. The schematic's
long mirror stays as a fault of the core configuration, where LVS catches it.

Tail sinks in one-micron fingers
--------------------------------

The trim DAC mirrored the output buffer's tail (61 fingers) and the test buffer's (220 fingers),
with their cascodes (183 and 220 fingers), from a 1 um reference finger. Magic extracts every
finger as a device of its own, so the first drawing of the DAC extracted as 1146 devices against
340 in the schematic. The trim bench at tt took 52 s against 7 s, which would have put the yield
row alone over 20 minutes of CI, and the dac bench took 10 minutes a corner. The reference finger
is now 4 um wide and carries four times the current (16 pmos units in place of 4), and the sinks
and cascodes run 4 um fingers: 15 and 45 for the output buffer, 55 and 55 for the test buffer. The
DAC extracts as 632 devices, the trim bench takes 22 s and the dac bench 111 s at tt. The output
buffer's tail is 60 in place of 61 reference fingers, 1.6% less current, and the macro draws about
0.55 uA more.

Rows of facing strips and close vias in the DAC
-----------------------------------------------

The DAC's channels take metal1 strips from the row below and the row above. Where strips of two
nets met at one x they came within 0.04 um, and where unit risers in neighbouring slots landed on
neighbouring tracks their via2 pads came within 0.17 um. An empty track now separates the diode
row from the small-device row and the pmos row from the pmos switches, a riser takes a slot only
where its neighbours land at least two tracks away, and the upper row of each pair of sinks puts
its output strips where the lower row has vss. The row of three output-buffer cascodes over one
sink was first placed 0.3 um off centre, because the row's width counted one gap too few, which
put the facing strips side by side. Adjacent vss (and vdd) tracks of neighbouring channels tied to
the ring one track apart and failed via and metal2 spacing until the channels were reordered.

Latch-up spacing in the drawn blocks
------------------------------------

Units and sinks of the DAC lay up to 45 um from the nearest substrate tap, and the middle of the
output buffer's pair and cascode rows over 15 um, which breaks the kit's LU.2 rule (984 errors in
the DAC). A substrate tap strip on local interconnect now runs along the middle of every channel
of the DAC and the empty track of the buffer's middle channel, joined to the ring at both ends.

Buffer phase margin on the drawn pair
-------------------------------------

The first drawing of the output buffer read 59.35 degrees of phase margin at ff_hot against the
60 degree row. The pair's drains x1 and x2, where the second pole sits, carried 88 to 96 fF of
wiring, about 48 fF of it coupling to the tail from 48 separate finger strips, and the separate
fingers doubled the drain junction against the schematic's shared diffusion. Two-finger pair cells
that share their drain bring x1 and x2 to 72 to 75 fF, and listing the cascodes drain first puts
x1 beside out at each group's edge, which keeps about 0.4 degrees more than x1 beside x2. The
margin is 61.4 degrees at ff_hot and 63.3 at tt on the extracted buffer.

Hidden open through the substrate
---------------------------------

The vss of the DAC's rows above the unit array reached the array's vss, which carries the port,
only through the substrate taps, and LVS reported the open. Two metal3 risers, one at each side,
now join the array's top vss track to the rows' vss.

Drawn widths from a finger count
--------------------------------

The test buffer's enable switch was drawn as two fingers of 4 um where the schematic has W = 8 as
two fingers, because the script divided the wrong total. LVS read W = 4 against 8, and while LVS
failed the planted fault was also reported as not caught, because no LVS item went from pass to
fail. Both widths now come from the schematic's totals.

Block benches too slow for a block configuration
------------------------------------------------

The buffer bench (72 s at tt) and the test mux bench (55 s a corner) hold many figures, most of
them outside their block's row. Each block configuration runs a short deck that keeps only the
part behind its row and prints the figure the same way: buffer_gm.sp for the transconductance
and test_mux_ron.sp for the on-resistance, 2 s each.

DAC faults planted in a schematic that is no longer simulated
-------------------------------------------------------------

The trim DAC's two circuit faults were patches on its schematic (tail2's fixed array indexed
[18:2], and the switch that grounds iref in power-down left out). With the DAC drawn, the models
configuration simulates its extracted layout and no longer reads the schematic, so neither patch
would move its row. They are now slips in the layout script: an itune row of the unit array typed
with tail2's letter, which lowers Q to 0.607 in the model bench at tt, and the iref switch drawn
with its drain on ubias, which leaves 199.6 uA flowing with en low at tt.

Output leakage through narrow mirror fingers
--------------------------------------------

With every block extracted, the out_leak row read 1.30 nA at ff_hot against 0.65 nA with the
output buffer's schematic. The nmos cascodes, drawn as six separate fingers each, gave out twice
the schematic's drain junction, and they were redrawn as two-finger cells that share their drain
(W = 60 in eight 7.5 um fingers, 8.7 um2 on out), which left the row at 1.30 nA. The leakage came
from the pmos mirror, drawn as two 4 um fingers a side where the schematic has one 8 um device: in
the kit's model a 4 um pfet_01v8_lvt finger leaks about twice as much per width at ff and 70 C, and
with en low about 1.5 nA flowed from vdd through XM4 and XM4C into out held at 0.5 V. The mirror
is now one 8 um finger a side between dummies, with an n-tap strip along the shared channel for
the taller fingers, and the row reads 0.61 nA at ff_hot. The phase margin at ff_hot rose from
61.2 to 62.1 degrees.

Operating points in gmin stepping
---------------------------------

Every operating point of the macro went through ngspice's gmin stepping, about 700 iterations,
because Newton's method from zero does not find the bias chain of the DAC, the output buffer's
loop or the otas' diode nodes. With the schematic DAC this cost about half a second a point, and
with 1000 extracted devices in the macro several seconds. The macro netlist and the block benches
now give the bias lines, the buffer's inner nodes and the otas' diode nodes their levels at tt as
first guesses (.nodeset), which ngspice releases before it solves the point. An operating point of
the trim search then takes 60 iterations, and the dac bench's compliance sweep 969 iterations in
place of 16,587. The trim bench at tt printed the same code and figures to the fourth digit.

Models configuration over its time budget
-----------------------------------------

With every block extracted, the first whole run of the models configuration took 33.5 minutes on
8 cores (26 minutes of rows, 7.4 of planted faults), against a 20 minute budget. The yield row's
trim bench took 103 CPU-minutes, and the top and buffer benches about 22 each. Four changes
brought it down: the tail sinks in 4 um fingers (above), the first guesses of every operating point
(above), the mismatch samples of the yield row searching only the tester's path, whose code alone
decides their pass, and the top bench's tones and the buffer's settling runs taking steps of up to
100, 10 and 5 ns between the sampler's edges where they had been held to 20, 2 and 1 ns. The last
moved the top bench's pass gain at tt from -0.0462 to -0.0448 dB and its 1 MHz gain from -43.864 to
-43.875 dB, and the buffer's settling time from 131.8 to 133.3 ns. The models configuration then took 18.2
minutes (746 s of rows and 347 s of faults, clean-clone run of revision 4c54715).

First guesses as initial conditions
-----------------------------------

The first CI run with the first guesses read the start-up settling as 12.1, 12.3 and 16.6 us
against 40.9, 50.5 and 32.5 us before. The startup bench runs its transient with uic, and ngspice
then takes every .nodeset as the node's initial condition, so the bias lines started at their
levels at tt in place of zero and the bench no longer showed the start-up. The bench now sets
every guessed node to zero with .ic, which gives back 40.9 us at tt, and a bench test fails when
a guessed node of the macro lacks its zero there.
