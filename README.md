# MOLT

MOLT is an on-die temperature sensor for the hotspots of a processor or
accelerator in IHP SG13G2. It gives a voltage proportional to absolute
temperature (PTAT) on `ptat_out`, which the chip's housekeeping ADC samples on
2 pF. It runs from 1.08 to 1.32 V on sg13_lv devices over 0 to 105 °C, and
keeps within ±2.5 °C of its ideal line at every corner with no trim at test.

Two npn13G2 branches at a 1:8 emitter ratio are forced to equal currents by a
two-stage Miller amplifier, so the current through R1 is ΔVbe/R1. A mirrored
copy of that current through R_out, made of the same resistor units, gives
`ptat_out`. The mirror devices are degenerated with rppd and cascoded from one
gate, so their drain voltages, and with them the reading, do not follow the
supply. At power-up a SystemVerilog SAR waits for the core to report `ready`,
opens the loop, reads the amplifier's first stage as a comparator through a
kit inverter, and sets a 7-bit trim DAC that nulls the amplifier's offset. The
DAC's unit current is a PTAT share plus a Vbe/R share, so its step stays
within ±3 % over temperature and a code found cold still fits when the die is
hot. A small hold amplifier keeps the core biased while the loop is open.
After calibration a regulation monitor compares va with vb and watches the
amplifier's output and the supply headroom, and the SAR's `valid` output tells
the ADC when a reading can be used.

```
 vdd ──┬──────────┬──────────┬───────────┬────────────┬──────────────┐
     Mp_a       Mp_b      Mp_out      Mp_bias      start-up      hold amplifier
       │ va       │ vb       │ ptat_out   │          (senses the    (va, vb in,
      Q1 (1x)    R1        R_out          ▼          core current)  pgate out)
                  │       ADC switch  amplifier
                 Q8 (8x)  and 2 pF      bias
 pgate: gates of Mp_a, Mp_b, Mp_out and Mp_bias, driven by the amplifier

 va ─┬──────────────── inn ┐
 vb ─┴─ input switches ─ inp ├ first stage (trim DAC into x and y, eq switch y to x)
                             ├── output stage, Cc to pgate ─────────── pgate
                             └── comparator stage ─ kit inverter ─ comp ─ SAR ─ trim[6:0], cal, eq, done
```

## Results

