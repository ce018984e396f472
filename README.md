# MIYOR

MIYOR is a 2.44 GHz low-noise amplifier hard macro for the receive path of a
2.4 GHz ISM transceiver on IHP SG13G2. It is an inductively degenerated
npn13G2 cascode with a tuned load and an emitter follower into 50 ohm. The
input array is sized by its noise parameters, so that the real part of Zopt
sits at 50 ohm and the lossy input match only cancels reactance. It holds a
noise figure of 4.0 dB or better from -40 to 125 C and from 2.25 to 2.5 V.

```
            match (outside core)          drawn core (miyor_core)                              schematic
RFIN --||-- Lg --+-- rfb --- input_stage --- cascode ---+--- tank --------------- emitter_follower --||-- RFOUT
      Cdc  coil  |           14 x Nx=10      7 x Nx=10  |    tuned_load: cmim,       4 x Nx=10, sink 24 x Nx=10
                 |              |   Le coil  rsil div.  |    rsil across, rsil + Lload coil
              bias: reference 8 x Nx=1, helper, ballast, split rhigh feeds, enable
                    ^ IBIAS  ^ EN            VCC -- HV PMOS rail switch -- vcci, 22 pF decoupling
```

The circuits are hand-written SPICE under `circuits/`, one block a file. The
drawn core will hold the bias, input stage, cascode and tuned load. The coils
(a Q = 10 lumped model) and the follower stay schematic. `doc/architecture.rst`
describes the blocks and budgets, `doc/design_review.rst` the faults found in
the plan and what covers each, and `doc/failures.rst` the design failures met
so far.

## Results

The figures below come from `signoff sim signoff/miyor.toml BENCH --corner C`,
bench by bench, on the schematic netlists (no layout is drawn yet). They cover
the four corners of the locked limits (tt at 2.4 V and 27 C; slow_hot, ss at
2.25 V and 125 C; slow_cold, ss at 2.25 V and -40 C; fast_cold, ff at 2.5 V and
-40 C), the project's fifth corner slow_cold_bcs (ss at 2.25 V and -40 C with
wcs npn13G2 and bcs resistors and capacitors) and, where a row asks, 16
mismatch samples at tt. sparam, noise, dc, bias_loop and p1db ran at all five
corners, function at tt, slow_hot and slow_cold_bcs, and iip3 at tt. A whole
`signoff run` leaves its table in `build/signoff/miyor/spec/table.md`.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Noise figure, 2.44 GHz, match included | at most 4.0 dB | 1.59 dB | 2.49 dB (slow_hot) | schematic |
| Noise figure at tt (stretch) | at most 3.0 dB | 1.59 dB | | schematic |
| S21, 2.40 to 2.48 GHz | at least 13 dB | 15.58 dB | 13.73 dB (slow_cold_bcs, slow_hot) | schematic |
| S21, mismatch run | at least 13 dB | | 15.38 dB (sample 3) | schematic |
| S21 spread (goal) | at most 3 dB | | 2.21 dB | schematic |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -17.33 dB | -13.80 dB (slow_cold) | schematic |
| Rollett K, 0.1 to 20 GHz | above 1 | 65 | 45 (slow_cold_bcs) | schematic |
| Rollett delta, 0.1 to 20 GHz | below 1 | 0.933 | 0.950 (fast_cold) | schematic |
| Bias loop phase margin | at least 45 deg | 76.2 deg | 75.9 deg (slow_hot) | schematic |
| Input P1dB | at least -22 dBm | -18.54 dBm | -20.63 dBm (slow_cold) | schematic |
| IIP3 (stretch, tt) | at least -10 dBm | -9.03 dBm | | schematic |
| Supply power (tt) | at most 36 mW | 26.3 mW | | schematic |
| Highest Vce, 2.5 V, EN high or low | at most 1.5 V | 1.28 V | 1.30 V (fast_cold, -40 C) | schematic |
| Whole macro, power-up and enable | at least 13 dB | 15.67 dB | 13.80 dB (slow_hot) | schematic |
| Highest Vce with EN low, 2.5 V (own row) | at most 1.5 V | | 0.97 V (fast_cold, 125 C) | schematic |
| VCC less the IBIAS pin voltage (own row) | at least 0.35 V | 0.84 V | 0.54 V (slow_cold) | schematic |
| Model against S21 | at most 0.5 dB | | not built | |

What is not built yet stands in `signoff/pending`, which CI prints: the
real-number model, the drawn and extracted core and the remaining planted
faults. The crossings, run outside CI, are in `doc/crossings.rst`.

### Noise parameters

`make noise-params` runs the core with Le, the load and the follower from
eight source impedances and fits F = Fmin + (Rn/Gs)|Ys - Yopt|^2
(`measure/noise_params.py`). At tt on the schematic, with the estimated base
bus on rfb:

| Figure | Fit | ngspice .sp noise analysis |
|---|---|---|
| Zopt | 45.0 + j57.0 ohm | 45.0 + j57.0 ohm |
| NFmin | 0.91 dB | 0.88 dB |
| Rn | 10.1 ohm | 9.7 ohm |
| gn | 1.91 mS | |
| Zcorr | 15.7 - j57.0 ohm | |
| Correlation | 0.216 - j0.784 | |

The array was sized without the base-bus estimate, when Re(Zopt) was 52.4 ohm.
The estimate's 110 fF at the base moves it to 45 ohm, and the array has not
been refitted for it.

The fit refers the source to 290 K, while ngspice's analysis takes the source
at the circuit's 27 C, which accounts for the small gap in NFmin and Rn.

### Run times

Wall times of the long benches from `signoff sim signoff/miyor.toml BENCH
--corner tt` on the schematic, one ngspice thread each: p1db 100 s, iip3 33 s,
function 27 s. A whole `signoff run` takes about
2 minutes on 8 cores.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Tcl, Python 3 with
numpy and pytest, and `signoff`, the project's sign-off command, which is
installed on the machine (read `signoff help`). The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Characterises every bench at tt and prints the table of figures. |
| `make test` | The test command: runs the unit tests, then `signoff run` whole on every configuration in `signoff/`. |
| `make noise-params` | Runs the sizing bench and the fit at tt (`CORNER=...` for another). |
| `make crossings` | Runs the shortest benches at the crossings, outside CI, and prints their table (`doc/crossings.rst`). |

`.ci/run` installs what it uses and calls `make test`.
