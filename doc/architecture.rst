MIYOR architecture
==================

MIYOR is an inductively degenerated npn13G2 cascode with a tuned load and an
emitter follower into 50 ohm. A base-current-compensated mirror, fed from the
transceiver's 200 uA PTAT bias current, sets the input and follower currents.
The input array is sized by its noise parameters, so that Re(Zopt) sits at
50 ohm and the lossy input match only cancels reactance.

::

   RFIN --||-- Lg --+-- rfb ---- input_stage ---- cascode ---+--- tank ---- emitter_follower --||-- RFOUT
        Cdc   coil  |            (14 x Nx=10)     (7 x Nx=10) |    tuned_load         (4 x Nx=10)
                    |                |    Le coil   rsil      |    cmim, rsil across,   sink (24 x Nx=10)
                 bias: reference (8 x Nx=1), helper,  divider |    rsil + Lload coil
                 ballast, split rhigh feeds, enable           |
                    ^ IBIAS   ^ EN        VCC -- HV PMOS rail switch -- vcci (decoupled, 22 pF)

Ports
-----

=======  =========  ==============================  =============================================
Pin      Direction  Level                           Notes
=======  =========  ==============================  =============================================
RFIN     input      AC-coupled, 50 ohm              through the DC-block cmim and Lg
RFOUT    output     AC-coupled, 50 ohm              drives the mixer's 50 ohm input model
IBIAS    input      200 uA at 27 C, PTAT            pin stays at or below VCC - 0.35 V
EN       input      1.2 V CMOS (1.08 to 1.32 V)     high turns the macro on
VCC      supply     2.25 to 2.5 V, 2.4 V typical    at most 1 nH of series inductance at the pin
GND      ground                                     one ground, tied to the substrate
=======  =========  ==============================  =============================================

The benches feed IBIAS from a PMOS mirror of the kit driven by an ideal PTAT
reference, VCC through 1 nH and 0.1 ohm, RF through 50 ohm, and EN through
1 kohm with a 100 ps edge.

Blocks
------

==================  =====================  ====================================================================
Block               File                   Contents and sizing
==================  =====================  ====================================================================
bias                bias.sp                Reference of eight npn13G2 Nx=1 (25 uA each), rppd ballast with the DC
                                           drop of Le and its wiring at 3.5 mA, a diode-connected npn13G2 with
                                           50 k across it in the reference's collector, so the reference sits a Vbe
                                           below the pin at any current, helper npn13G2 bled by 100 uA of rppd with
                                           its collector held a PMOS Vgs above the bias line by a source follower
                                           (1 pF on that node), ratio-scaled rhigh base resistors, 15 pF on the
                                           IBIAS pin, and a split input feed (0.5 k to a decoupled midpoint, 3.5 k
                                           to the base), 4 um wide for matching. The ballasts are 1.2 um of rppd,
                                           sized for Le's 0.54 ohm plus the drawn emitter path's 0.085 ohm. Le at
                                           0.40 nH has 0.61 ohm, and the 0.07 ohm left over is 0.26 mV at 3.5 mA.
enable              bias.sp                The start-up sequence below. EN drives a 10 um HV NMOS with a 60 k rhigh
                                           pull-up (enb), inverted to enh. A delayed gate (vbg) switches the bias
                                           supply vccb and the two HV NMOS clamps, on the IBIAS pin and on the bias
                                           line. The HV PMOS rail switch (VCC to vcci, about 7 ohm) is pulled on by a
                                           mirrored copy of one reference unit's current against a 3 pF Miller
                                           capacitor to vcci, pulled off by a 40 um PMOS on enh, and held off by a
                                           10 um PMOS while the clamps act. With EN low the rail vcci discharges
                                           through the divider, so no collector holds any voltage.
input_stage         input_stage.sp         14 units of npn13G2 Nx=10 at 3.5 mA, mirror ratio 17.5. The unit
                                           count puts Re(Zopt) at 50 ohm at the mirror's current density.
