MIYOR 2.44 GHz low-noise amplifier
==================================

MIYOR is the low-noise amplifier of a 2.4 GHz ISM receiver on IHP SG13G2. It
is an inductively degenerated npn13G2 cascode with a tuned load and an
emitter follower that drives the mixer's 50 ohm input. The input array is
sized by its noise parameters, so that the real part of its optimum source
impedance sits at 50 ohm and the lossy input match only has to cancel
reactance. With its match it gives about 15.4 dB of gain (the whole macro
extracted with wire resistance) and a 1.6 dB noise figure (both blocks
extracted with capacitance only; the wire resistance that lowers the gain
raises it, to 1.9 dB in the model bench's noise run of the macro extracted
with it) at 2.44 GHz and typical conditions, from 27.6 mW (the sign-off run
of the performance table below).

You place MIYOR as one hard macro, ``miyor_macro`` (739 x 334 um, with its
LEF abstract), and put three coils with a Q of 10 at 2.44 GHz (Lg 5.3 nH, Le
0.40 nH and Lload 1.2 nH) and the 5.4 pF DC block on its coil ports.
``circuits/miyor.sp`` is that whole amplifier. The performance table's rows
are simulated with the macro's two drawn blocks, the core and the follower,
extracted with capacitance only, and the coils and the DC block from their
schematics. The macro's S21, its spread and the model's agreement are
simulated on the whole macro extracted with wire resistance as well: its
S21 reads 0.03 to 0.72 dB lower than the capacitance-only S21 at the same
corner (see Gain with the wiring), and it is the figure to design the
receiver's gain plan with.

Block diagram
-------------

::

   RFIN --||-- Lg --+-- rfb ---- input_stage ---- cascode ---+--- tank ---- emitter_follower --||-- RFOUT
        Cdc   coil  |            (14 x Nx=10)     (7 x Nx=10) |    tuned_load         (4 x Nx=10)
                    |                |    Le coil   rsil      |    cmim, rsil across,   sink (24 x Nx=10)
                 bias: reference (8 x Nx=1), helper,  divider |    rsil + Lload coil
                 ballast, split rhigh feeds, enable           |
                    ^ IBIAS   ^ EN        VCC -- HV PMOS rail switch -- vcci (decoupled, 22 pF)

The transceiver's 200 uA PTAT current enters at IBIAS and sets every
collector current through a base-current-compensated mirror with rppd
ballast. The input array runs at 3.5 mA and the follower at 6 mA. An rsil
divider holds the cascode base at 0.81 of the switched rail vcci. The tank is
a cmim against Lload with a split rsil Q-spoiler, which sets the loaded Q
near 2 so that the gain stays flat over the band at every corner.

EN switches an HV PMOS between VCC and vcci and clamps IBIAS and the bias
line, in a start-up sequence that brings the bias up before the rail (see
Turn-on). With EN low the supply current at the end of the dc bench's 8 us
disabled phase is under 1 uA at every corner, and RFOUT carries only the
feedthrough of the idle circuit (-61 to -58 dB at the corners of the model
table, its OFF_GAIN).

Ports
-----

The macro's ports, each on its edge in the abstract ``build/layout/miyor_macro.lef``
(``make layout``). Coordinates are the abstract's, whose origin is at
(147, 48) um from the lower left corner.

=======  =========  ===========  ==============================  =============================================
Pin      Direction  Layer, edge  Level                           Notes
=======  =========  ===========  ==============================  =============================================
rfb      input      Metal3, W    RF, base of the input array     to Lg; the DC block and Lg sit outside
emit     inout      TopMetal1,S  RF, emitter of the input array  to Le, whose other end returns at gnd beside it
lld      inout      TopMetal1,N  tank, through the spoiler       to Lload; carries the stage current, 5.0 mA
vcci     inout      TopMetal2,N  switched rail                   to Lload's other end; 5.0 mA
rfout    output     TopMetal1,E  AC-coupled, 50 ohm              drives the mixer's 50 ohm input model
ibias    input      Metal3, W    200 uA at 27 C, PTAT            pin stays at or below VCC - 0.35 V once settled
en       input      Metal3, W    1.2 V CMOS (1.08 to 1.32 V)     high turns the macro on; any order with IBIAS
vcc      supply     Metal4, N    2.25 to 2.5 V, 2.4 V typical    at most 1 nH of series inductance at the pin
gnd      ground     Metal5, S    one ground                      the whole return; tied to the substrate
=======  =========  ===========  ==============================  =============================================

