# MIYOR

MIYOR is a 2.44 GHz low-noise amplifier hard macro for the receive path of a
2.4 GHz ISM transceiver on IHP SG13G2. It is an inductively degenerated
npn13G2 cascode with a tuned load and an emitter follower into 50 ohm. The
input array is sized by its noise parameters, so that the real part of Zopt
sits at 50 ohm and the lossy input match only cancels reactance. It holds a
noise figure of 4.0 dB or better from -40 to 125 C and from 2.25 to 2.5 V.

```
                      hard macro miyor_macro (drawn, 739 x 334 um)
          +---------------------------------------------------------------------------------+
RFIN -||- Lg -- rfb --+ input_stage -- cascode --+-- tank ----------- emitter_follower        +-- RFOUT
     Cdc  coil        | 14 x Nx=10     7 x Nx=10 |   tuned_load        4 x Nx=10               |
                      |     |                    |   cmim, rsil        sink 24 x Nx=10         |
               emit --+     |                    +-- lld --+                                   |
                Le coil     bias: reference, helper,       Lload coil                          |
                 |          ballast, rhigh feeds,    vcci -+-- HV PMOS rail switch -- VCC      |
                gnd         enable, soft start                                                 |
          +--- IBIAS, EN, VCC, GND -----------------------------------------------------------+
```

The circuits are hand-written SPICE under `circuits/`, one block a file. Two
blocks are drawn in Magic, each by a short script: the core (bias, input
stage, cascode and tuned load) by `layout/miyor_core.tcl` and the emitter
follower by `layout/emitter_follower.tcl`. `layout/miyor_macro.tcl` places
both as one hard macro, `miyor_macro` (`circuits/miyor_macro.sp`), draws the
straps between them, the outer ring and the ports at its edge, and writes its
LEF abstract with Magic's `lef write`. The coils (a Q = 10 lumped model), the
DC block and the match stay outside it, on the coil ports rfb (Lg), emit
(Le), lld and vcci (Lload); `circuits/miyor.sp` puts them round the macro.
Every row of `signoff/miyor.toml` is simulated with both blocks extracted
(capacitance only); `signoff/miyor_macro.toml` extracts the whole macro with
wire resistance as well. Each script prints a table of the current in every
strap and via array that carries supply, stage, emitter or output current
against the process specification's limit, and writes no GDS while one is
over.
`doc/datasheet.rst` is the user guide: ports, operating conditions, every
row at every corner, the main curves, the real-number model's parameters and
how the design departs from the discrete method. `doc/architecture.rst`
describes the blocks, budgets and floorplan, `doc/model.rst` the model
(`model/miyor_lna.sv`) and its bench, `doc/design_review.rst` the faults found
in the plan and what covers each, `doc/crossings.rst` the crossings, and
`doc/failures.rst` the design failures met so far.

## Results

Every column comes from one whole `make signoff` at commit 25ae190, in which
all four configurations ended in SIGNOFF PASS: `signoff/miyor.toml` with both
blocks extracted (core and follower, capacitance only), each block's own
configuration with that block extracted, and `signoff/miyor_macro.toml`, the
placed hard macro extracted whole with wire resistance. It covers the four
corners of the locked limits (tt at 2.4 V and 27 C; slow_hot, ss at 2.25 V
and 125 C; slow_cold, ss at 2.25 V and -40 C; fast_cold, ff at 2.5 V and
-40 C) and the project's fifth corner slow_cold_bcs (ss at 2.25 V and -40 C
with wcs npn13G2 and bcs resistors and capacitors) in every configuration,
the dc rows at 2.5 V and -40, 27 and 125 C at each corner, and 16 mismatch
samples where a row asks (at tt, and at slow_hot for the own row
s21_mismatch_slow_hot). `signoff/miyor_macro.toml` also runs the supply and
temperature ends of the typical, slow and fast corners that the locked
corners leave out (`benches/supply_corners.toml`: tt at 2.25 and 2.5 V and
-40 and 125 C; ss at 2.5 V and -40 and 125 C; ff at 2.25 V and -40 and
125 C, and at 2.5 V and 125 C), fourteen corners in all. `doc/datasheet.rst`
has every row at every corner.

