Design notes
============

Each note records a design failure met while MOLT was built, with its cause
and the fix. The runs named here are ``signoff sim`` runs of the project's
benches on the schematic unless a note says otherwise.

Slope fell with temperature at the planned rsil share
-----------------------------------------------------

With 5.8 % of R1 in rsil, which cancels the growth of ΔVbe found by the
``core_char`` bench, the closed loop read a slope V(ptat_out)/T that fell by
1.2 % from 0 to 105 °C at typical. The resistors alone were correct: one rppd
unit measured +160 ppm/K and the rsil segment +3115 ppm/K, which give R_out/R1
the planned −170 ppm/K.

The cause is the output conductance of the L = 3 µm mirror. Mp_out and Mp_b see
drain-source voltages that differ by V(vb) − V(ptat_out), and that difference
falls from about 0.31 V at 0 °C to about 0.02 V at 105 °C, so the mirror ratio
moves by about 1 % across the range. The difference does not depend on the
supply, which makes the error a linear function of temperature like the
diode's own, and the same rsil share can cancel both.

The rsil share was cut to 1.9 % (13.5 µm of 0.5 µm rsil). The hold loop then
reads within ±0.4 °C of its own best line at typical. The smaller share also
cuts the sensitivity to rsil moving against rppd by three.

ngspice control lines
---------------------

Two traps of ngspice's control language cost runs here. A comparison written
with ``>`` or ``<`` in a ``let`` line is taken as output redirection, so the
benches use ``gt``, ``le`` and their kin. A ``.param`` value is not visible to
``let``, so the slope constant reaches the control block through a B source
(``bslope ks 0 v=slope_v_per_k``).

Amplifier gain capped by the NMOS output conductance
----------------------------------------------------

The first cut of the amplifier gave 58 dB. The kit's sg13_lv NMOS has an
intrinsic gain gm/gds of only 25 to 56 at any channel length, so the first
stage stops near 30. Every NMOS sink was cascoded, which gives 70 to 74 dB at
every corner. A cascode on the input pair has no headroom at ss and 1.08 V.
The locked limit of 60 dB is met, and the design target of 80 dB of finding
F12 is not. Reaching it needs gain boosting or a third stage.

Systematic offset from the sink ratio
-------------------------------------

The output-stage sink mirrored 4 µm fingers from 2 µm ones, and its
drain-source voltage differed from the replica's, which left y 31 mV below x
(0.95 mV of input offset). Equal finger widths, cascodes and a level shift
brought the offset under 0.13 mV in the gain bench.

Trim step over corners
----------------------

The DAC step first ranged from 0.069 to 0.18 mV over the corners, because the
unit and its bias devices had different finger widths. With identical finger
shapes (series NMOS, 0.5 µm PMOS fingers) the step follows PTAT alone, from
0.087 mV at slow, 0 °C to 0.138 mV at fast, 105 °C (``comparator`` bench).
A code found cold was then 38 % too strong once the die was hot, and at slow,
0 °C the DAC spanned only ±5.6 mV input-referred. The next note covers the
fix.

Temperature-flat trim bias
--------------------------