Every figure below comes from one whole run of `signoff run signoff/molt.toml`
(`build/signoff/molt`, made by `.ci/run` on a clean clone of commit d012a89,
whose circuits, logic and benches this commit keeps). In it
molt_amp with its trim DAC is extracted from its layout and every other block
is a schematic, which the Source column calls *extracted amplifier*. Every
sensor run sets the corner's own resistor sheets and prints R1 (9408 Ω at
fast, 10478 Ω at typical and 11466 Ω at slow, 0 °C and 27 °C). The sensor
bench samples ptat_out at 57.5 µs, about 16 µs after calibration ends.
Temperature rows run at 0, 27, 55, 80 and 105 °C. The corners are typical (tt,
1.2 V, 27 °C), slow (ss, 1.08 V, 0 °C, passives and npn13G2 wcs) and fast (ff,
1.32 V, 105 °C, passives and npn13G2 bcs). The rows from "rsil and rppd
skewed" down are the project's own, from the reviews of the plan, of the
netlists and of the signed-off run (the design review, cases S1 to S3 and R1
to R8, and finding F4).

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| Temperature error, typical | ±2.5 °C | +0.02 to +0.92 °C | typical | extracted amplifier | met |
| Temperature error, every corner | ±2.5 °C | −0.21 to +1.05 °C | fast, 105 °C worst | extracted amplifier | met |
| Temperature error, stretch | ±1.0 °C | 1 of 15 points outside (+1.05 °C) | fast, 105 °C | extracted amplifier | missed (stretch) |
| Residual offset ≤ 0.3 mV, 20 samples | ≥ 0.95 | 0.95 (19 of 20, worst −0.35 mV, mean −0.11 mV) | slow | extracted amplifier | met |
| Calibration time | ≤ 20 µs | 11.50 µs | every corner | extracted amplifier | met |
| Calibration time, rst_n released at the end of the ramp, 0 and 105 °C | ≤ 20 µs | 11.50 to 15.50 µs | slow, 105 °C worst | extracted amplifier | met |
| Amplifier DC gain | ≥ 60 dB | 71.0 dB | slow, 105 °C | extracted | met |
| Loop phase margin | ≥ 55° | 82.7° | fast, 0 °C | extracted amplifier | met |
| Start-up from a 10 µs ramp | ≤ 30 µs | 26.0 µs | slow, 0 °C | extracted amplifier | met |
| Supply current | ≤ 60 µA | 48.1 µA | typical | extracted amplifier | met |
| Model agreement | ≤ 0.3 °C | 0.025 °C | typical, 105 °C | model against extracted amplifier | met |
| SAR logic bench failures | 0 | 0 | Icarus | logic | met |
| SAR outputs unknown after reset | 0 | 0 | Icarus | logic | met |
| SAR setup slack, 5 % derate | ≥ 0 ns | 298.9 ns | slow and fast Liberty | routed | met |
| SAR hold slack, 5 % derate | ≥ 0 ns | 0.123 ns | slow and fast Liberty | routed | met |
| SAR route violations | 0 | 0 | | routed | met |
| Temperature error, rsil and rppd skewed | ±2.5 °C | −0.004 to +1.05 °C | fast, 105 °C, skew 1 worst | extracted amplifier | met |
| Within ±2.5 °C with MOS mismatch, npn mismatch off, 20 samples | ≥ 0.95 | 1.00 (20 of 20) | typical, 105 °C | extracted amplifier | met |
| Temperature error at 1.08 and 1.32 V, 0 and 105 °C | ±2.5 °C | −0.004 to +1.09 °C | slow, 105 °C, 1.32 V worst | extracted amplifier | met |
| Trim span either side of code 64, 0 and 105 °C | ≥ ±6.4 mV | ±6.70 mV | slow, 0 °C | extracted amplifier | met |
| Code found at 0 °C read at 105 °C and the reverse, ≤ 0.3 mV, 20 samples | ≥ 0.95 | 0.95 (19 of 20, worst 0.41 mV) | slow | extracted amplifier | met |
| Residual offset, rst_n released at the end of the ramp | ±0.3 mV | −0.051 and −0.068 mV | slow, 0 and 105 °C | extracted amplifier | met |
| Temperature error, rst_n released at the end of the ramp | ±2.5 °C | +0.52 and +0.049 °C | slow, 0 and 105 °C | extracted amplifier | met |
| Residual offset with no mismatch, 0 and 105 °C | ±0.1 mV | −0.079 to +0.229 mV | fast, 105 °C worst | extracted amplifier | missed, open |
| Residual offset ≤ 0.3 mV, 20 samples | ≥ 0.95 | 0.90 (18 of 20, worst +0.354 mV, mean +0.206 mV) | fast, 105 °C | extracted amplifier | missed, open |
| Centre of the search's decision window, 0 and 105 °C | ±0.02 mV | −0.095 to +0.215 mV | fast, 105 °C worst | extracted amplifier | missed, open |
| Reading confirmed by `valid` through a brown-out to 0.8 V, 0 and 105 °C | ≤ 0.5 °C | 0.036 °C | slow, 0 °C worst | extracted amplifier | met |
| Falls of `valid` in a supply step across the range | 0 | 0 | every corner | extracted amplifier | met |
| Reading while `regulated` is high in a slow sag below 1.08 V | ≤ 0.5 °C | 21.8 °C | fast, 0 °C worst | extracted amplifier | missed, open |

The run ends in SIGNOFF OPEN, because every row that misses stands in
`signoff/pending`, and its three planted faults are caught. The phase margin
is the lower of the normal loop and the hold loop that runs during
calibration. The slope constant S = 1.574353 mV/K was fitted through 0 K to
the typical runs with the `make slope` commands and is used unchanged at
every corner and in every sample. The supply current is bound at typical,
27 °C only, and because the core is biased PTAT it reaches 70.4 µA at fast,
105 °C, where R1 is lowest. The kit's npn13G2 mismatch model draws a 10 % area
spread for every device, so the residual-offset samples read far off in
temperature; as the architecture sets out, no row binds that term, and the
model reports it. `signoff/pending` lists what is not met yet: the 80 dB gain
target, the centring of the search and the two residual-offset rows that
follow from it (cases R2 and R5), the mirror headroom of finding F9, `valid`
through a slow sag of the supply (case R6), pgate's movement during a search
that starts right after the supply ramp (finding F2), and the run time. The datasheet
(`doc/datasheet.md`) has the plots, the noise estimate, the supply rejection,
the mismatch report and the area.

## Model