Pin currents at the dc bench's most, fast_cold, 2.5 V and 125 C, in the whole
``make signoff`` at commit 25ae190: vcc 15.0 mA (11.3 mA at tt), of which
5.0 mA leaves at vcci through Lload and comes back at lld for the input stage
and cascode, and 8.2 mA feeds the follower's sink; ibias 265 uA; gnd returns all of it, about 11 mA through the pin and the
input stage's 5 mA through Le. rfb, emit and rfout carry no other DC, en
only the leakage of an HV NMOS gate. Inside each block and in the macro's
straps every strap and via array on these currents is held within the
process specification's current densities, and each layout script prints its
table of them (``doc/architecture.rst``).

Placement. Return Le at the gnd pin, right beside emit: the macro brings
the core's ground (its references' ballasts) and the follower's ground to
that pin apart, and the input mirror compares the core's ground with Le's
return, so a shared impedance there unbalances it (about 0.08 dB of S21 a
mV, by the design review's estimate). Put Lload between lld and vcci at the
top edge, with short leads: the loop's own wiring in the macro is about 0.6
ohm (the core script's estimate), and each further ohm costs about 0.6 dB of
gain at slow_hot (the loop's extracted wiring, 0.63 ohm, cost 0.40 dB there in
a scratch run on the macro's extraction, ``doc/failures.rst``). The abstract obstructs each metal over the
area that the macro uses on it, apart from the pins, so route nothing over
the macro.

Operating conditions
--------------------

=====================  =========  =========  =========  ====================================
Condition              Least      Typical    Greatest   Notes
=====================  =========  =========  =========  ====================================
VCC                    2.25 V     2.4 V      2.5 V
Temperature            -40 C      27 C       125 C
IBIAS                             200 uA                PTAT, from a PMOS mirror of the kit;
                                                        no tolerance (see below)
EN high                1.08 V     1.2 V      1.32 V     driven through 1 kohm in the benches
Source and load                   50 ohm
=====================  =========  =========  =========  ====================================

The corners are tt (2.4 V, 27 C), slow_hot (ss, 2.25 V, 125 C, wcs
resistors, capacitors and npn13G2), slow_cold (ss, 2.25 V, -40 C, wcs),
fast_cold (ff, 2.5 V, -40 C, bcs) and slow_cold_bcs (ss, 2.25 V, -40 C, wcs
npn13G2 against bcs resistors and capacitors). The mismatch run takes 16
fixed-seed samples at tt, and the same 16 at slow_hot for the row
s21_mismatch_slow_hot. The macro extracted with wire resistance is also
run at the supply and temperature ends of the typical, slow and fast
corners that these leave out, with EN at 1.08 V for 2.25 V and 1.32 V for
2.5 V (the further corners' table below).

Every row holds at 200 uA of IBIAS at 27 C, rising with absolute
temperature, as ``benches/ibias_source.sp`` gives it, and no other current
was simulated in the sign-off. A scratch run of the macro extracted with
wire resistance at commit 75b0951 with 180 uA (10 % low) gave 12.97 dB of
S21 at slow_cold_bcs and 13.05 dB at slow_hot, so a current 10 % low fails
the 13 dB floor.

Performance
-----------

The table holds every row of the specification and of the project, with its
limit and its figure at each corner. Rows marked stretch are printed and gate
nothing. "extraction" means both blocks extracted and the coils and DC
block from their schematics. "model against extraction" is the real-number
model's gain against the same netlist's S21. Further rows come from each
block's own configuration (``signoff/miyor_core.toml`` and
``signoff/emitter_follower.toml``), which lists that block alone extracted
with the other's schematic, and the last from the macro's
(``signoff/miyor_macro.toml``), with the whole macro extracted with wire
resistance. There the goal s21_spread_db spans its fourteen corners and its
mismatch run at tt, and model_s21_wiring holds the model against that
macro. Their "drawn layout" rows are the project's own measurement of
the layout rules. Those configurations also require zero DRC errors and an
LVS match of each layout, and the macro's a LEF abstract that holds to its
layout.

.. include:: datasheet_rows.rst

The macro's further corners, the supply and temperature ends of the typical,
slow and fast corners (``benches/supply_corners.toml``):

.. include:: datasheet_corners.rst

Gain with the wiring
--------------------

The capacitance-only extraction leaves out the wiring's resistance, about
0.6 ohm in the tank's loop through Lload and about 2 ohm between the
follower's emitters and its output plate by Magic's estimate. The macro's
own configuration extracts it. In the whole ``make signoff`` at commit
25ae190, ``signoff/miyor.toml`` (capacitance only) and
``signoff/miyor_macro.toml`` (with wire resistance) give the lowest and
highest S21 over the band (dB):

=============  ========================  ========================
Corner         Capacitance only          With wire resistance
=============  ========================  ========================
tt             15.66 to 15.90            15.35 to 15.51
slow_hot       14.38 to 14.53            13.66 to 13.93
slow_cold      15.17 to 15.25            14.64 to 14.82
fast_cold      15.05 to 15.52            15.00 to 15.45
slow_cold_bcs  13.64 to 13.99            13.61 to 13.91
=============  ========================  ========================

The series Q-spoiler was shortened for the drawn loop, and the tank cmim and
Le were set on the macro with wire resistance (``doc/failures.rst``), so the
tank's loaded Q and centre are set with the wiring included. Plan the
receiver's gain with the right-hand column; the capacitance-only rows of the
table above read high by that difference, and in their mismatch run the top
of the band passes the 16 dB stretch bound (16.08 dB). The two columns lie
closest at fast_cold and slow_cold_bcs.

Curves
------

The curves come from the same sign-off runs as the table, drawn by
``scripts/plot_datasheet.py`` (``make plots``).

.. image:: s_parameters.png

.. image:: noise_figure.png

.. image:: gain_compression.png

The hard macro, plotted from the GDS that ``make layout`` writes: the core
on the left, the follower on the right, the follower's ground band along the
bottom to the gnd pin beside emit, and the coil ports lld and vcci on the top
edge over the tank:

.. image:: layout.png

Turn-on
-------

You can raise EN and IBIAS in either order, and EN may be high before VCC
comes up. The macro first releases its bias, and the rail vcci then ramps
on a copy of the reference current, so the rail waits for IBIAS. The gain is
within 0.5 dB of its final value 1 us after the later of EN rising and IBIAS
reaching its value, at every corner (enable_settle). With IBIAS already
present, vcci starts to rise 0.2 to 0.7 us after EN and takes 0.15 to 0.27 us
from 10 to 90 %; when IBIAS comes in as a 1 us ramp after EN, the rail follows
it and takes up to 0.85 us. Over the dc bench's transient the VCC current never exceeds
1.5 times its operating value (inrush_ratio). When EN falls, the rail switch
turns off within a few ns and the clamps act 0.2 to 1 us later, so no
npn13G2 is left conducting at a high Vce.

The table gives the sequence at each corner. The dc bench raises EN once
1 us after IBIAS, once 1 us before a 1 ns IBIAS edge and once before a 1 us
IBIAS ramp, and finally ramps VCC up in 100 ns with EN high. The gain column
comes from the function bench, where IBIAS, EN and a -40 dBm tone start
together. While the sequence runs, the IBIAS pin can overshoot to within the
least room given of VCC, less than the 0.35 V that a PMOS mirror needs, for
some tens of ns. Your mirror then delivers less current for that time, which
only slows the pin.

.. include:: datasheet_turn_on.rst

The plot shows the EN rise in the function bench at each corner, with both
blocks extracted (the same sign-off run).

.. image:: turn_on.png

Using the real-number model
---------------------------

``model/miyor_lna.sv`` gives your chip-level simulation the macro's gain,
added noise and third-order term at one corner. ``doc/model.rst`` describes
its ports and parameters. Take the parameters from the ``model`` bench of a
sign-off run of ``signoff/miyor_macro.toml`` at the corner that you
simulate, set them as the module's parameter overrides, and update ``rfin``
at twice BANDWIDTH_HZ. Their gain and noise figure are those of the macro
extracted with wire resistance:

.. include:: datasheet_model.rst

The model's gain lies within 0.14 dB of the S21 at 2.44 GHz of the macro
extracted with wire resistance at the five corners of the table (the row
model_s21_wiring allows 0.5 dB). Its compression follows the cubic fitted
between -30 and -20 dBm on the macro built from the capacitance-only blocks,
scaled to that gain. Against the p1db bench of the same run, which is
capacitance only, its IP1dB reads from 0.04 dB high (slow_hot) to 3.0 dB
high (fast_cold), because the transistors compress faster than a cubic near
the 1 dB point, most at fast_cold. In the compression plot the dashed curves
start lower by the wiring's loss; beyond the 1 dB point the model stays above
the transistors at fast_cold and falls below them at slow_cold. Its IIP3 at
tt, -8.07 dBm, is 0.19 dB above the bench's worse side. The model is
memoryless, so it gives equal third-order products on both sides of a
two-tone test and no AM-PM conversion.

.. include:: model_sweeps.rst

Two-tone intermodulation
------------------------

The two third-order products of a two-tone test are not equal. With tones at
2.44 and 2.45 GHz, each -30 dBm from a 50 ohm source, the lower product at
2.43 GHz is 8.2 dB above the upper one at 2.46 GHz (-57.6 against -65.9 dBm
at the load, tt, core extracted), and the quoted IIP3 of -8.4 dBm is the
lower side's. The upper side alone would give -4.3 dBm. The schematic shows
the same kind of split (6.0 dB at tt, commit 73b0978, Le at 0.35 nH).

The difference comes from the impedance at the input base at the 10 MHz tone
spacing. There the base sees the DC block (5.4 pF, about -j2.9 kohm) in
series with Lg and the source, in parallel with the 4 kohm bias feed. A hand
estimate from the typical values gives about 2.4 kohm at -54 degrees in all. The second-order base current at the spacing
builds about 0.8 mV there, which mixes back with the tones. Because that
impedance is mainly capacitive, its product adds to the cubic one at
2.43 GHz and partly cancels it at 2.46 GHz.

``make two-tone-asymmetry`` shows it. It reruns the iip3 bench at tt with one
ideal element added at a time on the bench side. The extracted rows below are
its run at commit 4813446:

===========================================  ===========  ===========  ===========  ================
Change (tt, core extracted)                  IM3 2.43     IM3 2.46     Split        IIP3, worse side
===========================================  ===========  ===========  ===========  ================
none                                         -57.64 dBm   -65.87 dBm   8.24 dB      -8.41 dBm
10 MHz series trap at the base               -62.87 dBm   -61.61 dBm   -1.26 dB     -6.30 dBm
10 MHz series trap between Cdc and Lg        -62.63 dBm   -61.39 dBm   -1.24 dB     -6.43 dBm
100 pF beside the DC block                   -61.45 dBm   -61.95 dBm   0.51 dB      -6.46 dBm
===========================================  ===========  ===========  ===========  ================

The trap cuts the base's 10 MHz voltage from 0.79 to 0.013 mV. On the
schematic (the same script at commit 73b0978, Le at 0.35 nH) traps at the
bias line, the feed midpoint, the emitter and the rail moved the split by
0.6 dB at most, and the gain at 2.46 GHz stands only 0.02 dB above 2.43 GHz
on the extracted core, so neither those paths nor the tank's slope cause it.
Without the 10 MHz term the worse side would read about -6.3 dBm, 2.1 dB
better than today. A DC block of about 100 pF would remove most of the split,
but it would take about 0.07 mm2 of cmim and a retuned Lg, and its benefit
depends on the source's impedance at the tone spacing, so the design keeps
5.4 pF and meets the -10 dBm goal at tt with 1.6 dB to spare. When you
compare a measurement with this figure, use a 50 ohm source and 10 MHz
spacing, and compare the worse side.

Departures from the discrete method
-----------------------------------

Low Noise Amplifier Optimization (a worked calculation sheet) designs a
discrete stage: it takes a given transistor at its bias, finds its noise
parameters (its sections "Optimal Noise Source Impedance" and "Optimal Noise
Figure"), and transforms the 50 ohm source to that device's optimum source
impedance with a matching network. Its simplified bipolar example at 1 mA
has Zopt = 343.5 ohm and NFmin = 0.60 dB. Three constraints of the
integrated form change that method.

Breakdown. An npn13G2 is held to 1.5 V collector-emitter at its operating
point at 2.5 V and any temperature, where a discrete part runs at several
volts. The cascode splits the supply: its base sits at 0.81 of vcci on an
rsil divider, so the input units see about 1.0 V (0.81 of vcci less the
cascode's Vbe) and the cascode units 0.19 of vcci plus a cold Vbe. The
reference carries a diode and the follower's sink an rppd in its collector,
which drop the rest (the sink's rppd takes 0.4 V). The highest Vce in any
unit at its operating point is 1.29 V, in a cascode unit at slow_cold_bcs,
2.5 V and -40 C (dc bench of the performance table's run). Through EN edges
some units still see more than 1.5 V for some tens of ns at a few uA, and the
row vce_conducting holds every unit that carries a tenth or more of its own
current to 1.5 V (1.474 V at worst, same run). The emitter-base junction is
held too: its breakdown is 1.0 V at least, and through EN falling and rising
and VCC ramped down and up, no npn13G2 is reversed by more than 0.44 V (the
ramp copy's diode at fast_cold and -40 C, same run), because every node that
would float above a falling base has a discharge path.

Coil Q. The coils are lumped models with a Q of 10 at 2.44 GHz, against 50 and
more for discrete coils. Lg (5.3 nH) then carries 8.1 ohm in series with the
source, which adds about 0.65 dB of noise figure by itself, and that is most
of the 0.7 dB between the core's NFmin (0.92 dB at tt, ``make
noise-params``) and the macro's noise figure (1.62 dB, the performance
table's run, both capacitance only). A Q of 50 would cost about 0.14 dB. This loss, not the
transistor, dominates the noise figure, so the match has the fewest
elements that cancel the input reactance: a DC block and one series coil.

Emitter sizing. A discrete design cannot choose its transistor's size, so it
transforms the source. On chip the emitter area and the current density are
free, and the optimum source resistance falls as the area rises at a fixed
density. The input array is therefore sized so that Re(Zopt) sits at
50 ohm: 14 units of Nx = 10 at 25 uA per Nx (3.5 mA) give 50.2 + j58.3 ohm
on the core extracted with capacitance only at tt (``make noise-params`` at
commit 25ae190). The source seen through Cdc and Lg is close to that, and Le
(0.40 nH) sets the real part of the
input impedance to 50 ohm for the power match, so noise and power match
need no transformation.

Planted faults
--------------

The sign-off runs plant five faults in a copy of the project, each a slip a
designer could make, and each must fail a row: the rail switch's Miller
capacitor left out of the schematic and the drawn core, so vcci steps up in
tens of ns at each EN rise (rail_rise), Le typed as 4.0 nH (s21), the
follower's output block drawn 7.5 um square instead of 75 um (s21; the
effect of the same slip on the model is in ``doc/failures.rst``), a via
stack in the core typed 0.2 um off its place, which leaves 0.20 um beside a
wide Metal1 line (m1_wide_space, in the core's configuration), and the
follower's metal2 collector straps typed 0.06 um low, 0.23 um from the wide
emitter strip (mn_wide_space, in the follower's configuration).
A sixth flips the sign of the correlation in the noise-parameter fit and
must fail its tests.