cascode             cascode.sp             7 units Nx=10, rsil divider at 0.81 of vcci (1 mA, 1 um wide), 37 pF
                                           cmim base decoupling. A 50 k rhigh from the emitter net casc to cb
                                           lets casc follow the base down when EN falls.
tuned_load          tuned_load.sp          cmim tank, rsil across the tank and a long rsil in series with Lload
                                           that carries a little more of the loss, so that rsil's corner and
                                           temperature leave the gain near its maximum, and the 22 pF rail
                                           decoupling.
emitter_follower    emitter_follower.sp    4 units Nx=10 at 6 mA with an rsil base stopper. Sink of 24 units
                                           Nx=10 (ratio 30) with rsil ballast of about the same drop and an rppd of
                                           0.4 V in its collector. Output block: one cmim 75 um square, the
                                           largest that MIM.g allows. A 5 k rppd bleed discharges the emitter
                                           with EN low, fast enough to keep it within 0.4 V of the falling base.
coils               coil.sp                ideal L with series R = 2 pi 2.44 GHz L / 10 (Lg 5.3, Le 0.40 and
                                           Lload 1.2 nH). Lload is large against the tank cmim, so the loaded Q
                                           is about 2.
macro               miyor.sp               DC block, Lg, miyor_core, Le, Lload and the follower.
==================  =====================  ====================================================================

The drawn core (miyor_core) holds bias, input_stage, cascode and tuned_load;
the follower (emitter_follower) is drawn on its own. Every bench of
``signoff/miyor.toml`` simulates both from their extracted layouts, joined by
``circuits/miyor.sp``; only the coils, the DC block and the match stay
schematic. Before the core was drawn, its schematic carried the
floorplan's estimate of the base bus on rfb (80 fF to ground, 15 fF each to
emit and casc), and the match was first tuned with it. The extraction gives
69 fF on rfb in all, and Lg was set again on the extracted core.

Every npn13G2 runs at 25 uA per Nx in the mirror, so the mirror ratio is the
area ratio. The reference's eight instances keep the kit's 10 % per-instance
area mismatch to about 3.5 % in the input and sink currents.

Start-up sequence
-----------------

The rail is never up while the bias is partly on, because a unit whose
collector drop has vanished at low current sits near VCC. When EN rises, the
bias is released first and the rail then ramps. When EN falls, the rail goes
off first and the clamps act after it.

==========================  ==========================================================
Step                        Circuit
==========================  ==========================================================
EN rises                    enh goes high within a few ns and pulls cl to ground.
Bias supply up              vbg follows cl through 75 k, and the 40 um PMOS xmbs
                            brings the helper's supply vccb up within about 50 ns.
Clamps let go               The clamps on the IBIAS pin and the bias line share vbg,
                            so they release only once vccb is up and the loop can
                            hold the pin. An inverter on vbg releases the 10 um
                            PMOS that holds the switch's gate at VCC just before.
Bias up                     IBIAS charges the 15 pF on the pin at 13 V/us or less, and
                            the reference follows. IBIAS may arrive before, with or
                            after EN.
Rail ramps                  A copy of one reference unit's current, mirrored twice,
                            pulls the switch's gate against 3 pF to vcci, so vcci
                            slews at 2.5 times that current over 3 pF. 200 k
                            across the last mirror's input holds the rail off until
                            the bias is about a sixth of the way up.
EN falls                    A 40 um PMOS pulls the switch's gate to VCC within about
                            2 ns, and the load takes vcci down with every branch at
                            its set current.
Clamps act                  cl rises through 150 k against 5 pF to VCC, and vbg turns
                            the clamps on 0.2 to 1 us after EN falls, then turns
                            vccb off.
==========================  ==========================================================