The Python model in `model/molt_model.py` builds the reading from its terms,
each a short function with its equation. ΔVbe is the ideal (kT/q) ln 8 raised
by the npn13G2's emission coefficient nf with its growth in temperature, by
the reverse Early effect, by the emitter resistance and lowered by
self-heating. The core current is that ΔVbe plus the amplifier's input error
over R1, and ptat_out is that current through the mirror into R_out plus the
Vbe share of `molt_trim_bias`. The input error is what the 7-bit search leaves
at its code, the comparator's decision level against the first stage's
balance, the finite gain, and the rest of the closed loop.

Every parameter comes from block simulations at the same corner, which the
command bench `model` (`benches/model.py`) runs through signoff's netlist:
`core_char` for the npn13G2 terms, `comparator` for the threshold and the DAC
step (the model runs the search itself), `gain` for the amplifier's gain and
holding input, `closed` (the whole loop at the model's code) for the mirror
ratio, the Vbe share and the closed-loop input, and `noise` for a `.noise` run
at the ADC's capacitor. The same command runs the sensor bench at the five
temperatures and prints `agreement_c`, the largest difference between the two
temperature errors. `make model` runs the bench at all three corners and adds
the mismatch spread of `model/spread.py`.

In the whole run above the model agrees with the transistors within
0.025 °C at typical, and `make model` gives 0.078 °C at slow and 0.007 °C at
fast (design notes, "Model against the transistors"). The noise at the ADC's capacitor, integrated from 10 Hz to
100 MHz, is 341 µV rms at typical, 27 °C, or 0.22 °C rms. This is an
estimate from `.noise`, because ngspice's devices are silent in a transient.
Over 5000 draws of the comparator and DAC mismatch at slow, 0 °C the model
puts 0.992 of the residual offsets within 0.3 mV, and at typical, 105 °C it
gives a reading sigma of 0.90 °C for MOS and resistor mismatch, 17.9 °C for
the npn13G2 pair with the kit's mismatch model as installed and 6.8 °C with
the geometry-scaled set proposed in the IHP Open PDK tracker ("HBT: General
update mismatch parameter").

## Layout

![molt_amp layout](doc/molt_amp_layout.png)

molt_amp with its trim DAC is drawn by `layout/molt_amp.tcl` from the kit's
device generators in Magic and measures 209.20 µm by 216.06 µm (45,200 µm² by its cell box, 45,413 µm² as
`signoff run signoff/molt_amp.toml` counts it).
The input pair is drawn A B B A around its tail with dummies at both ends,
the mirror load is interleaved the same way, and the two halves of the
output-stage sink and of its cascode flank those of the replica. The DAC's 127
binary units, the half-step unit and the 70 fingers of its bias diode sit in
one array of 11 rows by 18, each binary group spread point-symmetrically
through it, inside a ring of dummy units.
`signoff run signoff/molt_amp.toml` finds no DRC error and an LVS match (187
devices, 26 ports), and every row of `signoff/molt.toml` runs with this
extracted amplifier. `layout/check_rules.py` measures the kit's LU.b rule and
the space beside wide lines on Metal1 to Metal5 and TopMetal2 on the GDS.

## Interface

The analog macro `molt` (`spice/molt.sp`) and the SAR `molt_sar`
(`rtl/molt_sar.sv`) are placed side by side. The SAR's `trim`, `cal` and `eq`
outputs drive the macro's `sar_*` pins, and the macro's `comp`, `ready` and
`regulated` drive the SAR.

| Port | Block | Direction | Description |
|---|---|---|---|
| vdd, vss | molt | supply | 1.08 to 1.32 V |
| ptat_out | molt | analog out | PTAT voltage, read as T = V(ptat_out)/S − 273.15 °C with S = 1.574353 mV/K. The ADC must track it for at least 2.5 µs on its 2 pF |
| ready | molt | out | High once the core carries about a fifth of its current |
| comp | molt | out | Comparator decision, high while the code must still rise |
| regulated | molt | out | Regulation monitor, low while va and vb lie more than a few millivolts apart, while the amplifier's output pgate sits below about 0.4 V, or while vdd leaves too little headroom above va |
| sar_cal, sar_eq, sar_t0 to sar_t6 | molt | in | From the SAR's `cal`, `eq` and `trim[6:0]` |
| clk | molt_sar | in | 1 MHz calibration clock |
| rst_n | molt_sar | in | Asynchronous reset, low during power-up |
| done | molt_sar | out | High two cycles after the loop closes |
| regulated | molt_sar | in | From the macro's `regulated` |
| valid | molt_sar | out | High while ptat_out can be read. It stays high through a supply step within the range, while the reading moves by up to 5.7 °C for up to 4.8 µs. A sample counts only if `valid` is still high 2 µs after it was taken |

You can release `rst_n` at any time after vdd is valid, even before the
supply ramp ends. Until `ready` has passed the SAR's two-flop synchroniser
the SAR holds code 64 with the loop closed and `cal` low. It then raises
`cal`, the hold amplifier finishes the core's start-up in the two settle
cycles, the search takes seven cycles, and `done` rises two cycles after the
loop closes. `done` rises 11.5 µs after a release once `ready` is through, and
11.5 to 15.5 µs after a release at the end of the 10 µs supply ramp. Read
`ptat_out` 14 µs or more after `done`. Until then the output stage's sink bias
still settles through its low-pass, and the reading can lie up to 0.2 °C low
(design notes). A drop of `ready` or a low pulse on `rst_n` restarts the
sequence.

`valid` rises 17 µs after `done` and tells the ADC when a reading can be
used. It falls at once, without waiting for a clock edge, when `regulated`,
`ready` or `rst_n` falls. After a loss of regulation the SAR keeps its code,
because the offset it cancels is the amplifier's own and a supply dip does not
move it, and `valid` rises again on the 19th clock edge after `regulated`
returns. While `done` is low the SAR ignores `regulated`, so the open loop of
a calibration never disturbs the search. A loss of the core current drops
`ready` and restarts the sequence as before.

Note that a dip moves `ptat_out` within about 6 ns of its first edge, while
the monitor needs 0.15 to 0.21 µs to lower `regulated`. That gap is why the ADC
must confirm each sample with `valid` 2 µs later. Samples kept that way lay
within 0.05 °C of the settled reading through a 5 µs brown-out from 1.08 to
0.8 V at 0 and 105 °C, at every corner. A supply that sags slowly below
1.08 V is seen only once it reaches 0.9 to 1.0 V, while the reading can move
by more than 0.1 °C from 0.98 to 1.04 V down, so `valid` can stay high through
errors of several degrees at 0 °C (design notes, "Slow supply sag"). This
item is open. A
supply step within the range (1.08 to 1.32 V in 100 ns) does not drop
`valid`, although the reading then moves by up to 5.7 °C and needs up to
4.8 µs to come back within 0.1 °C.

## Getting started

You need `PDK_ROOT` set to the kit's root and `PYTHON_EXE` to KLayout's
Python, as CI has them. From a fresh clone you type the commands in this
order. Each one builds what it needs (the SAR's co-simulation library and the
drawn amplifier) and prints a line before every step:

```
make bench CORNER=ss VDD=1.08 T=0   # sensor, gain, loop and start-up benches at one point
make mc CORNER=ss VDD=1.08 T=0      # the sensor bench on 20 mismatch samples
make layout                         # the drawn amplifier
make extract                        # its LVS and wiring capacitance
make model                          # the model at three corners and its mismatch spread
make datasheet                      # the datasheet, from the whole runs of make test
```

`make bench` and `make mc` take a point of the specification's ranges
(CORNER is tt, ss or ff). An unknown corner, a supply or temperature outside
the ranges, or a value that is not a number stops with an error before
anything is built. `make bench` ends with the key figures of each bench. A
figure that a run did not print reads `missing`, and the command then fails.
A row that misses its limit at the point reads `missed` in signoff's row
lines, and the last line names its bench. The command still succeeds,
because only `signoff run` judges each row at its own points. `make mc` lists
the code, residual offset and temperature error of each sample and fails when
one of them is missing. At the point above it reports `mirror_mismatch_yield`
as missed, because that row belongs to typical, 105 °C with npn mismatch off.
While `make mc` and `make model` run, a line gives the count of finished runs
whenever it grows, and `make model` also shows the model bench's own lines.

`make datasheet` reads the whole runs of `signoff/molt.toml` and
`signoff/molt_amp.toml` that `make test` leaves in `build/signoff` (about 58
minutes on 8 cores). Without them it stops at once, before any simulation,
and names each missing input with the command that makes it. `RUN`,
`MODEL_BENCH` and `AMP_RUN` point it at other runs.

The signoff sim calls of every target use `JOBS` cores, by default all of
those the command may use (`make model JOBS=2`). The model bench runs five
decks at once at each corner whatever `JOBS` is.

These times were measured on a fresh clone of commit b20d6cf with an empty
HOME, with the commands held to two cores (`taskset -c 6,7`, so JOBS was 2)
while other simulations used the machine's other six cores:

| Command | Time | Last line |
|---|---|---|
| `make bench CORNER=ss VDD=1.08 T=0` | 3 min 56 s | `make bench: every row of these benches is met at this point`, after the key figures (+0.477 °C, code 63, −0.0588 mV, 11.50 µs, 37.62 µA, 73.32 dB, 86.2°, 26.26 µs) |
| `make mc CORNER=ss VDD=1.08 T=0` | 18 min 23 s | `sample 20 code 61 offset_mv -0.0547925 temp_error_c 3.6639`, after `residual_offset` met at 0.95 |
| `make layout` | 1 s | `extblock: 48 resistor bodies covered in build/layout/molt_amp.gds` |
| `make extract` | 3 s | `wiring capacitance: 2842.5 fF in 1023 capacitors`, after the LVS match |
| `make model` | 68 min 15 s | `spread: wrote build/model/spread.json in 120 s`, after the records (model agreement 0.025, 0.078 and 0.007 °C at typical, slow and fast) and the spread (0.992 of 5000 draws within 0.3 mV) |
| `make datasheet` | under 1 s | `make datasheet stops before any simulation, because the inputs above are missing`, after naming the two whole runs and `make test` |

The time of `make bench` includes the co-simulation library and the layout.
`make model` spent about 32 minutes on the model bench (10 to 11 minutes a
corner), 35 minutes on its 42 sensor runs and 2 minutes on the block runs of
the spread. The agreement figures compare the model with the transistors and
the extracted amplifier.

| Command | What it does |
|---|---|
| `make bench CORNER=ss VDD=1.08 T=0` | sensor, gain, loop and start-up benches at that point into `build/bench`, then their key figures |
| `make mc CORNER=ss VDD=1.08 T=0` | the sensor bench on 20 fixed-seed mismatch samples into `build/mc`, with each code, residual offset and temperature error. `NPN_MISMATCH=0` or `RES_MISMATCH=0` turns that device type's mismatch off |
| `make slope` | refits the slope constant S from the typical runs into `benches/slope.inc` |
| `make cosim` | builds the SAR's co-simulation library with Verilator (`ngspice vlnggen`) |
| `make logic` | the SAR's self-checking bench and reset test in Icarus |
| `make layout` | draws molt_amp with its trim DAC from `layout/molt_amp.tcl` in Magic into `build/layout/molt_amp.gds` |
| `make extract` | runs `signoff extract` on the drawn amplifier and prints the LVS match and the wiring capacitance |
| `make model` | the model bench at typical, slow and fast, 20 sensor mismatch samples at slow, 0 °C and at typical, 105 °C with npn mismatch off, then the mismatch spread of the residual offset and of the reading, into `build/model` |
| `make test` | the unit tests, the SAR co-simulation check, the rule check on the drawn amplifier, then `signoff run` on every configuration |
| `make model-spread RUN=DIR` | the mismatch spread from the samples of a whole run in place of those of `make model` |
| `make datasheet` | the supply-rejection and schematic-amplifier runs, then `doc/datasheet.md` and its plots from the last whole runs in `build/signoff/molt` and `build/signoff/molt_amp` and from `build/model` |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine.
`make test` runs `signoff run` on every configuration in `signoff/`. Only a last
line of SIGNOFF PASS is signed off. A run whose failures all stand in
`signoff/pending` ends in SIGNOFF OPEN, and the list of what is not met or not
built yet is `signoff/pending`, which CI prints.

The tools are used where this machine has them: ngspice 45 with the SG13G2
models under `$PDK_ROOT`, Verilator, Icarus Verilog 13, Yosys with read_slang,
OpenROAD-flow-scripts in `$FLOW_HOME` for the SAR, Magic for the layout, and
KLayout's Python module (`$PYTHON_EXE`) for the rule check. CI (`.ci/run`)
installs the Debian packages it needs and runs `make test`.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the top level `molt.sp` |
| `layout/` | the Magic script that draws molt_amp with its trim DAC, and the rule check |
| `rtl/` | the SAR and its co-simulation wrapper |
| `benches/` | one ngspice deck for each bench, and the slope constant |
| `model/` | the model, its mismatch spread, its records, the slope fit and the reading of ngspice output |
| `scripts/` | the operating-point argument check and the datasheet generator |
| `mk/` | make targets of the co-simulation, the model and the datasheet |
| `flow/` | the OpenROAD configuration of the SAR and the script that runs it |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, the logic bench, cases written here, planted faults |
| `doc/` | design review and design notes |