The capacitance-only S21 rows read 0.03 to 0.72 dB above the macro's S21
with wire resistance at the same corner (datasheet, Gain with the wiring),
which is the gain to plan with. The noise rows and the noise parameters are
capacitance only; the model bench of `signoff/miyor_macro.toml` runs the
macro's noise figure with wire resistance, which reads 0.15 to 0.37 dB
higher (datasheet's model table).

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| S21 of the hard macro, extracted whole with wire resistance, 14 corners (`miyor_macro.toml`) | at least 13 dB | 15.35 dB | 13.61 dB (slow_cold_bcs) |
| S21 spread of the hard macro with wire resistance, over its 14 corners and its mismatch run at tt (`miyor_macro.toml`, goal) | at most 3 dB | | 2.33 dB (15.94 dB at fast_hot_2v5 to 13.61 dB at slow_cold_bcs) |
| Noise figure, 2.44 GHz, match included, capacitance only | at most 4.0 dB | 1.62 dB | 2.48 dB (slow_hot) |
| Noise figure at tt (stretch), capacitance only | at most 3.0 dB | 1.62 dB | |
| Noise figure of the macro with wire resistance (model bench of `miyor_macro.toml`, no row) | | 1.86 dB | 2.85 dB (slow_hot) |
| S21, 2.40 to 2.48 GHz, capacitance only | at least 13 dB | 15.66 dB | 13.64 dB (slow_cold_bcs) |
| S21, mismatch run at tt | at least 13 dB | | 15.46 dB |
| S21, mismatch run at slow_hot (own row) | at least 13 dB | | 14.28 dB |
| Top of the band, capacitance only (stretch) | at most 16 dB | 15.90 dB | 15.90 dB (tt) |
| Top of the band, mismatch run, capacitance only (stretch, missed, `signoff/pending`) | at most 16 dB | | 16.08 dB |
| S21 spread, capacitance only, over five corners and the mismatch run at tt (`miyor.toml`, goal) | at most 3 dB | | 2.44 dB |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -22.85 dB | -15.60 dB (fast_cold) |
| Rollett K, 0.1 to 20 GHz | above 1 | | 47 (slow_cold_bcs) |
| Rollett delta, 0.1 to 20 GHz | below 1 | | 0.957 (fast_cold) |
| Bias loop phase margin | at least 45 deg | | 64.7 deg (fast_cold) |
| Input P1dB | at least -22 dBm | | -20.46 dBm (slow_cold) |
| IIP3 (stretch, tt) | at least -10 dBm | -8.26 dBm | |
| Supply power (tt) | at most 36 mW | 27.6 mW | |
| Highest Vce, 2.5 V, EN high | at most 1.5 V | | 1.29 V (slow_cold_bcs, -40 C) |
| Whole macro, power-up and enable (tt) | at least 13 dB | 15.86 dB | |
| Whole macro, power-up and enable, every corner | at least 13 dB | | 13.91 dB (slow_cold_bcs) |
| Model against S21 at 2.44 GHz, capacitance only (`miyor.toml`) | at most 0.5 dB | | 0.131 dB (slow_hot) |
| Model against the macro's S21 at 2.44 GHz with wire resistance, five corners (`miyor_macro.toml`, own row model_s21_wiring) | at most 0.5 dB | | 0.131 dB (slow_hot) |
| Highest Vce with EN low, 2.5 V (own row) | at most 1.5 V | | 0.60 V (slow_hot, -40 C) |
| VCC less the IBIAS pin voltage (own row) | at least 0.35 V | | 0.54 V (slow_cold) |
| Highest reverse emitter-base voltage over EN and VCC transitions, 2.5 V (own row) | at most 0.8 V | | 0.44 V (fast_cold, -40 C) |
| Peak VCC current over the EN-high current, dc transient, 2.5 V (own row inrush_ratio) | at most 1.5 | | 1.35 (tt, -40 C) |
| vcci 10 to 90 % rise at each EN rise and at the VCC ramp with EN high, 2.5 V (own row rail_rise) | at least 0.1 us | | 0.146 us (fast_cold, 125 C) |
| Highest Vce of an npn13G2 carrying a tenth of its current, dc transient, 2.5 V (own row vce_conducting) | at most 1.5 V | | 1.474 V (fast_cold, 125 C) |
| Gain 1 us after enable against its final value (own row enable_settle) | at most 0.5 dB | | 0.16 dB (slow_cold) |
| Resistor current against the kit's limit (own row) | at most 1 | | 0.74 (fast_cold) |
| S21 with the core alone extracted (`miyor_core.toml`) | at least 13 dB | 15.68 dB | 13.64 dB (slow_cold_bcs) |
| S21 with the follower alone extracted (`emitter_follower.toml`) | at least 13 dB | 15.64 dB | 13.55 dB (slow_cold_bcs) |
| DRC errors, core, follower and macro | none | 0, 0 and 0 | |
| LVS | match | all three match | |
| LEF check of the macro's abstract | pass | pass | |
| Own layout rule rows (LU.b, wide spacings), core, follower and macro | 0 each | 0 | |

vce_conducting holds with 26 mV of margin: the highest figure is the soft
start's ramp-copy device (xbias_xqrg) at 14.1 us in the fast_cold run at
125 C, carrying 3.5 uA of its 32 uA while the rail ramps after a 1 ns IBIAS
edge. The row is met at every corner and temperature; the design target of
1.4 V is not.

| Layout | Size | Area |
|---|---|---|
| `miyor_macro`, the hard macro | 739 x 334 um | 246,890 um2 |
| `miyor_core` | 559 x 274 um | 153,199 um2 |
| `emitter_follower` | 152 x 250 um | 38,020 um2 |

The areas are signoff's figures of each configuration's LVS. The macro's
outline holds the two blocks, the 10 um gap between them, the lanes of the
sinkb strap on its left and top, the follower's ground band under the core,
and the outer ring.

At the crossing fast_cold_wcs, outside CI, the top of the band reads
16.50 dB with the whole macro extracted with wire resistance
(16.91 dB with capacitance only) in `make crossings` at commit 25ae190;
`doc/crossings.rst` records three attempts and why that stretch bound is out
of reach with margin on the 13 dB floor, and `signoff/pending` lists it.
Every binding row holds at every crossing.

![The drawn hard macro: the core on the left, the follower on the right, the follower's ground band below](doc/layout.png)

The match was set again on the extracted core with `signoff sim` of sparam at
every corner. Lg was swept from 4.8 to 5.4 nH: it moves S21 by under 0.1 dB,
and 5.3 nH gives the least worst-corner S11 (-15.7 dB at fast_cold and
slow_hot, against -14.3 dB at the schematic's 5.1 nH). The series spoiler was
shortened from 8.25 to 6.8 um for the tank loop's drawn wiring, which only
the macro's extraction with wire resistance sees. The tank was then centred
on that extraction, where slow_hot and slow_cold_bcs lose alike at the band
edges with the tank cmim at 42.8 um, and Le was raised to 0.40 nH, which
takes more off the fast, hot corners than off the floor
(`doc/failures.rst`, S21 spread over every corner of the macro with wire
resistance). The DC block keeps its schematic value.

### Returns

Extraction is capacitance only in `signoff/miyor.toml`, and both mirrors
balance on a few mV, so `layout/miyor_macro.tcl` brings the core's ground and
the follower's ground to the gnd pin apart and prints their drops in `make
layout`: the core's link to the pin, which both mirrors share, 0.033 ohm at
the core's 2.44 mA (0.081 mV, against the 0.3 mV budget), and the follower's
own band, 0.19 ohm at 8.6 mA (1.64 mV, in the sink mirror alone), and the
sinkb strap, 25.0 ohm, which drops 0.74 mV at the sink's 29.4 uA of base
current at slow_hot (the sparam deck's operating point at commit 771c939
with a 0 V source in sinkb; 7.8 uA at tt). A scratch
run of the dc bench at commit 771c939 with the two drops added as sources
(the blocks' ground ports renamed in the extracted netlists, since ngspice
reads a node named gnd as ground even inside a subcircuit) gave:

| dc figure | tt, no drops | tt, drops | fast_cold 125 C 2.5 V, no drops | fast_cold 125 C 2.5 V, drops |
|---|---|---|---|---|
| in_ratio | 1.0180 | 1.0199 | 1.0748 | 1.0773 |
| sink_ratio | 1.0269 | 0.9938 | 1.0329 | 1.0054 |
| sink current | 6.12 mA | 5.93 mA | 8.19 mA | 7.97 mA |

The runs without drops equal the sign-off's figures. The sinkb drop was not
added in them; at slow_hot it lowers the sink's Vbe by as much again as half
the band's drop. The input mirror moves by 0.2 %, and the sink by -3 %, which lowers the follower's current and
power by as much. The macro's own configuration extracts wire resistance,
so its S21 row includes these drops; with every extracted ground resistor set
to 1 mohm in that netlist, S21 at slow_hot moved by 0.015 dB (a scratch run
before the series spoiler was shortened).

### Noise parameters

`make noise-params` runs the core with Le, the load and the follower from
eight source impedances and fits F = Fmin + (Rn/Gs)|Ys - Yopt|^2
(`measure/noise_params.py`). At tt with the core extracted with capacitance
only and Le at 0.40 nH (`make noise-params` at commit 25ae190):

| Figure | Fit | ngspice .sp noise analysis |
|---|---|---|
| Zopt | 50.2 + j58.3 ohm | 50.2 + j58.3 ohm |
| NFmin | 0.92 dB | 0.90 dB |
| Rn | 10.2 ohm | 9.9 ohm |
| gn | 1.73 mS | |
| Zcorr | 18.3 - j58.3 ohm | |
| Correlation | 0.238 - j0.758 | |

The fit refers the source to 290 K, while ngspice's analysis takes the source
at the circuit's 27 C, which accounts for the small gap in NFmin and Rn. The
floorplan's estimate of the base bus (110 fF) had moved Re(Zopt) to 45 ohm on
the schematic; the extracted bus carries 69 fF, and Re(Zopt) is back at 50 ohm
without refitting the array.

### Run times

Wall times of the benches from `signoff sim signoff/miyor.toml BENCH --corner
tt --samples 0`, one ngspice thread each:

| Bench | Schematic (before drawing) | Extracted core |
|---|---|---|
| p1db | 100 s | 201 s |
| iip3 | 33 s | 64 s |
| function | 27 s | 55 s |
| dc (three temperatures at 2.5 V and the corner, in parallel) | | 11 s |
| sparam | | 5 s |
| model (commit 4d578be) | 24 s | 48 s |

The table's bench times are from before the follower was drawn. `make test`
at commit 25ae190 (8 cores, the runs of each configuration in parallel, the
configurations one after another) took 2685 s of wall time. In
`signoff/miyor.toml` the spec group took 1015 s, with the function bench at
227 to 245 s a corner and p1db at 411 to 526 s, and the faults 1039 s, most
of it the fault abrupt_rail_switch, whose 15 dc runs went two at a time. In
`signoff/miyor_macro.toml` the extraction of the macro with wire resistance
and of both blocks took 134 s, and the spec group 505 s, for sparam at 14
corners and 16 mismatch samples and the model bench at five corners (175 to
233 s each).

`.ci/run` on a fresh clone with an empty HOME passed at commit 52d8b87 in
2666 s on 8 cores (`make test` 2644 s), all four configurations ending in
SIGNOFF PASS; the faults of `signoff/miyor.toml` took 908 s there and the
spec group of `signoff/miyor_macro.toml` 433 s. The architecture's CI budget
is 30 minutes, which that run missed by 866 s (`signoff/pending`), and the
design target of 20 minutes is missed too. Before the macro's further
corners, mismatch run and model bench were added, the runs at commits
063412b, f449e1d and baf1808 took 1683 s, 1926 s and 1613 s.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Magic, Tcl with
tcllib, Icarus Verilog and Verilator, Python 3 with numpy, pytest and the
klayout module (and matplotlib for `make plots`), and `signoff`, the
project's sign-off command, which is installed on the machine (read `signoff
help`). The last line of a `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`. One planted fault runs `python3 -m pytest`, so put the
Python that has pytest first on your PATH, as `.ci/run` does with its venv.

| Command | What it does |
|---|---|
| `make` | Characterises every bench at tt and prints the table of figures. |
| `make test` | The test command: runs the unit tests, draws both blocks and the macro, then runs `signoff run` whole on every configuration in `signoff/`. |
| `make noise-params` | Runs the sizing bench and the fit at tt (`CORNER=...` for another). |
| `make layout` | Draws the core and the follower in Magic, then places them as the hard macro, and writes `build/layout/miyor_core.gds`, `build/layout/emitter_follower.gds`, `build/layout/miyor_macro.gds` and the abstract `build/layout/miyor_macro.lef`; each script's current-density table, and the macro's returns, are in its log there. |
| `make plots` | Redraws `doc/layout.png` from the macro's GDS and the datasheet's curves from a whole sign-off run (`SIGNOFF_RUN=build/signoff/miyor`; `MODEL_CSV=build/model_sweeps/compression.csv` adds the model's gain). |
| `make datasheet` | After a whole `make signoff`, rewrites the datasheet's generated tables (`doc/datasheet_rows.rst`, `doc/datasheet_corners.rst`, `doc/datasheet_model.rst`, `doc/datasheet_turn_on.rst`, `doc/model_sweeps.rst`) and curves from that run, the model's parameters from the run of `signoff/miyor_macro.toml`. |
| `make model-sweeps` | Runs the model bench of `signoff/miyor_macro.toml` at its five corners, then sweeps the model's gain against input power and its two-tone intermodulation in Icarus (`MODEL_SWEEPS="--run build/signoff/miyor_macro"` takes the parameters from a whole sign-off run), and writes `doc/model_sweeps.rst`. |
| `make two-tone-asymmetry` | Reruns the iip3 bench at tt with one impedance changed at a time, to show the cause of the unequal third-order products (datasheet). |
| `make crossings` | Runs the shortest benches at the crossings, outside CI, and prints their table, then the whole macro's S21 with wire resistance there (`doc/crossings.rst`). |

`.ci/run` installs what it uses and calls `make test`.