The capacitor on cl goes to VCC, so cl and vbg follow a VCC ramp and the
clamps hold from the start. With EN already high as VCC ramps, enh then takes
cl down, and the sequence runs as at an EN rise, because the 10 um PMOS holds
the switch's gate at VCC for as long as vbg is high. The ramp copy hangs on refb, which the
bias loop holds whatever vcci does, and its collector is held at ground with
the clamps.

Floorplan
---------

``layout/miyor_core.tcl`` places the core in Magic in batch, and ``make
layout`` runs it in ``build/layout``. The npn13G2 units are KLayout's PCells
of the kit, written to GDS by ``layout/kit_cells.py`` and read into Magic with
``gds readonly true``. The resistors, cap_cmim and HV MOS come from Magic's
device generators, and ``layout/kit_cells.py`` adds the EXTBlock and nSD layers
that Magic leaves out of rppd and rhigh.

- One column of Nx=10 units: a dummy, the 14 input units, a dummy, the 7
  cascode units directly above them, and a dummy. Every dummy has all its
  terminals on gnd.
- Beside the input rows, a column of 16 Nx=1 units: the eight reference units
  on rows 1, 3, 5, 7, 8, 10, 12 and 14, whose centroid is the array's, and
  dummies between them. Each reference emitter has its own rppd ballast beside
  it.
- The input bases join a metal1 bus on the array's left side, fed at its
  middle from the split feed. refb runs on the far side of the reference
  column. The input collectors and the cascode emitters share a bus on the
  right, and the cascode collectors a tank bus beside it.
- The emitters rise through stacked plates from Metal3 to TopMetal1 over the
  input rows, and TopMetal1 runs down to the emit port at the bottom edge.
- Tank cmim, both spoilers and the rail switch lie to the right of the
  cascode rows. Lload's two pins, lld and vcci, stand on the top edge right
  over the tank cmim and the series spoiler, so that the loop through the
  coil is short: lld rises from the spoiler's head on a Metal3 to Metal5
  plate and a 20 um TopMetal1 strap, and the cmim's bottom plate on a 19 um
  TopMetal2 riser that is the vcci pin. The script prints the loop's wiring
  from the drawing (0.56 ohm, which extraction leaves out); the five cb and three vcci cmims stand on one gnd plate of
  Metal5 below them, joined by TopMetal2 straps.
- A substrate ring surrounds the core, and vertical ties run beside the array,
  the reference column and the enable clamps.

========  =========  =====================================
Port      Edge       Layer
========  =========  =====================================
rfb       left       Metal3
emit      bottom     TopMetal1
tank      right      TopMetal1
lld       top        TopMetal1
vcci      top        TopMetal2, and the rail's end on the right
sinkb     left       Metal2
ibias     left       Metal3
en        left       Metal3
vcc       top        Metal4
gnd       bottom     Metal1, on the substrate ring
========  =========  =====================================

``layout/emitter_follower.tcl`` places the follower in the same way
(``build/layout/emitter_follower.gds``).

- One column of Nx=10 units: a dummy, the 24 sink units, the 4 follower units
  and a dummy, with substrate ties on both sides of the column and a ring
  round the cell.
- The bases join metal1 buses on the left, sinkb for the sink rows and fb for
  the follower rows; fb is fed through the rsil base stopper from the in port.
- Each collector strip has a row of via1 to a metal2 strap. The follower
  collectors rise at the left end to a TopMetal2 strap on vcci; the sink
  collectors join a Metal3 plate (sc), which meets the rppd collector drop
  above the array.
- The follower emitters rise through via stacks to a TopMetal1 plate (fe),
  which is also the bottom-plate feed of the output block, a cmim 75 um
  square to the right of the array whose top plate runs to the out port.
- Each sink emitter runs in metal2 to its own rsil ballast, whose far head
  joins a ground stack; a 29 um TopMetal1 and TopMetal2 bus over those
  stacks runs to the gnd port at the bottom edge. The script computes the
  sink's emitter path from the drawing (1.36 ohm a unit, most of it the via
  stack) and sizes the ballast for the reference's drop less that path.