A constant 130 nA unit bias from a bench source still gave a step that grew by
8.7 % from 0 to 105 °C at typical (0.1028 to 0.1118 mV), because the input
pair's gm/Id falls as it leaves weak inversion. The unit current therefore
needs about −790 ppm/K. ``molt_trim_bias`` sums a PTAT share (ten series
0.5 µm by 4 µm NMOS fingers off the amplifier's bias diode) and a Vbe share
(Vbe over 14 rppd units, a tenth of it folded into ``tbias``), and the DAC's
own 70-finger diode divides the sum among the units.

The first cut held the base of a replica npn13G2 at Vbe with a two-stage loop
around its collector. Transients were right, but an operating point started
from the end of a transient landed on a state in which the replica's
collector sat at 50 mV with 0.7 µA still flowing into it, and operating points
from scratch failed at typical, 0 °C and slow, 105 °C. The replica is now a
plain diode fed by a tenth of Mp_a, and an NMOS pair with its diode load on
the resistor side forces the top of the resistor to the diode's level. With
the resistor at 0 V the pair pulls the PMOS gate low, so the loop starts on
its own. A 1.35 pF cap_cmim on the PMOS gate sets the loop's dominant pole.
The first cut with 15 resistor units spanned ±6.37 mV at slow, 0 °C, so one
unit was taken out.

From 0 to 105 °C the step now moves from 0.1199 to 0.1204 mV at typical
(+0.4 %), from 0.1049 to 0.1074 mV at slow (+2.4 %) and from 0.1367 to
0.1381 mV at fast (+1.0 %), against ±3 % (``signoff sim signoff/molt.toml
comparator --corner typical,slow,fast --at temp=0,105``, extracted
amplifier). The span either side of code 64 is ±6.70 mV at slow, 0 °C and
more everywhere else.

Comparator bench operating points
---------------------------------

The balance sweeps of the ``comparator`` bench are DC sweeps after the
transient trials. Started from the last transient point, or from the last
sweep after a change of code, ngspice's operating point stopped in an npn13G2
diode fed by a current source alone: first the bench's own input-level diode,
then the trim bias's diode. The bench now drives the input level from a
source that follows the core's Vbe, takes each balance point as a fresh
operating point after a reset, gives the trim bias's diode a nodeset at its
0 °C level, and adds 1 TΩ from every node to ground (ngspice's ``rshunt``)
for these operating points. Without the last, one point in a few still
stopped at fast, 0 °C.

Search started before the core was up
-------------------------------------

With the reset released 2 µs after the supply ramp at slow, 0 °C, pgate was
still 0.13 V from its final level when cal rose and moved by 143 mV during the
search. The SAR now takes the start-up block's sense node, through a kit
buffer, as ``ready``, and waits for it through a two-flop synchroniser and a
settle count. With a count of 8 cycles the loop still opened on a sink bias
68 mV short of its level and pgate moved by 21.7 mV (23.7 mV at 105 °C). With
16 cycles and the reset released at the end of the ramp, pgate moves by 8.0
and 9.0 mV at 0 and 105 °C, and the residual offset is within 0.002 mV of
that with the release at 30 µs (``sensor`` bench, schematic).
The settle count was later removed (see "Calibration waited for the closed
loop").

Loop bench phase wrap
---------------------

The hold loop's phase read 254° at typical, 0 °C, one turn away, so its
margin printed as 434° and the lower of the two margins came from the normal
loop. The bench now takes each margin as the distance of the loop's phase
from −180°, and the hold loop read 74.2° there.

Hold loop margin after the cascode
----------------------------------

With the degenerated, cascoded mirrors the hold loop's gain fell to 21 to
26 dB, and its crossover (150 to 550 kHz) met a sharp phase rise between 180
and 560 kHz. At fast, 105 °C its phase came within 9.6° of −180° (``loop``
bench, extracted amplifier). The rise came through the Miller capacitor,
whose y plate was parked on x during calibration, so pgate reached the first
stage and the sink's replica through 4 pF. With the plate parked on a level of
its own (next note) the hold loop reads 102° to 106° at typical and fast, 0
and 105 °C.

Miller capacitor switch at pgate
--------------------------------

No PMOS switch of reasonable size stays under 1/gm6 (about 5 kΩ) at pgate,
which sits at 0.58 V at ss and 1.08 V (a 4 µm device measured 18 kΩ). Only the
plate on y is switched and parked on x during calibration. The plate on pgate
stays connected, so the hold amplifier drives Cc as well while the loop is
open.

Comparator Miller load
----------------------

The comparator transistor's gate-drain capacitance, multiplied by the stage's
gain, added about 0.8 pF on y, so a −0.1 mV trial read wrong after eq released
y. A cascode on the comparator transistor fixed the typical corner.

Gain bench convergence
----------------------

The npn13G2 that sets the bench's input level diverged in its self-heating
model, and a stiff servo stalled the operating point. The bench diode runs with
``selft=0``, the servo's DC gain is 10, and the bench gives nodesets.

Search read three codes low
---------------------------

In the first whole-circuit runs the search ended at code 61 at typical and 58
at slow, with a residual offset of +0.22 mV and +0.30 mV (``sensor`` bench, no
mismatch), while an operating point at fixed codes put the best code at 63 or
64. Only 7 of 20 mismatch samples at slow met 0.3 mV, and every residual was
positive.

The comparator stage trips 1 to 1.5 mV of y above x. With y equalised to x,
cmp went to its high rail in every eq phase and had to slew back through a
cascode in triode within 0.5 µs, so trials that brought y several millivolts
above x were still read as low. In closed loop y also sits about 2.3 mV above
x at slow (the output stage and its replica see different drain voltages),
which a comparator balanced at y = x cannot see.

While clk is high, eq now shorts y to cmp, so the comparator stage settles as
a diode and each trial starts at the stage's own trip level. Because the
comparator stage is a quarter-scale copy of the output stage on the same sink
bias, that level follows the closed loop's own y. The switch is a lone PMOS
(1 µm by 0.5 µm), because y never falls below about vdd − 0.45 V. An NMOS half
leaked into cmp, which is held at vss in normal mode, and moved the closed-loop
offset at ff and 105 °C by most of a code. The comparator's cascode was
narrowed to 2 µm so that it stays saturated while cmp rests at y.

After the change the search ends at the best code at typical and slow, and one
code low at fast (+0.137 mV). 19 of 20 mismatch samples at slow meet 0.3 mV,
which meets the row with no margin. The fast corner was fixed later (see the
note on the sink filter).

Sink switched at its gate
-------------------------

The output-stage and comparator sinks were first disabled by switching their
gates, which shared the gate charge with the 4 pF sink filter at every change
of cal. pgate drifted by 12 mV during calibration at fast. The sinks are now
disabled by switches at their sources and their gates stay on the filtered
node, which brought the drift to 2 mV and cut the step at close from 6.6 to
4.4 mV at typical.

Cascoded output stage oscillated at start-up
--------------------------------------------

A cascoded output stage, replica and comparator removed the drain-voltage
mismatch between them, but the output stage lost its self-limiting as pgate
rose, and at slow the start-up went into a relaxation oscillation between the
start-up kick and the output stage (pgate cycling between 0.41 and 0.87 V).
That version was dropped.

Sink filter settles slowly after power-up
-----------------------------------------

The sink bias is low-passed at about 27 kHz (finding F6), and after power-up
it settles over tens of microseconds. At slow the sink node moves from 0.316 V
at 30 µs to 0.338 V at 45 µs, against 0.340 V at the operating point, so
calibration runs on a moving bias and the residual offset still drifts by about
0.01 to 0.02 mV/µs at the end of the run. The start-up at slow, 0 °C takes
27.0 µs against 30 µs for the same reason.

The search also ended one code low at fast, 105 °C (+0.137 mV), and the
``comparator`` bench read a trial 50 µV beyond the threshold wrong after a
−3.2 mV trial at typical and slow: the sink bias was still moving between the
two trials.

Fix: an NMOS (1 µm by 0.13 µm) shorts the filter's output to the replica
while cal is high. With the output stage off, no positive path runs through
the sink then, and at close the 4 pF capacitor holds the settled level, so
the filter keeps its job in normal mode. In the last whole ``signoff run`` the
search ends at code 64 at typical and fast (residual −0.006 to −0.063 mV) and
63 at slow (−0.030 to −0.058 mV) at every temperature. The ``comparator``
bench now reads the 50 µV trial right after a ±3.2 mV trial at typical, slow
and fast (``--at margin_uv=50``); at 25 µV it still reads wrong at slow, so
the stage keeps between 25 and 50 µV of memory there. The start-up time at
slow, 0 °C is unchanged (26.5 µs), so that figure is set by the ramp, not by
the filter.

The bypass costs a dip of pgate just after cal rises, when the filter's
output meets the replica's level. The ``pgate_drift_mv`` figure, taken over
the whole time cal is high, rose at slow from 6.6 to 7.6 mV to 7.1 to
8.9 mV, and with rsil and rppd skewed (``skew=-1``) at slow, 105 °C it reads
10.6 mV, its lowest point 0.17 µs after cal rises, against the 10 mV budget
of finding F2. This is open.

Residual offset taken from the transient
----------------------------------------

A forced-code operating point after the transient did not converge in the
whole circuit (the npn13G2 self-heating model returned NaN during gmin and
source stepping). The residual offset is therefore the average of the input
difference over the last microsecond before the ADC's sample. The same sensor
run at reltol 1e-4 and at 1e-6 gave +0.21708 and +0.21711 mV at typical, so
the transient value is good to well under 1 µV at the end of the run. The
model's ``closed`` deck later reached the same operating point with the
nodesets of the model decks note.

Supply ramp stopped mismatch samples
------------------------------------

``make mc CORNER=ss VDD=1.08 T=0`` gave no value in 3 of 20 samples (5, 12
and 20): ngspice stopped 8.1 to 8.9 µs into the supply ramp with a time step
too small in one npn13G2 of the Q8 array, after the self-heating model
received NaN. Turning the npn mismatch off did not help, so the kit's area
draws were not the cause.

Below about 0.9 V of supply the amplifier cannot regulate and lets pgate rise
towards vdd, the start-up then pulls it down, and the cycle repeats until the
ramp ends. The first pull-down (1 µm by 0.5 µm) dragged pgate by 0.4 V in
30 ns, and the core's current surged at each pull. Both a 20 ns limit on the
time step and a gentler pull-down (0.3 µm by 2 µm) let the stopped sample 5
run to the end on its own. The product takes the gentler pull-down, which
starts the sensor as fast (``startup`` bench: 11.7 to 26.5 µs against 11.6 to
27.0 µs over the corners at 0 and 105 °C), and the bench takes the 20 ns
limit. The stopped runs had printed ``offset_mv = 0``; the bench now prints
no figures from a run that ends early and exits with an error.

The npn13G2 mismatch model
--------------------------

In the last whole ``signoff run`` the 20 ``residual_offset`` samples at slow,
0 °C, all within 0.3 mV of residual offset, read from −23.2 to +19.7 °C off
(samples 5, 12 and 20: +9.1, +9.0 and +13.5 °C). The kit's
mismatch model draws a 10 % sigma on the emitter area of every npn13G2, which
moves ΔVbe by several percent; the architecture leaves this term to the model
and binds no row to it. ``make mc`` takes ``NPN_MISMATCH=0`` and
``RES_MISMATCH=0`` to turn the kit's npn or resistor mismatch off (the bench
sets their ``mm_ok`` with ``alterparam`` and resets). Because the npn draws
then use no random numbers, the MOS draws of a sample differ from those of
the same sample with every mismatch on: sample 10 at slow, 0 °C ends at code
27 with the npn mismatch off and at code 69 with it on.

Mirror mismatch is not calibrated
---------------------------------

The search nulls the amplifier's offset, but a threshold difference between
the core mirrors moves the PTAT current and the output gain directly. With
MOS and resistor mismatch on and npn mismatch off, 20 samples at typical,
105 °C read an rms error of 1.95 °C, worst −3.91 °C, and 3 of 20 lie outside
±2.5 °C (row ``mirror_mismatch_yield`` of the last whole ``signoff run``:
0.85 against 0.95). Before the pull-down was softened, ``make mc CORNER=tt
T=105 NPN_MISMATCH=0 RES_MISMATCH=0`` gave an rms of 2.01 °C with the
resistor mismatch off as well, so the MOS mirrors set it, and ``make mc
CORNER=ss VDD=1.08 T=0 NPN_MISMATCH=0`` gave rms 1.90 °C with 5 of 20
outside.

The estimate agrees: the kit gives the PMOS a threshold sigma of
2.2 mV·µm/√(W·L), 0.37 mV per pair of 72 µm² devices. At gm/Id near 14 /V
that is a 0.52 % current error, which moves the output by 0.52 % (Mp_out
against Mp_b) and by 0.25 % (Mp_a against Mp_b, through ln 8), 2.2 °C at
378 K together. The residual offset after calibration adds up to 1 °C: a
0.15 mV residual is 0.26 % of ΔVbe at 105 °C.

Attempt 1, not kept: Mp_a, Mp_b, Mp_bias, Mp_out at 48 µm by 9 µm (six times
the area) and the start-up sense at 4.8 µm by 9 µm. The rms at typical,
105 °C fell to about 1.2 °C with 2 of the 18 finished samples outside
±2.5 °C (two stopped in the supply ramp before the pull-down was softened),
the lowest phase margin fell from 79° to 63° (fast, 0 °C), and the longer
channel removed most of the mirror's output-conductance error that the rsil
share was sized against, so the typical line tilted from −1.65 °C at 0 °C to
+0.16 °C at 105 °C and the rsil skew reached −2.7 °C. Meeting the row needs
the larger mirrors with a new rsil share and slope fit, and a smaller
residual offset; this stays open as ``mirror_mismatch_yield``.

Attempt 2, kept: every pgate device over rppd degeneration (four 2 µm by
40 µm units, about 21 kΩ, under Mp_a, Mp_b and Mp_out), which drops about
twice the voltage across R1 and cuts each mirror's sensitivity to its own
threshold by about 2.8, with Mp_a, Mp_b, Mp_bias and Mp_out at 48 µm by 3 µm
(twice the old area) and R1 and R_out built from 2 µm by 20 µm units. Together
with the cascode of the next note, 20 of 20 samples at typical, 105 °C lie
within ±2.5 °C (rms 0.79 °C, worst +1.48 °C), and the lowest phase margin is
83.5° (``sensor`` and ``loop`` benches, schematic). No third attempt was
needed.

Reading moved with the supply
-----------------------------

At ss with wcs passives, 0 °C, the temperature error was +1.32 °C at 1.08 V
and −0.32 °C at 1.32 V, because Mp_b worked at 0.33 V drain-source and Mp_out
at 0.63 V, where the output conductance is far from linear. A step of the
processor's supply moved the reading by 5 to 7 °C/V. Mp_a, Mp_b and Mp_out now
carry 25 µm by 1 µm cascodes on one shared gate, ``vcas``, from a 5 µm by 1 µm
diode fed by an NMOS finger off ibias, so the three mirror devices see equal
drain voltages. The sensitivity at 0 °C fell from −5.2 to +0.9 °C/V at tt and
from −7.5 to −1.3 °C/V at ss (``sensor`` bench at 1.08 and 1.32 V, schematic).

Three failures were met on the way. With a cascode on Mp_bias as well, the
core stayed off at typical, 0 °C, because ``vcas`` waits for ibias and ibias
for ``vcas``, so Mp_bias has none. A degenerated load in the hold amplifier
let pgate rest near 0.2 V with both inputs in triode, so its load stays
undegenerated. The loop bench's operating point failed at typical and fast
when the npn13G2 self-heating model returned NaN, so the bench starts the
thermal nodes at zero with a nodeset.

The mirrors work at the edge of saturation at the cold and hot ends of the
slow corner. At ss, 1.08 V, 105 °C Mp_out has 0.162 V against a Vdsat of
0.164 V, and its cascode 0.164 V against 0.154 V (finding F9), taken from the
first cut of the cascode. The equal drain voltages keep the ratio right there,
but F9's margin of 0.15 V above Vdsat is not met.

The cascode also removed the mirror's drain-voltage term, which had done two
thirds of the cancelling of the npn13G2's ΔVbe growth (see the first note),
so the rsil share had to rise from 1.9 % to about 6 % of R1. The error with
rsil and rppd skewed scales with that share, and the ``resistor_skew_error``
row read up to ±6.7 °C. The next note covers the fix.

Curvature cancelled by a Vbe current
------------------------------------

R1 is now four rppd units and nothing else, and ``molt_trim_bias`` adds a
copy of its Vbe/R current into ptat_out (port ``ctat``), where it flows
through R_out. Both resistors are rppd, so the sheet resistance cancels, and
with Vbe falling with temperature the share tilts V/T the way the rsil share
did. The copy is four 9 µm by 2 µm PMOS in series on the follower's gate,
0.22 of xpc's current (0.21 µA at 0 °C, 0.17 µA at 105 °C, typical), found as
the share that makes V/T flattest at typical (about 18 mV at ptat_out at
0 °C, with ±0.22 °C of curvature left). Its 72 µm² of gate mismatches by
about 1.7 % of the copy, about 0.15 °C sigma at 105 °C. R_out went from 36 to
33 units to keep ptat_out near 0.6 V at 105 °C, and the slope constant was
refitted to 1.574353 mV/K. The skew row then read −0.21 to +0.66 °C and the
mirror row 20 of 20 (rms 0.76 °C), schematic with the amplifier extracted.

With ptat_out carrying the Vbe share, the start-up at slow, 0 °C took
32.7 µs, because the follower's loop came up only once its 60 nA tail had
pulled the 1.35 pF gate node down by 0.4 V. The same delay had let the
trim bias settle only after the search could start. An NMOS with its gate
on the diode and its source on ve now pulls the PMOS gate node down while ve
lags the diode by a threshold, and leaks at most 0.73 nA once the loop is up.
The start-up then takes 26.2 µs.

Comparator memory from the parked Miller capacitor
--------------------------------------------------

On the extracted amplifier the ``comparator`` bench reads a trial 50 µV
beyond the threshold wrong after a ±3.2 mV trial at every corner, while the
schematic reads it right. During calibration the 4 pF Miller capacitor's y
plate is parked on x, so x settles slowly after a large trial and is still
about 135 µV off when eq releases, and the replica carries that onto the sink
node. The wiring itself is not the cause: grounding every coupling between
the sensitive trunks moved the memory only from −65 and +38 µV to −53 and
+35 µV at typical, 105 °C.

The plate is now parked on a level of its own, ``park``, set by a 6.6 µm by
2 µm PMOS diode (a third of xm3's width) on 0.5 µA from an NMOS on ibias. That
cut the memory to +9 and −19 µV and read every trial right at the three
corners at 0 and 105 °C. It also moved the search's decision by 0.05 to
0.08 mV towards a lower code at typical and fast, because parking on x had
been hiding part of the search bias of the next note. At fast the search now
ends at code 62 with +0.20 to +0.21 mV of residual offset (``sensor`` bench,
extracted amplifier), while slow is unchanged. Leaving the plate unparked made
it float 0.15 to 0.26 V above y at 105 °C and stopped the bench's operating
point at slow, 0 °C.

Search biased by the comparator stage's level
---------------------------------------------

Every nominal residual offset lay between −0.006 and −0.091 mV. Stepping a
source in series with the amplifier's input in copies of the ``sensor`` deck
put the centre of the decision window at −0.090 mV at slow, 0 °C, −0.037 mV at
typical, 0 °C and +0.007 mV at fast, 0 °C (schematic), against a step of
0.11 to 0.13 mV. After equalize, the comparator stage's diode level on y sits
1.4 to 2.45 mV below the closed-loop y, because xm8 sees about 0.2 V less
source-drain voltage than xm6, and the first stage gains only about 27. The
inverter's trip pulls the other way by an amount that grows with the supply.
The half-step unit has the right sign and size, and the SAR's timing reaches
only the 0.01 mV of kickback on y.

While eq shorts y to cmp, cmp rests at y, 70 to 100 mV above pgate, so xm8
cannot see xm6's drain voltage. Centring the window within ±0.02 mV at every
corner needs a level shift in the equalize loop and a reset of cmp to the
inverter's own trip, which moves the inverter into the drawn amplifier. The
next note covers that change. Note also that the nominal residual lands wherever the code levels
fall, up to half a step from zero even with a centred window: at slow, 0 °C
codes 62, 63 and 64 give +0.068, −0.042 and −0.152 mV.

On the extracted amplifier with the cascoded core, 18 of 20 samples at slow
met 0.3 mV (samples 4 and 19 at −0.308 and −0.348 mV, mean −0.14 mV), against
the 19 that the specification asks for. Three attempts to move the decision
at slow were recorded, each on the extracted amplifier, nominal, slow and
fast at 0 and 105 °C:

1. The comparator's kit inverter replaced by a NOR2 with one input on vss,
   for a lower trip. Codes and residuals did not move (slow code 63, −0.079
   and −0.101 mV).
2. The Miller plate parked on its own level (previous note). Slow did not
   move, and fast went from code 63 to 62.
3. xm8 made 3 % and 6 % wider, so that its level on y rises towards the
   closed loop's. At slow, 0 °C the code stayed at 63 (−0.080 mV), and at 6 %
   slow, 105 °C moved to code 62 (+0.011 mV).

The second was kept for the hold loop and the comparator's memory.

Decision window still off centre
--------------------------------

The ``comparator`` bench prints ``window_centre_mv``, the centre of the
search's decision window less the closed-loop balance, taken at the code where
the search ends, and the ``window_centre`` row binds it to ±0.02 mV. The
amplifier of the previous note reads the following (``signoff sim
signoff/molt.toml comparator --corner typical,slow,fast --at temp=0,105``,
extracted amplifier).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 °C
     - 105 °C
   * - typical
     - +0.009 mV
     - +0.114 mV
   * - slow
     - −0.095 mV
     - −0.055 mV
   * - fast
     - +0.157 mV
     - +0.215 mV

On the schematic fast read only +0.006 and +0.029 mV.

The sensor's search follows these figures. With the corner's own resistor
sheets it ends two codes low at fast, 105 °C and one code low at typical,
105 °C, where the nominal residual offset exceeds the ±0.1 mV of the
``residual_offset_nominal`` row (``signoff sim signoff/molt.toml sensor
--corner typical,slow,fast --at temp=0,105 --at skew=0 --samples 0``,
extracted amplifier).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 °C
     - 105 °C
   * - typical
     - code 63, +0.034 mV, +0.62 °C
     - code 62, +0.151 mV, +0.93 °C
   * - slow
     - code 63, −0.059 mV, +0.48 °C
     - code 63, −0.079 mV, −0.00 °C
   * - fast
     - code 63, +0.093 mV, +0.68 °C
     - code 62, +0.228 mV, +1.11 °C

Two causes added up. While eq shorted y to cmp, xm8's drain sat 0.15 to
0.35 V above pgate behind its cascode, so the stage's diode level lay 1.0 to
2.4 mV below the closed loop's y. And cmp rested 0.11 V (slow, 0 °C) to 0.38 V
(fast, 105 °C) above the kit inverter's trip, so a trial that had to read rise
first carried cmp that far down. The drawn amplifier moves the threshold, not
the balance, by +0.15 to +0.19 mV at fast, where that swing is longest.

Three changes to the amplifier were tried together.

* Level shift. eq shorted y to ``shift``, which a copy of the pbias branch
  (0.5 µA at 27 °C, PTAT) held 0.11 to 0.16 V above cmp through one 480 µm
  rppd segment. A copy of xmpbiasn drew the same current back out of cmp.
  The cascode xmc8 was removed, because with cmp near pgate it has no
  headroom at ss, so xm8's drain was cmp and saw about the output stage's
  drain voltage during equalize. The diode level then lay within 0.1 mV of
  the closed loop's y at slow and fast (operating points, schematic).
* Own inverter. The kit sg13g2_inv_1 gave way to an inverter inside
  molt_amp (port ``comp``), which saw cmp through a 6 µm by 6 µm MIM
  capacitor and was shorted to its own trip by an NMOS while eq was high, so
  every trial started at the trip. An NMOS held the inverter's input low
  while cal was low. Such an inverter has no static threshold, so the bench's
  DC threshold sweep had to be dropped for it.
* Switch charge. The eq switch was 0.5 µm by 0.5 µm with a 0.25 µm dummy on
  each side, and the reset switch had a half-size dummy on eqb. In the layout
  xmin stood between xreset and its dummy, so the cin track lay between the
  eq and eqb tracks (4.07 and 4.14 fF).

Three attempts were recorded. Each figure is ``window_centre_mv`` at 0 and
105 °C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slow
     - Typical
     - Fast
     - Source
   * - 1: level shift, no cascode, coupled inverter
     - −0.044 / −0.060 mV
     - not run
     - −0.114 / −0.151 mV
     - schematic
   * - 2: attempt 1 with half-size dummies on the 1 µm eq switch and on the
       reset switch
     - −0.002 / −0.002 mV
     - +0.001 / −0.000 mV
     - −0.015 / −0.030 mV
     - schematic
   * - 3: attempt 2 with the eq switch halved to 0.5 µm
     - −0.003 / −0.002 mV
     - +0.001 / −0.001 mV
     - +0.001 / −0.007 mV
     - schematic
   * - 3, first drawing
     - −0.065 / −0.075 mV
     - −0.072 / −0.083 mV
     - −0.070 / −0.091 mV
     - extracted
   * - 3, cin between eq and eqb
     - +0.021 / +0.024 mV
     - +0.026 / +0.026 mV
     - +0.035 / +0.029 mV
     - extracted

In attempt 1 the eq switch's charge lifted y by 2.6 mV at release at slow,
0 °C. In the first drawing of attempt 3 the eq track alone ran beside cin
(4.08 fF) and dropped it by 17 mV as eq fell at fast, 105 °C. What is left in
the drawn attempt 3 is charge that the eq and eqb edges leave on y and cin at
release through the wiring, +0.021 to +0.035 mV at every corner. A cure needs
those couplings balanced in the layout to a fraction of a femtofarad, or a
decision that does not depend on them.

The amplifier was returned to the design of the previous note, because the
drawn attempt 3 misses the row as well and does not hold every other row.

* The ``loop`` bench's operating point failed at slow, 0 °C (timestep too
  small), so the ``phase_margin`` row could not be judged there.
* The long-channel inverter and the uncascoded comparator stage leave comp
  at 0.35 and 0.86 V at 1.2 V for a trial 50 µV beyond the threshold, inside
  the 0.4 to 0.8 V band that the sensor bench's SAR input reads as unknown.
  At typical, 105 °C the search then ended on code 64 with −0.083 mV, where
  the comparator bench puts the end on code 63 (``sensor`` bench, typical,
  extracted amplifier).

The attempt stays in the project's history, and the ``window_centre`` row
stays open.

The fast samples follow the window. With 20 fixed-seed samples at ff,
1.32 V, 105 °C, 19 lay within 0.3 mV on the tree before the regulation
monitor (sample 6 at +0.354 mV, ``signoff sim signoff/molt.toml sensor
--corner fast --at temp=105 --samples 20``, extracted amplifier), and 18 in
the first whole run with the monitor (samples 6 and 17 at +0.354 and
+0.332 mV, mean +0.206 mV), so the ``residual_offset_fast`` row is open as
well.

Crossings of process and passives
---------------------------------

The three corners pair ss with wcs passives and npn13G2 and ff with bcs ones.
The crossed pairs were run once, outside CI, at 0 and 105 °C on the fixed
sensor bench and the extracted amplifier: ss with bcs passives and npn13G2 at
1.08 V (``ss_bcs``) and ff with wcs ones at 1.32 V (``ff_wcs``), with each
block's own bench, through a scratch configuration that adds the two corners
to ``signoff/molt.toml``. The rsil and rppd skew (skew = −1 and 1) ran at
typical with the sensor bench (``signoff sim signoff/molt.toml sensor
--corner typical --at temp=0,105 --at skew=-1,1``). The gain, loop and
start-up benches take no skew, so the skew was not run on them.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_bcs, 0 / 105 °C
     - ff_wcs, 0 / 105 °C
     - typical, skew −1, 0 / 105 °C
     - typical, skew 1, 0 / 105 °C
   * - ``sensor`` R1
     - 9408 / 9580 Ω
     - 11466 / 11680 Ω
     - 11466 / 11680 Ω
     - 9408 / 9580 Ω
   * - ``sensor`` temperature error
     - +0.12 / −0.52 °C
     - +1.62 / +1.47 °C
     - +0.50 / +0.75 °C
     - +0.76 / +0.48 °C
   * - ``sensor`` temperature error at 1.08 and 1.32 V, worst
     - −0.52 °C (105 °C, 1.08 V)
     - +1.62 °C (0 °C, 1.32 V)
     - +0.91 °C (105 °C, 1.32 V)
     - +1.27 °C (105 °C, 1.32 V)
   * - ``sensor`` residual offset
     - −0.07 / −0.09 mV
     - +0.20 / +0.22 mV
     - +0.03 / +0.15 mV
     - +0.03 / +0.03 mV
   * - ``sensor`` supply current
     - 46.4 / 65.3 µA
     - 41.3 / 58.3 µA
     - 39.7 / 56.0 µA
     - 48.3 / 67.9 µA
   * - ``gain`` DC gain
     - 73.3 / 71.1 dB
     - 75.1 / 72.9 dB
     - not run
     - not run
   * - ``loop`` lower margin
     - 85.3° / 83.7°
     - 83.4° / 83.9°
     - not run
     - not run
   * - ``startup`` settling
     - 21.8 / 20.2 µs
     - 15.7 / 14.2 µs
     - not run
     - not run

Every block works at both crossings, and every temperature, gain, margin and
start-up figure lies within its row's limit. The supply current exceeds 60 µA
at 105 °C wherever the rppd sheet is low (65.3 µA at ss_bcs, 67.9 µA at
skew 1), because the core current is ΔVbe over R1 and R1 is then 9.6 kΩ. The
supply-current row of the specification binds typical, 27 °C only, where the
reading is 47 µA. The residual offset exceeds ±0.1 mV at ff_wcs and at
skew −1, 105 °C, where R1 is high and the step large, as in the note on the
decision window.

Run time
--------

One sensor run at slow, 0 °C took 38 s of CPU time with the 20 ns step limit
and the filter bypass (``/usr/bin/time`` around ``signoff sim
signoff/molt.toml sensor --corner slow --at temp=0 --at vdd=1.08 --samples
0``). Earlier, with the filter settling during calibration, the same run took
57 s with a 50 ns limit and 66 s with a 20 ns one.

The sensor transient is set by its events, not by the step limit. At
typical, 27 °C a 100 ns and a 250 ns limit cut its CPU time by only 8 %
(127, 117 and 117 s for 20, 100 and 250 ns, the same code and offset within
2 nV), because the clock's edges through the kit buffer take about 45 time
points each, some 700 points in every 5 µs of the run whether the SAR is
busy or not (copies of the ``sensor`` run's deck, ngspice alone). The limit
was left at 20 ns. Starting the clock just before the release stopped the
settle count that waits for ``ready``, so calibration ended at the sample
and the reading was wrong, and the clock runs from the start.

The two forced-code runs of each trim drift sample are operating points in
place of sensor transients, which halves that bench's CPU time (424 s
against 843 s for two samples at slow). Their offsets lie within 0.005 mV of
the forced transients'. In the first whole run with them, the operating
point of sample 9 at 105 °C failed when the npn13G2 self-heating model
returned NaN in every stepping method. Fix: a forced-code point whose
operating point fails is run again as the forced-code transient of the
sensor deck, and the bench prints ``forced_transients``, the count of such
points in the sample. The same whole run added the brown-out, step and sag
rows (18 runs) and the 20 fast samples, and took 45.5 minutes for the rows
and 5.8 minutes for the planted faults on 8 cores (``.ci/run`` on a clean
clone, 52 minutes in all). The last whole run, with the fallback, took 47.6
and 5.4 minutes (54 minutes in all), and one of its 40 forced-code points
fell back to the transient. The ``calibration_time_early_release`` row added
four sensor runs, and the whole run of ``.ci/run`` on a clean clone of
d012a89 took 51.5 and 6.6 minutes (62 minutes in all).

Output still settling at the ADC's sample
-----------------------------------------

The sensor bench first sampled ptat_out at 45.5 µs, 2 to 6 µs after
calibration ends. The model, which predicts the settled output, then read
0.14 °C above the transistors at typical, 0 °C. A run with the sample at
70.5 µs read +0.639 °C there against +0.500 °C at 45.5 µs (``sensor`` bench,
typical, 0 °C, extracted amplifier), and the input difference was still
rising from +6.6 µV at 44 µs towards the +39.4 µV of the closed-loop
operating point.

The cause is the output stage's sink bias. Its low-pass (1.5 MΩ and 4 pF,
about 6 µs) is bypassed during calibration and holds the calibration level at
close. In normal mode the replica settles to a slightly different level, the
sink current follows through the low-pass, and y moves by about 2 mV over the
next 10 µs. The loop answers with up to 50 µV at its input.

Fix: the sensor bench now samples at 57.5 µs, about 16 µs after calibration
at slow, and the interface tells you to read ptat_out at least 14 µs after
``done``. At slow the input is then still 11 to 17 µV short of its
operating point (0.06 to 0.10 °C), so a reading taken later lies that much
higher. The amplifier is unchanged, because a faster low-pass would move the
positive loop through the sink towards the crossover. The sensor runs take
about a quarter longer.

Model decks
-----------

Three traps were met in the operating points of the model's block decks. A
core forced by an ideal amplifier found a second balance with pgate near 7 V,
where the kit's PMOS conducts again, and after the forcing source was clipped
to the supply it still failed at random temperatures in the npn13G2
self-heating model. It was dropped, and the mirror ratio and the Vbe share are
taken from the ``closed`` deck, the whole loop at the search's code. That deck
converges at every corner and temperature with nodesets on va, vb and the
npn13G2 thermal nodes and with ``rshunt=1e12``. The ``noise`` deck's noise
analysis stopped in its operating point until the supply, which is the
analysis's input source, carried an AC value.


Resistor corner lost in the sensor bench
----------------------------------------

ngspice applies a ``.param`` line inside an ``.if`` block even when the
condition is false. The sensor bench held its resistor skew in such a block,
so every run set rppd to 260 Ω/sq and rsil to 7.0 Ω/sq whatever the corner,
and every sensor row at slow and fast, the trim drift row and the crossings
ran on typical resistors. Two rppd units at the bcs sheet read 4722 Ω without
the block and 5239 Ω with it at skew = 0.

The same fault was first read as two settled states at fast: the ``closed``
deck had the corner's sheet and the sensor deck did not, so the core current
ratio between them was 1.1106 (260/234 is 1.111), and nf·VT·ln 1.111 is the
2.76 mV by which every npn13G2 Vbe of the transient sat low.

Fix: the sensor bench computes the skewed sheets as parameters and applies
them with ``alterparam`` and ``reset`` in its control block, and only when
skew is not 0. Every sensor run prints ``r1_ohm``, the sum of R1's four
units at the end of the run, so the resistor corner can be read from each
log (9407.8 Ω at fast, 0 °C on the bcs sheet, 11466 Ω there with
``skew=-1``). At fast, 0 °C the search now ends at code 63 with +0.093 mV and
+0.68 °C, against code 62, +0.210 mV and +1.19 °C on the typical sheet
(``signoff sim signoff/molt.toml sensor --corner fast --at temp=0 --at
skew=-1,0,1``, extracted amplifier).

Model against the transistors
-----------------------------

The ``model`` bench of the last whole run puts the model within 0.025 °C of
the transistors at typical, the largest difference at 105 °C. On the fixed
sensor bench ``make model`` reads 0.025, 0.078 and 0.007 °C at typical, slow
and fast (``make model`` on a fresh clone, before the regulation monitor was
added, model against the extracted amplifier). At slow the model lies below
the transistors at every temperature, because at the sensor's sample the
input still lacks 11 to 17 µV of its closed-loop operating point, as the sink
bias's low-pass settles more slowly there. Before the resistor corner was
fixed the same command read 0.100 °C at slow and 0.502 °C at fast, where the
model's operating points had the corner's sheets and the sensor bench had
not.

Regulation monitor and valid
----------------------------

The regulation monitor (``molt_monitor``) gives the SAR a ``regulated``
signal, from which the SAR makes ``valid``. A small NMOS pair on va and vb,
biased from a quarter finger of the amplifier's bias diode, compares each
side's current against 7/6 of the other's, so either side pulls a shared node
low once va and vb lie a few millivolts apart. In a brown-out va and vb fall
together and the pair reads no difference, so two more paths pull the same
node low. The rail path, a long NMOS with its gate on the amplifier's output
pgate against a copy of one pair side, trips when pgate falls below about
0.38 to 0.42 V, which happens only when the amplifier asks the core for more
current than the supply leaves room for. The headroom path, a wide PMOS
from vdd with its gate on va, trips when vdd comes too close to va, and at
0 °C it can see a slow sag earlier than the rail path. Two inverters square
the result, and a kit buffer drives ``regulated``. An amplifier output near vdd cuts the core
current and drops ``ready``, so ``valid`` falls then as well.

The SAR drops ``valid`` asynchronously on a low ``regulated``, ``ready`` or
``rst_n``, keeps its code, and raises ``valid`` again 16 cycles after
``regulated`` has passed its two-stage synchronizer. Before ``done`` the hold
count stays at zero, so the monitor cannot reach the search. The ``dip``
bench runs a 5 µs brown-out to 0.8 V with 100 ns edges at 64 µs, after
calibration (``event=0``), or a 100 ns step to the other end of the supply
range that is then held (``event=1``). The supply reaches the sensor through
2 Ω and 20 pF. The ``supply_sweep`` bench holds code 64 in normal mode and
lowers the supply from 1.08 to 0.7 V in a DC sweep, which stands for a
supply that sags slowly.

The brown-out figures below come from ``signoff sim signoff/molt.toml dip
--corner CORNER --at event=0 --at vdd=1.08 --at temp=0,105 --schematic``
(schematic), with the rail path in place.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, 0 °C
     - slow, 0 °C
     - fast, 0 °C
     - typical, 105 °C
     - slow, 105 °C
     - fast, 105 °C
   * - Code
     - 64
     - 63
     - 64
     - 64
     - 63
     - 64
   * - Monitor drops during calibration
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pgate before the dip (``pgate_pre_v``)
     - 0.544 V
     - 0.502 V
     - 0.588 V
     - 0.532 V
     - 0.490 V
     - 0.575 V
   * - Lowest pgate in the dip (``pgate_low_v``)
     - 0.254 V
     - 0.216 V
     - 0.274 V
     - 0.204 V
     - 0.178 V
     - 0.231 V
   * - valid falls after the first edge (``valid_fall_ns``)
     - 191 ns
     - 196 ns
     - 211 ns
     - 158 ns
     - 150 ns
     - 165 ns
   * - Reading leaves 0.1 °C (``read_leave_ns``)
     - 6.7 ns
     - 6.2 ns
     - 5.5 ns
     - 5.1 ns
     - 6.5 ns
     - 4.6 ns
   * - Reading back within 0.1 °C after the supply returns (``read_back_us``)
     - 6.54 µs
     - 14.57 µs
     - 2.05 µs
     - 5.94 µs
     - 14.63 µs
     - 5.23 µs
   * - valid back after the supply returns (``valid_back_us``)
     - 18.30 µs
     - 18.30 µs
     - 18.30 µs
     - 18.30 µs
     - 19.30 µs
     - 18.30 µs
   * - Worst confirmed reading while valid is high (``valid_error_c``)
     - 0.009 °C
     - 0.041 °C
     - 0.004 °C
     - 0.011 °C
     - 0.030 °C
     - 0.007 °C
   * - Worst reading while valid is high (``valid_error_raw_c``)
     - 17.04 °C
     - 14.63 °C
     - 17.41 °C
     - 24.65 °C
     - 22.96 °C
     - 26.34 °C

With ``event=1`` at 1.08 and 1.32 V of starting supply, 0 and 105 °C
(``--at event=1 --at vdd=1.08,1.32``, schematic), ``valid`` stayed high
through every step at typical, slow and fast (``step_valid_drop`` = 0), and
the monitor never fell during calibration. The step from 1.32 to 1.08 V
takes pgate no lower than its settled level at 1.08 V: 0.527 V at typical,
0.486 V at slow and 0.569 V at fast, each at 105 °C, at least 0.07 V above
the rail path's trip. The reading moved by up to 4.95 °C at typical, 4.16 °C
at slow and 5.70 °C at fast and was back within 0.1 °C 1.8 to 4.8 µs after
the step, with a shift of −0.35 to +0.43 °C.

Against the tree without the monitor, the sensor bench at typical, 27 °C
ends on the same code 64 with the same residual offset (−0.080 mV), reads 0.003 °C lower (−0.384 against −0.381 °C) and draws
1.01 µA more (48.52 against 47.51 µA), of which the rail path takes 0.14 µA.
At slow, 0 °C the sensor bench ends on code 63 with and without the rail
path, with −0.054 against −0.055 mV of residual offset, +0.500 against
+0.497 °C of error and 38.67 against 38.53 µA. There ``done`` comes one clock
earlier (11.5 against 12.5 µs after the release) and ``pgate_drift_mv``
reads 8.2 against 7.7 mV. The start-up bench at slow settles in 27.29 µs at
0 °C and 25.38 µs at 105 °C (27.56 and 25.09 µs before the rail path). All
are ``signoff sim`` runs on the schematic.

Readings at the first edge of a dip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Counted as they are taken, readings with ``valid`` high lay up to 16.31,
14.05 and 23.98 °C from the settled value at typical, slow and fast, 0 °C.
The reading leaves its band about 6 ns after the supply's first edge, while
``valid`` falls 0.57 to 0.97 µs later. The cause is the monitor's supply-headroom path,
which alone sees a brown-out and whose sense device is bounded by a sink of
about 30 nA.

Fix: a sample counts only if ``valid`` is still high 2 µs after it was taken.
The interface states the rule for the ADC, and the ``dip`` bench applies it
(``tconfirm``) to ``valid_error_c`` and still prints the raw figure as
``valid_error_raw_c``. The rail path of a later note lowers ``valid`` 0.15 to
0.21 µs after the first edge, but the reading still moves within 7 ns, so
the rule stays.

Error figure met with valid low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``dip`` bench took the worst error over the readings with ``valid``
high, starting from zero, so a run in which ``valid`` never rose, or fell and
never came back, would have met the row, and a step taken before ``valid``
rose would have counted no drop. Fix: the bench leaves ``valid_error_c`` and
``step_valid_drop`` out unless ``valid`` is high 10 ns before the event, and
leaves ``valid_error_c`` out when ``valid`` fell and never returned, so such
a run fails for a missing figure.

Loop benches without the monitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``loop``, ``closed`` and ``noise`` benches wire the blocks of
``molt.sp`` by hand and were left without the monitor, whose pair and
headroom device put their gates on va and vb. Fix: each bench now places the
monitor as ``molt.sp`` does. The monitor costs the loop about 1° of phase
margin: 82.6° against 83.8° without it at fast, 0 °C, and 83.4° against
84.3° at typical, 0 °C (``signoff sim signoff/molt.toml loop --corner
fast,typical --schematic``, schematic). With the monitor in the ``closed``
and ``noise`` decks the model agrees with the transistors within 0.014 °C at
typical and puts 344 µV rms of noise on the ADC's capacitor (``signoff sim
signoff/molt.toml model --corner typical --schematic``, schematic).

