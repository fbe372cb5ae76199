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
