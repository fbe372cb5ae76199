Design review
=============

The plan of MOLT was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case,
and the plan was fixed before any circuit was drawn. A second reading of the
fixed plan added the cases S1 to S4, a review of the netlists and of runs off
the three corners added R1 to R3, a review of the signed-off run added R4
to R7, and a reset released at the end of the supply ramp added R8. No limit of the specification was eased for any of them.

The last column names the bench or run that covers each finding and what it
showed. Where that column says *open*, the covering run has not been made yet
or has not met its aim, and the item stands in ``signoff/pending``. Figures
marked *last whole run* come from the last whole ``signoff run
signoff/molt.toml``, in which molt_amp with its trim DAC is extracted from its
layout and every other block is a schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The kit's npn13G2 is not an ideal diode (nf = 1.018, tnf = 1.5e-4/K,
       reverse Early voltage, emitter resistance, self-heating). With the
       ideal slope the error reaches +11 °C at 105 °C.
     - blocks every temperature row
     - One slope constant S, fitted once through 0 K to the typical
       transistors and used unchanged everywhere. A share of rsil in R1 gives
       R_out/R1 a negative temperature coefficient that cancels the growth.
       As built, a Vbe current into R_out does that job, so the cancelling
       rests on rppd alone (design notes).
     - ``core_char`` bench at hbt typ, wcs and bcs, 0 to 105 °C: the excess
       of ΔVbe over (kT/q)·ln 8 grows from 2.0 % to 3.9 % at every hbt corner.
       Then ``temperature_error_typical``. The ``model`` bench splits it at
       typical into nf with its growth in temperature, the reverse Early
       effect (0.48 % to 0.66 % of ΔVbe), the emitter resistance (39 Ω
       effective) and self-heating (−41 to −50 µV), last whole run.
   * - F2
     - A switch in series with pgate floats it for 9 µs and leaks 55 to
       130 nA at 105 °C, so pgate drifts by 90 to 230 mV during the search.
     - blocks temperature rows at 105 °C
     - The loop is opened by disabling the output stage with rail-driven
       switches, and the hold amplifier drives pgate at all times.
     - ``sensor`` bench prints ``pgate_drift_mv`` from the first trial to
       the close. Last whole run: 2.5 to 5.8 mV over every nominal run,
       supply and skew point against 10 mV. With rst_n released at the end
       of the ramp, 13.9 mV at typical, 0 °C (open and listed, R8).
   * - F3
     - With Cc removed, node y rests at a rail after a rejected trial and the
       next small trial is read wrong in 3 % to 5 % of samples.
     - costs residual_offset
     - The SAR's eq output equalises y while clk is high, the first stage
       integrates for 0.5 µs, and comp is sampled at the next rising edge.
       As built, eq shorts y to the comparator's own output rather than to x
       (see the design notes), so each trial starts at the comparator's trip
       level.
     - ``comparator`` bench: a ±3.2 mV trial, then a small trial beyond the
       comparator's threshold by ``margin_uv``. At 50 µV the small trial reads
       right at typical, slow and fast; at 25 µV it reads wrong at slow, so
       the stage keeps 25 to 50 µV of memory there. ``residual_offset`` row,
       last whole run: 19 of 20 samples within 0.3 mV at slow. On the
       extracted amplifier the 50 µV trial first read wrong after a large
       trial at every corner; with the Miller plate parked on its own level
       it reads right at the three corners at 0 and 105 °C (design notes).
   * - F4
     - The trim step follows a PTAT unit current while the offset does not,
       so a part calibrated cold reads up to 2.4 °C off when hot.
     - blocks the main figure in use
     - DAC units from a temperature-flat current (a PTAT share and a Vbe/R
       share).
     - ``molt_trim_bias`` (design notes). ``comparator`` bench, extracted
       amplifier: the step moves by +0.4 % at typical, +2.4 % at slow and
       +1.0 % at fast from 0 to 105 °C against ±3 %. Rows ``trim_span``
       (span at least ±6.4 mV at every corner at 0 and 105 °C) and
       ``trim_drift`` (see S2).
   * - F5
     - The loop factor gm(Mp)·R1 is 0.7 to 1.6, so the loop crosses at up to
       1.6 times the amplifier's GBW and the planned margin shrinks.
     - costs phase_margin
     - GBW and Cc sized for a loop factor of 1.6.
     - ``loop`` bench at every corner at 0 and 105 °C, last whole run:
       crossover 0.31 to 0.51 MHz, margin 83.9° to 86.2° for the normal
       loop. The DC loop gain reads 44.6 to 48.4 dB with the hold amplifier
       in parallel, which carries part of the loop in normal mode, and 60.5
       to 63.9 dB with the hold amplifier cut at AC
       (``loop_gain_main_hold_cut_db``).
   * - F6
     - A sink biased from pgate closes a positive loop through the output
       stage and costs 18° to 45° of margin.
     - costs phase_margin
     - The sink's bias is taken from a node that the amplifier does not
       drive, or low-passed.
     - The sink's bias is low-passed at about 27 kHz, and the filter is
       bypassed while cal is high so that it is settled at close (design
       notes). The ``loop`` bench also measures the loop with the sink's gate
       held by a 1 F bench capacitor: within 0.1° of the loop as built at
       every corner at 0 and 105 °C (79.6° against 79.6° at typical, 0 °C),
       so the path costs nothing.
   * - F7
     - A start-up that senses va never fires at ff, 105 °C, because leakage
       holds va above the sense threshold.
     - costs startup
     - The start-up senses the core current with a PMOS on pgate at a tenth
       of Mp_a against a 50 nA sink.
     - ``startup`` bench at every corner at 0 and 105 °C, last whole run:
       11.1 to 26.3 µs against 30 µs. With pgate held at vdd until 15 µs
       (``hold_us=15``) the sensor settles 5.5 to 16.8 µs after the release
       at slow and fast, 0 and 105 °C (20.5 to 31.8 µs from the ramp's
       start).
   * - F8
     - At close, Cc kicks pgate. done rises before ptat_out settles.
     - costs margin
     - Cc is parked on low-impedance nodes during calibration, and done is
       asserted two cycles after close.
     - ``sensor`` bench prints the pgate step at close (3.0 to 4.8 mV in the
       last whole run, 3.8 to 28.8 mV over every run and sample) and the
       time for ptat_out to settle within 0.1 mV after close (1.4 to
       3.5 µs). The ADC samples 6 µs after close.
   * - F9
     - Mp_out has the least headroom, and its mirror error reaches 0.2 % to
       0.5 % at ss, 1.08 V, 105 °C.
     - costs margin
     - ptat_out below 0.65 V at 105 °C, core Vdsat at most 0.12 V.
     - Mp_out is cascoded (R1), so its ratio no longer depends on its drain
       voltage. At ss, 1.08 V, 105 °C Mp_out has 0.162 V against a Vdsat of
       0.164 V and its cascode 0.164 V against 0.154 V (design notes), so
       the 0.15 V margin above Vdsat is not met. Row ``supply_error`` at
       1.08 V covers the reading there. Open and listed.
   * - F10
     - An ADC capacitor that starts from 0 V and tracks for 1 µs leaves
       13 mV, about 6 °C.
     - costs temperature_error
     - The sensor bench models the ADC as a kit switch and a 2 pF cap_cmim
       from 0 V with a 2.5 µs track, and the interface states that time.
     - ``sensor`` bench at typical, 27 °C with ``track_us`` of 0.5, 1, 2.5
       and 45 µs (static): −24.1, −2.0, −0.06 and −0.06 °C.
   * - F11
     - The CPU count of a whole sign-off run left out faults and the model.
     - costs the 30-minute aim
     - One sensor run under 1 CPU-minute at slow, faults aimed at rows with
       few runs.
     - One sensor run at slow took 38 s of CPU time before the cascode. The
       last whole sign-off run (``build/signoff/molt``, 8 cores, ``.ci/run``
       on a clean clone) spent 3088 s in its rows and 393 s in its faults.
       The trim drift row takes its forced-code points as operating points,
       which halved that bench, but the brown-out, step and sag rows, the
       20 fast samples and the early-release calibration-time row added
       about as much, so a whole run takes 58 minutes against the 30-minute
       aim. Open.
   * - F12
     - The comparator threshold error at ff and a truncating search add up
       to 1.3 °C.
     - costs margin
     - DC gain of at least 80 dB at every corner, and a half-step offset
       during the search so the code rounds.
     - ``gain`` bench on the extracted amplifier: 70.2 to 72.6 dB at slow,
       0 and 105 °C, so the 80 dB target is not met (design notes) while the
       locked 60 dB is. The half-step unit is built. The ``comparator``
       bench's static threshold at code 64 is +17 to +24 µV at fast, −22 to
       −45 µV at slow. The search's decision window is off centre by up to
       −0.09 mV (R2). Open and listed.
   * - F13
     - A DAC bit made with m= shares one mismatch draw, and the MSB is
       non-monotonic in about 30 % of samples.
     - costs residual_offset
     - Every bit is built from separate unit instances.
     - Every bit is built from separate unit instances in the trim DAC.
       ``residual_offset`` row.
   * - S1
     - Threshold mismatch in the PMOS mirrors is neither calibrated nor
       tested. 1 mV between Mp_out and Mp_b moves the output by 1.4 %, or
       5.3 °C at 105 °C.
     - costs temperature_error in production
     - Mirror devices of 72 µm² each (about 0.26 mV of Vth mismatch per
       pair), counted in C(pgate).
     - Row ``mirror_mismatch_yield`` of the project's configuration: 20
       samples at typical, 105 °C with npn mismatch off must read within
       ±2.5 °C in 19. Before the repair: 17 of 20 (rms 1.95 °C, worst
       −3.91 °C), so the case held. With the degenerated, cascoded mirrors
       of the second attempt (design notes): 20 of 20, rms 0.79 °C, worst
       +1.48 °C (schematic).
   * - S2
     - No run calibrates at one temperature and reads at another.
     - blocks the main figure in use
     - As F4.
     - Row ``trim_drift``: the command bench ``benches/trim_drift.py``
       calibrates at 0 °C and reads the residual offset at 105 °C with that
       code, and the reverse, within one mismatch sample. At least 19 of 20
       samples at slow must stay within 0.3 mV both ways.
   * - S3
     - rsil and rppd are set by different process steps. With rsil 10 % high
       and rppd 10 % low, R1/R_out moves by 1.2 % at the planned 6 % share.
     - costs temperature_error
     - The rsil share was cut to 1.9 % of R1 (see the design notes), which
       cuts this term by three.
     - Row ``resistor_skew_error`` of the project's configuration: the
       ``sensor`` bench with ``skew=±1`` (rsil at one corner's sheet
       resistance, rppd at the other's) at every corner at 0 and 105 °C.
       With the cascode of R1 the rsil share had to grow to 6 % and the row
       read ±6.7 °C, so R1 is now rppd alone and a Vbe current cancels the
       curvature (design notes). Last whole run: −0.21 to +1.00 °C against
       ±2.5 °C, met.
   * - S4
     - With cal = 1 the hold amplifier alone closes the loop, and no bench
       showed that loop stable.
     - costs residual_offset
     - The loop bench also injects at the hold amplifier's output with
       cal = 1 and reports the lower margin as ``phase_margin_deg``.
     - ``loop`` bench, last whole run: 102° to 114° for the hold loop at
       every corner at 0 and 105 °C, against 83.9° to 86.2° for the normal
       loop. Before the Miller plate was parked on its own level the hold
       loop came within 9.6° of −180° at fast, 105 °C (design notes).
   * - R1
     - The reading moves with the supply at the cold end: +1.32 °C at 1.08 V
       and −0.32 °C at 1.32 V at ss with wcs passives, 0 °C, because Mp_b
       and Mp_out work at 0.33 V and 0.63 V drain-source. A supply step in
       the processor moves the reading by 5 to 7 °C/V.
     - costs temperature_error in use
     - Mp_a, Mp_b and Mp_out cascoded from one gate, so their drain
       voltages are equal, with a new rsil share and slope fit.
     - Row ``supply_error`` of the project's configuration: every corner at
       1.08 and 1.32 V, 0 and 105 °C, within ±2.5 °C. The sensitivity at
       0 °C fell from −5.2 to +0.9 °C/V at tt and from −7.5 to −1.3 °C/V at
       ss (design notes).
   * - R2
     - The search is biased negative: every nominal residual lies between
       −0.006 and −0.091 mV, and the decision window's centre sits at
       −0.090 mV at slow, 0 °C.
     - costs residual_offset margin
     - Centre the window within ±0.02 mV at every corner.
     - Open and listed. The comparator stage's level on y sits 1.4 to
       2.45 mV below the closed loop's, and the fix needs a level shift in
       the equalize loop and the inverter inside the drawn amplifier (design
       notes). ``residual_offset`` row, last whole run.
   * - R3
     - The search does not wait for the core. With rst_n released 2 µs
       after the ramp at slow, 0 °C, pgate moves by 143 mV during the
       search.
     - costs residual_offset
     - The SAR takes ``ready`` from the start-up block's sense node through
       a kit buffer and synchronises it before cal rises (R8).
     - Rows ``residual_offset_early_release`` and
       ``temperature_error_early_release``: rst_n released at the end of the
       ramp, slow, 0 and 105 °C. Last whole run: the same code as with the
       release at 30 µs at every corner, 0 and 105 °C.
   * - R4
     - The sensor bench's skew block set rppd to 260 Ω/sq and rsil to
       7.0 Ω/sq in every run, because ngspice applies a ``.param`` inside a
       false ``.if``. Every slow and fast sensor row, the trim drift row and
       the crossings ran on typical resistors. At fast, 0 °C the signed-off
       +1.19 °C was +0.68 °C on the corner's own sheet.
     - costs every corner row
     - The sheets are set by ``alterparam`` only when skew is not zero, and
       every sensor-based run prints R1 (``r1_ohm``).
     - Every row reran on the fixed bench in the last whole run. R1 reads
       9408 Ω at fast and 11466 Ω at slow, 0 °C (``sensor`` bench). The
       crossings reran once outside CI (design notes).
   * - R5
     - On the corner's sheets the search ends two codes low at fast, 105 °C
       (+0.228 mV, +1.11 °C), so the decision window sits at least
       +0.16 mV off centre there, and only the slow corner had a
       residual-offset row.
     - costs residual_offset margin
     - Centre the window within ±0.02 mV at every corner, with nominal and
       fast residual-offset rows.
     - Open and listed. The ``comparator`` bench prints the window centre:
       −0.095 to +0.215 mV in the last whole run. Three attempts are in the
       design notes. The best reached +0.021 to +0.035 mV drawn, but it lost
       the loop bench's operating point at slow, 0 °C and was not kept. The
       nominal residual offset reads +0.229 mV at fast, 105 °C, and 18 of
       20 fast samples lie within 0.3 mV, so both new rows are open too.
   * - R6
     - A brown-out to 0.8 V for 5 µs after calibration read +24 °C at tt,
       27 °C and −53 °C at ss, 0 °C with ready and done high.
     - costs temperature_error in use
     - A regulation monitor (va against vb, pgate near vss, supply
       headroom) and a ``valid`` output that falls at once and rises after
       a hold count.
     - Rows ``valid_reading_error`` and ``step_keeps_valid`` (``dip`` bench,
       every corner, 0 and 105 °C). Last whole run: samples confirmed by
       ``valid`` lie within 0.036 °C of the settled reading, and a supply
       step never drops ``valid``. A slow sag below 1.08 V is open and
       listed (``regulated_reading_error``).
   * - R7
     - On a fresh clone ``make bench`` and ``make mc`` stopped on the missing
       amplifier GDS, ``make model`` ran 7 minutes without progress and
       stopped on a missing whole run, and ``make datasheet`` then stopped
       on a missing spread record.
     - costs usability
     - Every command of the README builds or runs what it reads, prints its
       progress and stops early and clearly where it needs a whole run.
     - ``make -n`` tests of each command from a clean tree in make test.
       The README sequence ran once on a fresh clone, with each command's
       time in the README.
   * - R8
     - rst_n released at the ramp's end: done 26.5 to 31.5 µs later, as
       cal waited 16 cycles after ``ready``.
     - blocks calibration_time
     - cal rises once ``ready`` is synchronised.
     - Row ``calibration_time_early_release`` and two logic cases. Last
       whole run: 11.5 to 15.5 µs.
