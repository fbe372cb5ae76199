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
0.087 mV at slow, 0 °C to 0.138 mV at fast, 105 °C (``comparator`` bench). The
temperature-flat bias of finding F4 is still to come.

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
which meets the row with no margin.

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
27.0 µs against 30 µs for the same reason. This is open.

Residual offset taken from the transient
----------------------------------------

A forced-code operating point after the transient did not converge in the
whole circuit (the npn13G2 self-heating model returned NaN during gmin and
source stepping). The residual offset is therefore the average of the input
difference over 44 to 45 µs of the transient. The same sensor run at reltol
1e-4 and at 1e-6 gave +0.21708 and +0.21711 mV at typical, so the transient
value is good to well under 1 µV at the end of the run.

Run time
--------

One sensor run at slow, 0 °C took 57 s of CPU time (``/usr/bin/time`` around
``signoff sim signoff/molt.toml sensor --corner slow --at temp=0 --samples 0``)
with a 50 ns limit on the time step. A 20 ns limit took 66 s and moved the
temperature error by 0.001 °C.
A whole ``signoff run signoff/molt.toml`` took 402 s in the spec check and 78 s
for the two planted faults on 8 cores.