- The 5 k rppd bleed runs from fe down to the ground stack of the top sink
  row.

========  =========  =====================================
Port      Edge       Layer
========  =========  =====================================
in        left       TopMetal1
out       right      TopMetal1
vcci      left       TopMetal2
sinkb     left       Metal2
gnd       bottom     TopMetal2
========  =========  =====================================

The hard macro
~~~~~~~~~~~~~~

``layout/miyor_macro.tcl`` reads both blocks' GDS and places them as
``miyor_macro`` (``build/layout/miyor_macro.gds``, 739 x 334 um): the core at
its own origin, the follower 10 um to its right, so that the core's tank pin
and the end of its vcci rail face the follower's in and vcci pins across the
gap. It draws only what joins them and the macro's edge:

- tank: TopMetal1 across the gap; vcci: TopMetal2 from the rail's end.
- sinkb: 4 um of Metal2 from the core's pin on its left edge, up a lane on
  the left, along the top and down the gap to the follower's pin (917 um,
  25.0 ohm; the sink's base current, 29.4 uA at slow_hot, drops 0.74 mV in
  it).
- Ground: the gnd pin is a Metal1 to Metal5 plate on the bottom edge right
  under the core's gnd pin, where the core's ground (its references'
  ballasts and the divider) comes down, and where Le returns beside the emit
  port. The follower's current returns on a band of its own, 29 um of
  TopMetal1 and TopMetal2 under the core, crosses the emit port on
  TopMetal2 alone and drops onto the plate inside the pin. So no segment
  carries both the follower's current and the core's (B2).
- The coil ports lld, vcci and the vcc port go straight up from the core's
  pins to the top edge, rfb, ibias and en out to the left edge, rfout to the
  right and emit down.
- A substrate ring round the macro, tied to gnd at the pin's plate only.

The script prints the returns (the core's link to the pin, shared by both
mirrors, 0.081 mV at the core's 2.44 mA against the 0.3 mV budget, which it
refuses to exceed; the follower's band, 1.64 mV at 8.6 mA, in the sink
mirror alone; the sinkb strap) and its current-density table, then writes
the GDS and, with Magic's ``lef write -hide``, the abstract
``build/layout/miyor_macro.lef``. ``signoff/miyor_macro.toml`` signs off the
macro alone with its layout and abstract: DRC, LVS, the LEF check, the
layout-rule rows, and the locked S21 row with the whole macro extracted with
wire resistance (``parasitics = "rc"``), which the blocks' own
configurations, extracted with capacitance only, do not see.

========  =========  =====================================
Port      Edge       Layer
========  =========  =====================================
rfb       left       Metal3
emit      bottom     TopMetal1
lld       top        TopMetal1
vcci      top        TopMetal2
rfout     right      TopMetal1
ibias     left       Metal3
en        left       Metal3
vcc       top        Metal4
gnd       bottom     Metal5, on a Metal1 to Metal5 plate
========  =========  =====================================

Current density
~~~~~~~~~~~~~~~