Monitor blind to hot brown-outs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the rail path, a brown-out from 1.08 V at 105 °C left ``valid`` high
through the whole dip at typical and slow, and at fast it fell only 5.28 µs
after the first edge, on the recovery transient after the supply had
returned. Confirmed readings lay 47.75, 32.36 and 25.99 °C off at typical,
slow and fast (``dip`` bench, ``--at event=0 --at vdd=1.08 --at
temp=0,105``, schematic). The headroom path trips when vdd comes within
about one PMOS threshold of va, and both fall as the die warms, so at 105 °C
it still saw 0.19 V of headroom at 0.8 V of supply (fast, 105 °C, from a
transient run of the ``dip`` deck with the monitor's nodes and pgate saved).
In the same run va and vb lay 18 mV apart 100 ns into the dip, and the
pair's outputs stayed within 0.13 V of vss, so the pair did not decide at
0.8 V and 105 °C.

Attempt 1, kept: the rail path. In a brown-out the amplifier pulls pgate
towards vss to hold the core's current, and pgate falls with the supply
while the loop still regulates. Two 0.5 µm by 10 µm NMOS in series with
their gates on pgate sink against a copy of one pair side, and their drain
drives a third NMOS that pulls quiet low. The length was chosen in DC sweeps
of the whole circuit at code 64, from 1.32 to 0.7 V (scratch decks,
schematic). Against the same copy, a single NMOS of 40 µm tripped at 1.08 V
at slow, 105 °C, and one of 10 µm only at a pgate of 0.30 V at fast,
105 °C, where pgate still sits at 0.29 V 100 ns into a dip (the transient
run named above). The same sweeps with the kept stack give these points,
where ``regulated`` falls first:

.. list-table::
   :header-rows: 1

   * - Corner
     - pgate at 1.08 V
     - vdd where regulated falls
     - pgate there
     - Path
   * - typical, 27 °C
     - 0.540 V
     - 0.925 V
     - 0.378 V
     - rail
   * - typical, 105 °C
     - 0.532 V
     - 0.950 V
     - 0.401 V
     - rail
   * - slow, 0 °C
     - 0.502 V
     - 0.990 V
     - 0.411 V
     - headroom
   * - slow, 105 °C
     - 0.491 V
     - 1.000 V
     - 0.410 V
     - rail
   * - fast, 0 °C
     - 0.588 V
     - 0.905 V
     - 0.396 V
     - headroom
   * - fast, 105 °C
     - 0.575 V
     - 0.930 V
     - 0.422 V
     - rail

The trip moves by only 44 mV of pgate over the corners and temperatures,
because the copy of the pair's current grows with the die's temperature
while the NMOS threshold falls. At slow, 105 °C it lies 81 mV below
pgate's settled level at 1.08 V. The path puts 10 µm² of gate on pgate and
adds 0.14 µA to the supply current. The lower phase margin at fast, 0 °C
stays at 82.6° (``signoff sim signoff/molt.toml loop --corner fast
--schematic``, schematic). With it, every corner at 0 and 105 °C
meets the ``valid_reading_error`` row (table of the monitor note), no step drops
``valid``, and no calibration drops ``regulated``. The headroom path stays,
because at slow and fast, 0 °C it lowers ``regulated`` first in a slow sag
(table above). No second attempt was needed.

Slow supply sag
~~~~~~~~~~~~~~~

This failure is not fixed. The ``supply_sweep`` bench lowers the supply
slowly from 1.08 V at code 64 (``signoff sim signoff/molt.toml supply_sweep
--corner CORNER --schematic``, schematic, with the rail path):

.. list-table::
   :header-rows: 1

   * - Corner
     - Reading leaves 0.1 °C
     - regulated falls
     - Worst error while regulated is high
   * - typical, 0 °C
     - 1.035 V
     - 0.945 V
     - 5.14 °C
   * - typical, 105 °C
     - 0.975 V
     - 0.950 V
     - 0.36 °C
   * - slow, 0 °C
     - 1.030 V
     - 0.990 V
     - 0.84 °C
   * - slow, 105 °C
     - 1.020 V
     - 1.000 V
     - 0.10 °C
   * - fast, 0 °C
     - 1.040 V
     - 0.905 V
     - 21.85 °C
   * - fast, 105 °C
     - 0.980 V
     - 0.930 V
     - 0.71 °C

At 105 °C the rail path now lowers ``regulated`` where no path did before
(72.57, 116.0 and 51.70 °C at typical, slow and fast), and typical and
slow meet the 0.5 °C of the ``regulated_reading_error`` row there. At 0 °C
every figure is unchanged, because the headroom path still falls first.

The cause is the sensor's own margin. The reading leaves 0.1 °C only 40
to 105 mV below the bottom of the supply range, so a monitor that reads the
supply must trip inside that window, less a margin for supply noise, at
every corner and temperature. The rail path is such a supply monitor in
effect, and its trip lies 0.08 to 0.16 V below 1.08 V, because pgate sits
only 0.08 V above the trip at slow, 105 °C and the trip must stay clear of
the steps. A threshold set by a device's Vth moves by more than that window
over the corners and from 0 to 105 °C.

The fix needs either a supply threshold tied to a bandgap-like level within
that window, or more headroom in the mirrors and the output branch (see the
mirror headroom item in ``signoff/pending``), so that the monitor's window
widens. The row stays in ``signoff/pending`` until then.

Commands that needed an earlier run
-----------------------------------

On a fresh clone ``make bench`` and ``make mc`` stopped at once, because
``signoff/molt.toml`` takes molt_amp from ``build/layout/molt_amp.gds`` and
only ``make layout`` wrote it. ``make model`` read its mismatch samples from a
whole ``signoff run`` and stopped after seven minutes of model bench when
there was none, and ``make datasheet`` stopped on the missing spread only
after its own simulations. signoff sim prints nothing until its last run
ends, so these commands also stayed silent for minutes.

Fix: ``make bench``, ``make mc`` and ``make model`` build the co-simulation
library and draw the layout first. ``make model`` runs its own 20 samples at
the two points of the spread (slow, 1.08 V, 0 °C, and typical, 1.2 V, 105 °C
with npn mismatch off), and ``make datasheet`` checks its inputs before any
simulation. ``scripts/progress.py`` reports each run of a signoff sim as it
ends, and the model bench runs one corner at a time.

Calibration waited for the closed loop
--------------------------------------

With ``rst_n`` released at the end of the 10 µs supply ramp
(``trelease=10u``), ``done`` rose 26.5 to 31.5 µs after the release against
the specification's 20 µs: 29.5 and 28.5 µs at typical, 30.5 and 31.5 µs at
slow and 26.5 µs at fast, at 0 and 105 °C. The SAR kept cal low until
``ready`` had passed its synchroniser and for 16 cycles more, and ``ready``
rises about 2 µs after the end of the ramp at slow (12.09 µs at 105 °C), so
``done`` followed ``ready`` and not the release. The ``calibration_time``
row releases the reset at 30 µs, when that wait has run out, and so timed
the 12-cycle sequence alone.

In the closed loop the core reaches its level about 4 µs after ``ready``,
but the output stage's sink filter settles for tens of microseconds more,
which is what the wait was for. With cal high the filter is bypassed and the
hold amplifier drives pgate. In copies of the sensor run's deck with the SAR
library swapped, cal raised at the first edge after the synchroniser brought
pgate within 1 mV of its level about 1.5 µs later at slow, 105 °C. At
typical, 0 °C cal rises while the core current overshoots, and pgate is
still 3.0 mV from its level at the first decision and 0.6 mV at the second.

Fix: cal rises at the first edge after the synchroniser, and the two settle
cycles of the sequence take the rest of the start-up. A release after
``ready`` is through sees the same 12-cycle sequence as before. Two other
sequences were run in the same copies. Two or three cycles with the loop
closed before cal (slow, 0 and 105 °C) moved pgate by 12 to 19 mV during the
search, because the hold amplifier then took over from a closed loop away
from its own level. Three to six settle cycles with cal high (slow, and three
and four also at typical and fast) kept pgate within 0.6 mV of its level at
every decision, but each cycle adds 1 µs to every calibration, and with
three a ``ready`` 6.4 µs after the release already misses 20 µs. Every
variant ended on the same code, and variants with the same ``done`` time
read residual offsets within 0.01 µV of each other.

In the whole run of ``.ci/run`` on commit 4416e9e (extracted amplifier) the
``calibration_time_early_release`` row reads 13.5 and 12.5 µs at typical,
14.5 and 15.5 µs at slow and 11.5 µs at fast, at 0 and 105 °C, and at each
of these points the search ends on the same code as with the release at
30 µs. The rows with the release at 30 µs give the same figures as the
whole run before the change, to the four digits that its datasheet printed.
In three of the 20 mismatch samples at slow (3, 4 and 6) the old wait still
ran past that release, and ``done`` came 1 to 2 µs later. With the old SAR
library on the same decks these samples end on the same codes, and their
offsets differ by up to 5 µV because the sample then falls closer to
``done``.
Twenty mismatch samples
at typical, 0 °C (a ``signoff sim`` of the sensor bench with every mismatch
on, schematic with the extracted amplifier) end on the same code with both
releases in 20 of 20.

The sensor bench now takes ``pgate_drift_mv`` from the first equalize pulse
to the close, since cal also covers the end of the start-up. With the
release at 30 µs it reads 2.5 to 5.8 mV over every nominal, supply and skew
point. With the release at the end of the ramp it reads 3.5 to 7.7 mV at
slow and fast but 13.9 and 10.6 mV at typical, 0 and 105 °C, against the
10 mV of finding F2, because the first trial still sees the hold amplifier's
take-over. This item stands in ``signoff/pending``. A stronger hold
amplifier (its tail at two and three times the current) was tried at
typical, 0 °C and moved the closed loop's reading by 0.14 °C and more, so it
was not kept.
