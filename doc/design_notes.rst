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