The three scripts source ``layout/current_density.tcl``. Each strap and via array
that carries supply, stage, emitter, divider or output current is recorded
with the dc bench's highest current through it: 14.5 mA of supply, 4.96 mA in
the input stage and cascode and 1.52 mA in the divider in the core; 8.2 mA in
the sink and up to 0.4 mA in the bleed in the follower (fast_cold, 2.5 V,
125 C, or -40 C for the divider; ``signoff sim`` of dc on the schematic at
commit c859158, and 14.54, 4.97, 8.19 and 0.36 mA with both blocks extracted
in ``make signoff`` at commit 7a8b57a). The limits are those of the SG13G2 process
specification, section "Maximum Current Densities": 1 mA per um of Metal1,
2 mA per um of Metal2 to Metal5, 15 and 16 mA per um of TopMetal1 and
TopMetal2, and 0.4, 1.4 and 10 mA per cut of Via1 to Via4, TopVia1 and
TopVia2. A strap drawn in several metals with vias along it shares its
current by their sheet conductance. The tables hold DC currents only. The start-up
sequence keeps the VCC current at EN rise within inrush_ratio of the EN-high
current, so the rail switch's straps, which carry at most 0.38 of their
limits at DC, stay under them through the transient (inrush_ratio in the
README's results table). The script prints the table (width or
cuts, current, limit and ratio) in its log, marks a row above the design
target of 70 % of the limit, and writes no GDS when a row is over the limit.
In ``make layout`` at the results' commit (README) the highest ratios are
0.65 in the core (the metal1 ground tie beside the reference, which also
returns the ramp copy and the enable's NMOS) and 0.60 in the follower (the
Metal3 arm from the sink's collectors to the rppd drop).

Budgets
-------

The design column comes from the sparam, noise and dc benches at tt in the
whole ``make signoff`` at commit 25ae190 (``signoff/miyor.toml``, both
blocks extracted with capacitance only, and ``signoff/miyor_macro.toml``,
the macro extracted with wire resistance), and the layout scripts' logs of
``make layout`` at that commit.

=====================  ===============================  ============================================================
Quantity               Limit                            Design at tt
=====================  ===============================  ============================================================
Supply current         36 mW at tt                      27.6 mW at 2.4 V: input 3.5 mA, follower sink 6.1, bleed 0.3,
                                                        divider 1.0, helper 0.1, enable 0.04, IBIAS 0.2
Noise figure           4.0 dB, 3.0 dB stretch at tt     1.6 dB; Lg loss (R = 8 ohm) is the largest share
S21                    13 dB over 2.40 to 2.48 GHz      15.4 dB with wire resistance (15.7 dB capacitance only);
                                                        stage gain about wT/(2 w Rs) times R_L
S21 spread             3 dB                             2.3 dB with wire resistance over the macro's 14 corners and
                                                        16 mismatch samples; 2.4 dB capacitance only over five
Emitter path           none                             0.085 ohm from the emit port to the input units, 1.36 ohm a
                                                        sink unit to gnd (layout scripts), each in its ballast
Reverse Vbe            0.8 V (own row)                  0.44 V at most over the dc transient (fast_cold, -40 C)
Current density        70 % of the process limit        0.65 in the core, 0.60 in the follower, 0.26 in the
                                                        macro's straps (layout scripts)
Rollett K, delta       K > 1, delta < 1                 K above 40 (above 7 with wire resistance), delta at most
                                                        0.96 at 100 MHz (both ports blocked there)
Vce, 2.5 V             1.5 V, both EN states            1.29 V at the operating point; 1.474 V at a tenth of the
                                                        current through the transient (the ramp copy, fast_cold,
                                                        125 C), against a 1.4 V target
Shared returns         0.3 mV between mirror grounds    0.081 mV (the core's link to the gnd pin, macro script)
Tank straps            30 fF                            0.9 fF (tank in the macro's extraction, 162.7 fF,
                                                        against the two blocks', 161.9 fF)
Tank loop wiring       none                             0.56 ohm in series with Lload (core script),
                                                        set against the series spoiler
=====================  ===============================  ============================================================

Benches
-------

The benches and printed names are fixed by the locked limits: sparam, noise,
p1db, iip3, dc, function, bias_loop and model. noise_params is the sizing
bench. The VCC pin carries 1 nH in sparam, noise, p1db, iip3 and function.

dc and bias_loop are command benches. Each reads the netlist that signoff
simulates (``$SIGNOFF_NETLIST``), the schematic or the flat extracted core, and
finds its devices and nets there, so both run unchanged once the core is drawn.
The follower's schematic is included only where that netlist lacks it. With
both blocks extracted dc finds 59 active npn13G2 and 40 dummies (a dummy
Nx=10 unit of the core extracts as ten).

dc runs one transient of 37 us, with IBIAS gated by the transceiver's own
enable as it is in a receiver:

==============  ==============================================================
Time            Event
==============  ==============================================================
0 to 1 us       EN high and IBIAS on, the operating point (read at 1 us)
1 us            EN falls with IBIAS on; the disabled point is read at 5 us
5 and 6 us      IBIAS off, then on again with a 1 ns edge, 1 us before EN
7 us            EN rises
10 us           EN and IBIAS fall together
13 and 14 us    EN rises, IBIAS follows 1 us later with a 1 ns edge
17 us           EN and IBIAS fall together
20 and 21 us    EN rises, IBIAS follows 1 us later as a 1 us ramp
25 us           EN and IBIAS fall together
29 to 30.1 us   VCC down to 0 and back in 100 ns ramps, with EN low
33 to 33.1 us   VCC down to 0 with EN low
33.5 us         EN and IBIAS rise with VCC at 0
34 to 34.1 us   VCC up in a 100 ns ramp with EN high (the fourth rise)
==============  ==============================================================

Over the whole run it takes the highest reverse emitter-base voltage
(v(e) - v(b)) of every npn13G2 and prints the device and block that set it,
with the peak after EN falls, after EN rises and over the VCC ramps. It
prints the highest Vce at any time (``vce_transient_max_v``), while the
collector carries 1 uA or more (``vce_1ua_max_v``), and while it carries a
tenth or more of its own EN-high current (``vce_conducting_v``, the row
vce_conducting), with the device, its current and the time, and the highest
Vcb. It prints the highest VCC current over the EN-high current
(``inrush_ratio``) with its time, and for each EN rise, and for the VCC ramp with EN high, the delay and the 10
to 90 % rise of vcci against its EN-high value (``rail_rise_us`` is the
shortest). ngspice runs it with Gear integration and gmin raised to 1e-11,
without which the step collapses on an npn13G2 that turns on from zero
current at -40 C. A run takes 20 to 60 s.

dc sorts every npn13G2 of the macro into a block by its nets. A unit with every
terminal on ground is a dummy: it is counted (``npn_dummy_count``) and not
measured. ``in_ratio`` and ``sink_ratio`` take the input and sink blocks.

===============  ===============================================================
Block            Found as
===============  ===============================================================
input            emitter on emit
cascode          collector on tank
helper           base on ibias and not diode-connected (exactly one); its
                 collector is hc, its emitter bline
reference        base one kit resistor away from bline (refb)
reference_diode  diode-connected on ibias, the reference's collector drop
ramp_copy        in the core, base one kit resistor away from refb
sink             in the follower, base on sinkb
follower         in the follower, collector on vcci; its base is fb
===============  ===============================================================

A unit that fits no block (the ramp copy's diode) is judged on its Vce and
reverse emitter-base voltage only.

dc fails when ngspice reports an error, when a value it reads is missing, when
no npn13G2 is found, or when the enabled phase has not settled (Vce drift over
1 mV or supply drift over 1 uA in its last 0.5 us). It also compares the DC
current of every rsil, rppd and rhigh with EN high against the kit's limit for
its width (2, 1.2 and 0.6 mA per um of w) and prints the highest ratio as
``res_current_ratio_max`` with the resistor that sets it.

bias_loop inserts its probe by rewriting the one npn13G2 whose base is on ibias
and whose collector is not, in a copy of the netlist, and fails unless exactly
one line matches.

model is a command bench too. It splits ``circuits/miyor.sp`` at the
follower's input, simulates the front (match, core and coils) into the
follower's input impedance and the follower alone into 50 ohm, composes the
real-number model's gain from the two, and takes a3 from a three-level
transient and the noise figure from .noise of the whole macro. It then runs
``model/miyor_lna.sv`` in Icarus and prints ``s21_error_db`` against the
macro's own S21 at 2.44 GHz. ``doc/model.rst`` gives its steps.
