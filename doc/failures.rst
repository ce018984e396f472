Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and
the fix that stands in the design now.

Mirror ratio against the fitted size
------------------------------------

The noise-parameter sweep of a lone array put Re(Zopt) at 50 ohm with 16 units
of Nx=10 at 6 mA. That needs a reference of 5.3 Nx at 200 uA, which eight
instances of at least Nx=1 cannot give. Cause: the reference must have eight
or more instances to hold the kit's 10 % per-instance mismatch down, so the
mirror density is fixed at 25 uA per Nx. Fix: the array was refitted at that
density. 14 units at 3.5 mA give Re(Zopt) = 52.4 ohm on the whole core
(``make noise-params``, schematic, tt).

First cut tuned 12 % high
-------------------------

The first cut peaked at 2.75 GHz with S21 of 11.9 dB at 2.44 GHz. Cause: Lg and
the tank capacitance were set from a hand estimate of the input capacitance
that left out the DC block and the cascode's and follower's capacitance on the
tank. Fix: Lg from 4.5 to 5.3 nH and the tank cmim from 3.75 to 4.7 pF, after
a sweep of the sparam bench.

S21 below its row at slow_hot
-----------------------------

With the band centred at tt, slow_hot gave 12.5 dB at 2.48 GHz. Cause: wcs
cmim (+10 %) and the hotter, slower npn13G2 move both the tank and the input
resonance down by about 8 %, so the upper band edge falls off both. Fix: the
tank and match are centred slightly above 2.44 GHz at tt and the spoiler
conductance was lowered by 15 %. The lowest corner is now 13.7 dB and the
spread 2.0 dB.

Source temperature in the noise benches
---------------------------------------

A resistor given ``temp=16.85`` in ngspice-45 makes noise at that temperature
plus TNOM, about 317 K instead of 290 K, so every noise figure read high.
Fix: the source resistor is held at 290 K through ``dtemp``, set from the
circuit temperature after the operating point. The noise-parameter writer
checks the source's noise temperature at every point.

Band measures of the S-parameter analysis
-----------------------------------------

``meas sp ... from to`` returned exactly 0 for every band figure. Fix: the
band is swept in its own linear ``sp`` run and reduced with ``vecmin`` and
``vecmax``.

Follower emitter held up with EN low
------------------------------------

With EN low the dc bench read 1.70 to 1.90 V across the follower's sink at
2.5 V, and the same reverse bias across the follower's base-emitter junction.
Cause: the bias-line clamp turns the sink off while the rail is still up, so
the follower charges its emitter and the 10 pF output block, and nothing
discharges them once the rail falls. Fix: a 30 kohm rhigh bleed from the
emitter to ground. The highest Vce with EN low was then 0.86 V. That bleed
has since given way to 5 kohm of rppd (below, "Follower emitter above its
falling base").

Rail switch half on at slow_hot
-------------------------------

After the enable pull-up was cut to 60 k, slow_hot lost 2.3 dB of S21 and
its helper saturated. Cause: at ss, 125 C and 1.08 V on EN, the 1 um enable
NMOS could not sink the pull-up's 40 uA, so enb sat at 1.06 V and the rail
switch dropped the rail to 1.44 V. Fix: the enable NMOS is 10 um wide, which
holds enb below 40 mV at both slow corners.

IBIAS clamp too weak at 125 C
-----------------------------

With EN low at slow_hot, the 2 um clamp held the IBIAS pin at 0.65 V while it
sank 265 uA, so part of IBIAS ran through the helper's base-emitter junction
into the clamped bias line. Cause: the clamp's on-resistance of about 2.5 kohm
at 2.25 V of gate drive. Fix: the pin clamp is 10 um wide, which holds the pin
at 0.09 V (dc bench, EN-low phase, slow_hot).

Gates shorted to their drains in the first layout
-------------------------------------------------

The first extraction merged gnd, ibias, en and enb into one net, and LVS
reported the ibias and en ports shorted to the substrate. Cause: the layout
script halved integer widths with Tcl's integer division, so the gate pad of
each 5 um NMOS sat 0.5 um low and covered its drain and source strips, and the
pads of every 1 um resistor came out 0.04 um wide. Fix: every half width is
taken as ``w / 2.0``.

Clamp source tied only through the substrate
--------------------------------------------

LVS then refused the 2 um bias-line clamp, whose source reached gnd only
through the substrate. Cause: the metal1 link from the clamps' tie strip
stopped 0.2 um short of the metal1 on the vertical tie, because a tie's metal
is drawn 0.2 um inside its diffusion. Fix: the links overlap the tie's metal.

Via stacks against the endcap rules
-----------------------------------

KLayout's deck flagged the corner cuts of every via stack (M2.c1 to V4.c1) and
327 TopVia1 cuts on the emitter plate (TV1.d). Cause: each metal of a stack was
drawn exactly over its cut area, so corner cuts lacked the 0.05 um endcap, and
TopMetal1 needs 0.42 um round TopVia1. Fix: each stack grows its metals by
0.1 um, and by 0.5 um where it reaches TopMetal1 or TopMetal2, and the plate's
cuts are kept 0.6 um inside it.

Wide plates without slits
-------------------------

Slt.c flagged the gnd plate under the decoupling capacitors and two TopMetal2
straps. Cause: the Metal5 plate ran 37 um past the last capacitor column, and
the straps were 40 um wide, while both layers need slits above 30 um. Fix: the
plate ends at the last capacitor, and the straps are 20 um wide.

Rail switch far from its well tie
---------------------------------

LU.a flagged the top of the 20 um rail switch, 21 um from the one n-tap below
it. Fix: a second n-tap above the switch, tied to vcc.

S21 under its row at the slow-cold crossing
-------------------------------------------

At ss and -40 C with wcs npn13G2 and bcs resistors and capacitors
(slow_cold_bcs), the first cut gave 12.86 dB at 2.40 GHz. Two causes added to
the slow transistors. The split spoiler did not cancel the rsil corner: the
series rsil was short, so a third of it was contact resistance, which follows
temperature but not the process corner, and the rsil corner alone still moved
S21 at tt by -0.23 to +0.13 dB. And the gain peaked near 2.50 GHz with a loaded
Q near 3, so bcs cmim moved the peak further up and the 2.40 GHz edge lost
most. Fix: Lload from 0.8 to 1.2 nH with the tank cmim from 56 to 45 um square,
which lowers the loaded Q to about 2 at the same load resistance and centres
the peak; Lg from 5.3 to 5.5 nH, which centres the input resonance; and a long
series rsil (18 by 8.5 um) that carries a little more of the loss than the one
across the tank. The rsil corner alone then moved S21 at tt by -0.12 to
+0.02 dB, and the crossing gave 13.96 dB.

Margin lost to the base-bus estimate
------------------------------------

The floorplan's estimate of the input base bus (80 fF from rfb to ground and
15 fF each to the emitter and the cascode emitter net, in place of 20 fF) cost
about 0.4 dB of S21 at every corner and moved the input resonance down. S21 at
slow_hot fell to 13.33 dB and S11 there rose from -16.6 to -12.3 dB. Fix: Lg
from 5.5 to 5.1 nH, and both spoilers a few percent lighter. The same
capacitance moved Re(Zopt) at tt from 52.4 to 45.0 ohm, which is still open,
because the input array has not been refitted for it.

Mismatch run over the top of the window
---------------------------------------

After the spoilers were lightened, one of the 16 mismatch samples at tt gave
16.08 dB at the top of the band, over the 16 dB that the spread goal counts
from. Fix: the spoilers were made a little heavier again and the tank cmim set
to 44.6 um, so that slow_hot and slow_cold_bcs, detuned to either side, lose
alike at the band edges.

Model noise figure read from harmonics
--------------------------------------

The model's testbench first took the noise as all that was left after the
fitted fundamental. A noise-free model with a1 = 6.1 V/V and a3 = -45 per V^2
then read a noise figure of 29.9 dB at -15.5 dBm (``model/miyor_lna_tb.sv`` in
Icarus). Cause: the cubic term's third
harmonic, and the clip's higher ones, stayed in the residual. Fix: the
testbench takes out the fundamental and its harmonics up to the ninth, each on
its own bin of the 100 ns record, and the noise-free model now reads 0.00 dB at
-10 dBm.

Follower held at a fixed sink-base voltage
------------------------------------------

The model bench first held the follower's sink base at the front's voltage
from an ideal source. In ``signoff sim signoff/miyor.toml model --corner tt``
(core extracted) the follower then drew 11.1 mA instead of 6.1 mA, and
its gain moved 0.89 dB between the two passes of the interface. Cause: the
sink's current follows its base voltage exponentially, and the open front
sits 33 mV higher than the loaded one. Fix: the bench finds the front's sink
feed (0.77 V behind 2.36 kohm at tt) from two operating points and feeds the
follower's sink base through it. The gain now moves 0.004 dB.

Ideal DC block in the follower's load
-------------------------------------

The follower's input impedance first hung on the tank through an ideal 1 F
capacitor. A load of 36.8 - j546.7 ohm then read 36.76 ohm in its own test
(``tests/test_model_extract.py``).
Cause: the 1.5e10 S admittance of the block leaves the AC matrix badly
conditioned, and a 1 nohm resistor does the same. Fix: a 100 pF block whose
reactance is taken out of the parallel elements behind it. The load now reads
back within 1e-4.

Polynomial test source without compression
------------------------------------------

The extraction's known-answer source in ``tests/test_model_extract.py``, a B
source written with ``v(rfin)^3``, gave the same gain at every level, so the fitted a3 was 0.05 instead of -200
per V^2. Cause: ngspice's power operator in a B source does not return the
odd power of a negative base. Fix: the test source multiplies three factors,
and the fit now recovers a3 within 1 %.

Planted fault: follower output block a digit short
--------------------------------------------------

``tests/faults/output_block_slip.patch`` is a deliberate test bug. While the
follower was schematic it typed the output cmim as 8.2 um square instead of
82 um. Now that the follower is drawn, the patch types the block as 7.5 um
square instead of 75 um in ``layout/emitter_follower.tcl``: about 0.09 pF,
near -j760 ohm at 2.44 GHz in series with the 50 ohm load. signoff catches it
with the s21 row (LVS also fails on the size). The table below was made with
the schematic form of the slip and has not been rerun with the drawn one. The
model bench showed what it does to the model: the patched column is ``signoff sim signoff/miyor.toml model --samples 0`` on a
patched copy of revision b7d268f, the other the same bench run by ``make
model-sweeps`` at revision 3056b53, both with the core extracted. The model still tracks the transistors, so
model_s21 alone would not catch it.

=============  ================  ================  ==================  ==================  =====================
Corner         a1, correct       a1, patched       a3 correct (1/V^2)  a3 patched (1/V^2)  s21_error_db, patched
=============  ================  ================  ==================  ==================  =====================
tt             6.122 (15.73 dB)  0.531 (-5.50 dB)  -578.7              -16.27              0.073
slow_hot       4.945 (13.88 dB)  0.477 (-6.43 dB)  -405.6              -31.28              0.077
slow_cold      5.524 (14.83 dB)  0.529 (-5.54 dB)  -910.6              -35.75              0.065
fast_cold      6.042 (15.62 dB)  0.469 (-6.57 dB)  -600.5              +35.81              0.051
slow_cold_bcs  5.024 (14.01 dB)  0.394 (-8.08 dB)  -513.9              -6.40               0.074
=============  ================  ================  ==================  ==================  =====================

The noise figure is unchanged, because the block sits after every noise
source and the load is noiseless. At fast_cold the patched a3 turns positive. With
the output swing 21 dB smaller, the fit sees mostly the gain rise between -30
and -24 dBm that the unpatched macro also shows at that corner.

ngspice's messages inside a printed value
-----------------------------------------

``make noise-params`` once stopped with "no valid @rnoise_src[resistance] for
point 6". Cause: the writer read ngspice's standard output and error on one
pipe, and the next point's "Starting dynamic gmin stepping" note landed
between a name and its value. Fix: ngspice's messages now go to a file of
their own, which is searched for errors after the run and appended to the
log.

Emitter-base junctions held reversed after EN falls
---------------------------------------------------

The review's dc transient on the extracted core, with the emitter-base voltage
of every npn13G2 added on a scratch copy, showed the diode in the helper's
collector 0.96 to 1.37 V reversed (1.37 V at
fast_cold, 125 C) and the cascode units up to 1.02 V, on the extracted core at
2.5 V, against the least BVEBO of 1.0 V. Cause: when EN falls the switch opens
and vcci collapses in 0.1 to 0.3 us, while the helper's collector hc and the
cascode emitter net casc had no path down, so each emitter stayed where it was
while the base beside it fell. Fix: a 50 kohm rhigh from hc to vcci (xrhd) and
one from casc to cb (xrdis), so each node follows the base it faces. With EN
high each carries about a Vbe over 50 kohm, some 16 uA. With both blocks
extracted the highest reverse voltage is now 0.39 V, in the helper at
slow_cold_bcs and -40 C (row veb_reverse, ``make signoff`` at commit
7a8b57a).

Follower emitter above its falling base
---------------------------------------

With the two discharge resistors in, the follower units became the worst:
up to 0.76 V reversed at -40 C (slow_cold and slow_hot processes). The
figures of this entry come from ``signoff sim signoff/miyor.toml dc
--schematic`` at every corner, 2.5 V and three temperatures, and sparam and
noise at tt and slow_hot on the schematic, each on a scratch copy of commit
28bb4cd with the two discharge resistors and one bleed variant.
Cause: the 27 kohm rhigh bleed held fe and the 10 pF output block for
microseconds while vcci, and with it the follower's base, fell in 0.1 to
0.3 us. Tried: 10 kohm of rhigh across the follower's base and emitter
(0.52 V), 4 kohm of rppd across them (0.33 V, but it takes 0.22 mA from the
follower and cost 0.055 dB of S21 at tt and slow_hot), and 5 kohm of rppd
from fe to ground (xrbl, w 1 um, l 19.2 um). The last stands: over five
corners and three temperatures at 2.5 V the schematic's highest reverse
voltage fell to 0.37 V (helper, slow_cold_bcs, -40 C), S21 at tt and slow_hot
moved by +0.02 and +0.01 dB, the noise figure by 0.01 dB, and the supply power
at tt rose about 0.7 mW.

dc transient stalled when EN rose
---------------------------------

With EN high, low and high again over 20 us, ngspice stopped with "Timestep
too small" where EN rose at 125 C, with the trapezoidal rule and with plain
Gear integration. Cause: an npn13G2's self-heating node went to NaN as the
switched-off macro turned on. Fix: Gear integration with reltol 1e-4 and
chgtol 1e-16 in the dc deck; every corner and temperature now runs through.

With the start-up sequence in, the same charge tolerance made each dc run 20
times longer, about 10 minutes at tt and -40 C. Cause: while EN is low and the
bias is still up, the bias loop rang at a few hundred MHz with a few hundred
uV (see "Helper follower bootstrapped at GHz" below), and the tight
tolerance held the step near 10 ps through it. Without the tolerance, the
step collapsed on the ramp copy's npn13G2 where it turned on at -40 C. Fix:
Gear integration with reltol 1e-4 and gmin raised to 1e-11, which adds
picoamperes to every junction. A dc run now takes 20 to 60 s. Reltol 5e-4
with the tight tolerance took 43 s, and gmin 1e-10 and a 1e-15 tolerance
failed at slow_hot (scratch copies of the dc deck, tt at -40 C and slow_hot).

Straps over their current density
---------------------------------

The core's VCC entry (1.2 um of Metal4) and the rail switch's straps (2 um of
Metal2 with a few vias) carried the whole supply current, 14.5 mA at
fast_cold, 125 C and 2.5 V, about six times the process specification's limit.
Once every strap was put in the table, more were over: the npn13G2 cell's own
0.44 um metal1 collector bar for a unit's collector current, the divider's
1 um metal1 heads and 0.8 um links for its 1.52 mA at -40 C, and the series
spoiler's 0.8 um metal1 pads for the whole cascode current. Cause: the core
was drawn for DRC and LVS with no current budget. Fix: the VCC strap is
28 um of Metal4 over the whole switch, each finger strip of the switch
carries metal2 with via1 along it and rises through metal3 plates, the
collector bars are widened with metal1 over the cell's, and the divider and
spoiler heads are stacked to metal3 over their whole width. The table is
printed by each layout script, which writes no GDS while a row is over its
limit.

Follower output block over MIM.g
--------------------------------

Drawn at the schematic's 82 um square, the follower's output block failed the
kit's deck: MIM.g allows at most 5625 um2 in one cmim. Cause: the size was set
on the schematic for 0.5 ns into 50 ohm, with no look at the rule. Fix: the
largest single cmim, 75 um square (0.42 ns into 50 ohm), with its top plate on
out so that the bottom plate's capacitance to substrate loads the
low-impedance fe instead.

Sink ballast against the drawn emitter path
-------------------------------------------

With the sink's 4 um rsil ballasts the drawn path to gnd, 1.36 ohm a unit
(mostly the via stack from metal1 to TopMetal1, plus the shared TopMetal bus),
would have added its drop to the ballast's and taken the sink's current below
the mirror ratio in silicon, unseen by a capacitance-only extraction. Fix: the
layout script computes the path from the drawing and prints it, and the
ballast is the reference's drop at ten times its current less that path:
rsil 5 by 3.2 um, 1.907 mV at 250 uA against the reference's 1.908 mV at
25 uA.

Vce above 1.5 V through EN and VCC transitions
----------------------------------------------

Once the dc bench ran EN high, low and high again and ramped VCC, it was made
to print the highest Vce of every npn13G2 over the whole run as well as at
the operating points. ``signoff sim signoff/miyor.toml dc`` at every corner,
2.5 V and -40, 27 and 125 C, both blocks extracted (commit 486d6f4), gives:

- Devices carrying 1 uA or more: up to 2.37 V on a reference unit (tt,
  -40 C), 2.19 V on the cascode, 1.95 V on the helper, 1.87 V on the sink
  and 1.53 V on the input units, each for a few to some tens of ns with a
  few uA. The operating points stay at most 1.29 V.
- Devices that are off: the helper up to 2.41 V after EN falls, with its base
  and emitter both clamped; the highest Vcb of any device is 2.43 V, under
  the least BVCBO of 3.8 V.

Cause. When EN rises the rail switch brings vcci up within a few ns, while
the cascode base cb follows through its divider and 37 pF, so the cascode
conducts with the tank at vcci and casc still low. The reference turns on
with its collector at ibias, about Vbe(helper) + Vbe(reference), 1.6 V at
-40 C, before its collector current drops the rppd; and released from its
clamp, ibias first rises at 200 uA into its own capacitance, which took the
reference to 2.37 V. The same jump of the rail draws up to 37 mA from VCC for about
17 ns (tt, -40 C, scratch copy of the dc deck with the supply current
written out), 2.6 times the highest DC supply current that the layout
tables hold; they check DC currents only. When EN falls, the clamps act
before the rail switch has turned off, so the helper's collector is pulled up to vcci by its discharge
resistor while its base and emitter are held at ground.

Attempts, on scratch copies of the extracted dc deck at tt and -40 C, on the
reference alone, reading its Vce while its Vbe was 0.5 V or more (2.37 V
without a change): 2, 5, 10 and 20 pF on ibias gave 1.88, 1.73, 1.67 and
1.63 V; 0.2, 0.5, 1 and 2 pF across the reference's base resistor gave
1.70, 1.65, 1.62 and 1.61 V; 20 pF on ibias with 2 pF across the resistor
gave 1.61 V. None reaches 1.5 V, because the floor of 2 Vbe at turn-on is
set by the topology, and none was adopted. The fix is a start-up sequence.

Fix. The enable block now releases the bias first and ramps the rail after
it, and on EN falling turns the rail off at once and clamps the bias later.
The clamps and the bias supply of the helper (vccb) switch on a delayed gate
(vbg), the rail switch's gate is pulled down by a copy of one reference
unit's current into a 3 pF Miller capacitor to vcci, so the rail waits for
IBIAS and rises over 0.2 to 0.5 us, and a 40 um PMOS pulls the gate up within
a few ns when EN falls. The reference's collector drop is a diode-connected
npn13G2 with 50 kohm across it, the helper's collector is held a PMOS Vgs
above the bias line by a source follower, and 10 pF on the IBIAS pin slows
the pin enough for the reference base to follow when IBIAS arrives in 1 ns.
The rows inrush_ratio, rail_rise and vce_conducting hold the sequence at
every corner and temperature (figures in the README's results table).

Rail held off by a copy of the sink
-----------------------------------

The first start-up sequence pulled the rail switch's gate down with a copy of
a sink unit's current, so that the rail would follow the bias. The rail never
came up. Cause: the sink's base falls while vcci is down, so the copy waited
for the rail that it was meant to release. Fix: the copy hangs on the
reference's base refb, which the bias loop holds whatever vcci does.

Ramp copy saturated
-------------------

With its collector on a PMOS diode from the bias supply alone, the ramp copy
(xqrg) sat near the supply less one Vgs, about 1.8 V by estimate, while it
turned on, because the PMOS drop shrinks at low current. Fix: a diode-connected npn13G2 (xqgd) in series with
the PMOS diode, so the copy's collector sits a Vbe and a Vgs below the supply
and both drops shrink together. Its Vce at a tenth of its current is now at
most 1.46 V (schematic dc bench, fast_cold, 125 C, with the final enable
block), when IBIAS arrives in 1 ns with EN already high.

Helper collector on a diode from the bias supply
------------------------------------------------

With the helper's collector fed through a diode from the switched bias
supply, the helper reached 1.74 V of Vce at a tenth of its current while the
bias line charged from zero. Cause: the diode's drop and the bias line's
level both follow the helper's own current, and the line starts at ground.
Fix: a 40 um PMOS source follower holds the collector a Vgs above the bias
line, fed through 1.7 kohm of rppd from the bias supply, so the helper's Vce
stays near 1 V at any current.

Trickle start
-------------

A slow release of the IBIAS clamp, letting the pin charge over about 1 us,
was tried against the reference's overshoot. It was dropped because IBIAS can
also arrive 1 us after EN with a 1 ns edge, when the clamp has already let
go, so the trickle does nothing for that order. The pin capacitor (below)
covers every order.

Sink at its tenth with the rail up after EN fell
------------------------------------------------

With the rail switch's gate pulled up only through its resistor, the rail
stayed up for tens of ns after EN fell while IBIAS and the bias decayed, and
a sink unit again carried a tenth of its current above 1.5 V, as in the
abrupt design. Fix: a 40 um PMOS
(xmgu) pulls the switch's gate to VCC within about 2 ns of EN falling, so the
load takes vcci down before the bias has decayed.

Reference speed-up capacitor in the bias loop
---------------------------------------------

A 1 pF cmim across the reference's base resistor let refb follow the bias
line at once when IBIAS arrived. It also put the bias loop's unity-gain
crossover at about 7 GHz, where the bias_loop bench read a phase margin of
360 degrees, a figure with no meaning. Cause: the capacitor bypasses the pole
at refb, which had kept the loop's crossover near 70 MHz. Fix: the capacitor
was removed, and 10 pF (82 um square) on the IBIAS pin slows the pin instead,
to about 15 V/us, which also makes the pin the loop's dominant pole. 2 pF was
tried first. It left the reference at 1.76 V when IBIAS arrived in 1 ns
(schematic, slow_cold_bcs, -40 C). With 10 pF the reference stays at most
1.40 V and the loop's phase margin is 68 to 72 degrees at tt, slow_cold and
fast_cold.

Helper follower bootstrapped at GHz
-----------------------------------

With the PMOS follower on the helper's collector, the bias loop's gain fell
through unity near 67 MHz and rose above it again near 6 GHz, with its phase
near +90 degrees. In the dc transient the bias loop rang at about 160 MHz
while EN was low and the bias was still up. Cause: the follower makes the
helper's collector follow its emitter, which bootstraps the helper's
base-collector capacitance at high frequency. Fix: 1 pF of cmim from hc to
ground, which holds hc above a few hundred MHz. The loop then crosses unity
once, at 50 to 90 MHz with 64 to 72 degrees of phase margin over five
corners (schematic, bias_loop bench).

Ramp copy's diode reversed with EN low
--------------------------------------

The dc bench read 0.93 V of reverse emitter-base voltage on the ramp copy's
diode (xqgd) at fast_cold and 125 C, as VCC fell with EN low. Cause: the
copy's collector rgc kept its charge once the copy was off, while the bias
supply and with it the diode's base fell, even below ground as the
capacitor on vbg coupled it down. A 200 kohm rhigh across the diode fixed the
reverse voltage but raised the copy's Vce to 1.66 V at a tenth of its current
when IBIAS arrived, because rgc then started near the supply. Fix: a 1 um
NMOS on vbg holds rgc at ground whenever the clamps act, so the copy starts
from a low collector and the diode is never reversed by more than 0.47 V
(schematic, every corner, 2.5 V, three temperatures).

Rail still ramping 1 us after EN at slow_cold
---------------------------------------------

The function bench read enable_settle at 0.84 dB at slow_cold, against 0.5 dB,
with every other corner at 0.01 dB or less (schematic). Cause: vbg, which
releases the clamps and turns on the helper's bias supply, followed cl
through 150 kohm, so at slow_cold the clamps let go 0.25 to 0.3 us after EN,
the rail started near EN + 0.6 us and reached 90 % only near EN + 0.98 us,
and the gain ran about 1 dB high while the bias settled. Fix: 75 kohm from cl
to vbg, which releases the clamps sooner. The function bench then read
0.21 dB at slow_cold (schematic). The two changes below brought it back to
0.70 dB, 0.07 dB from the gate hold and 0.35 dB from the larger pin
capacitor, because the bias then comes up later. With the gate's pull-down
mirror at 2.5 times the ramp copy instead of 2 times, the rail reaches 90 % at
EN + 0.86 us and the function bench reads 0.12 dB at slow_cold (schematic).
rail_rise is then 0.15 us at its least (fast_cold, 125 C).

Rail ahead of the bias with EN high at power-up
-----------------------------------------------

With EN already high as VCC ramped up in 100 ns, VCC drew 2.3 times its
operating current (tt, 27 C, schematic, a scratch copy of the dc deck). Cause:
the switch's gate is pulled up only by the PMOS on enh, which is off with EN
high, so the Miller capacitor held the gate near vcci while VCC rose. The
rail came up to 1.9 V while the clamps still held the bias off, and when they
let go the load took vcci down and the switch fed the rail decoupling and the
load together. Fix: a 10 um PMOS holds the gate at VCC while vbg is high,
driven by an inverter on vbg, so the rail waits for the clamps whatever EN
does. The same case gave 1.20 with it. The dc transient now ends with VCC
ramped up with EN high, and inrush_ratio and rail_rise cover that edge.

Reference near 1.5 V with the core extracted
--------------------------------------------

With 10 pF on the IBIAS pin, the whole ``make signoff`` run read
vce_conducting at 1.494 V, on a reference unit carrying 1.95 uA when IBIAS
arrived in 1 ns with EN already high (fast_cold, -40 C, both blocks
extracted), against 1.36 V on the schematic. Cause: the extracted wiring on
the bias line and refb slows the reference's base, so the pin overshoots
further before the reference takes the current. Fix: 15 pF on the pin (two
70.71 um squares). On the schematic the same unit fell from 1.36 to 1.23 V.

KLU lost the operating point
----------------------------

With the extracted netlists, the function bench's 1.7 us transient took
about 7 minutes at tt and over 12 at slow_hot, most of it in factoring the
matrix. KLU (``.options klu``) gave the same gain and enable_settle to five
digits at tt in 162 s against about 400 s, and was first set in the function,
p1db, iip3 and dc decks. A whole ``make signoff`` then failed. The p1db deck's
operating point did not converge at slow_hot ("timestep too small" on an
input unit), where Sparse converges, and the dc deck failed the same way at
125 C with the planted fault abrupt_rail_switch. Fix: KLU stays only in the
function bench, whose transient starts from VCC at zero, so it needs no
biased operating point. The other decks keep Sparse.

Tank loop wiring unseen by the capacitance-only extraction
----------------------------------------------------------

Placing the two blocks together meant bringing Lload's two ends out of the
core. The core then carried lld on a 218 um strap of 4.75 um Metal3 from the
series spoiler to its right edge, and Lload's vcci end came back along the
TopMetal2 rail, so about 5.7 ohm of wiring sat in series with Lload, against
the spoiler's own 3.7 ohm. Extraction is capacitance only, so no row saw it.
Extracted with wire resistance (``parasitics = "rc"``, a scratch
configuration on a copy of commit 7e3082e), the core gave 13.09 dB of S21 at tt against 15.60 dB with
capacitance only; with lld's wiring set to 1 mohm in that netlist it gave
15.63 dB. Cause: the coil pins were placed for the follower's abutment, not
for the tank's loop. Fix: both coil pins moved to the core's top edge over
the tank cmim and the spoiler, lld on a Metal3 to Metal5 plate and a 20 um
TopMetal1 strap, the cmim's bottom plate on a 19 um TopMetal2 riser that is
the vcci pin, and the spoiler's tank head stacked over 20 um; the core script
prints the loop's estimate (0.56 ohm). The core alone then gave 15.89 dB at
tt and 13.53 dB at slow_hot with wire resistance.

S21 at slow_hot with the whole macro extracted with wire resistance
-------------------------------------------------------------------

The first whole-macro run of ``signoff/miyor_macro.toml``, which extracts
wire resistance (on a scratch copy of commit 7e3082e with the macro and the
loop's new pins), read 12.69 dB at slow_hot against the 13 dB row (15.10 dB at
tt), where the capacitance-only configuration of the same drawing read
13.52 dB. Setting groups of the extracted resistors to 1 mohm at slow_hot
showed where it went: the follower's own wiring 0.43 dB (Magic puts 1.9 ohm
between the follower units' emitters and the fe plate), the tank loop 0.40
dB, the ground and sinkb straps nothing measurable. A via farm beside the
follower's emitters moved Magic's 1.9 ohm only to 1.87 ohm and was taken out
again. Cause: about 0.6 ohm of drawn loop wiring adds to the series spoiler,
which sets the tank's loaded Q. Fix: the series spoiler is 6.8 um long
rather than 8.25 um (about 0.6 ohm less), found by editing the extracted
netlist and the schematic together: 6.0 um gave 13.67 dB at slow_hot and a
band top of 16.17 dB at fast_cold, 6.8 um 13.30 and 16.00 dB. The
capacitance-only configurations, which do not see the loop's wiring, now
read the band's top about 0.4 dB higher than the macro's extraction does.

Ground plate and TopVia2 seam
-----------------------------

The macro's first DRC found its gnd plate 65 um wide on Metal1 to Metal5,
over the 30 um that they allow without slits (Slt.c), and the band's
TopVia2 array running into the follower's own TopVia2 in its ground bus
(TV2.b), since the two arrays lie in different cells. Fix: the plate is 29
um wide, and the band's cuts stop 1.5 um short of the follower's bus. After
the spoiler was shortened, its tank head's TopVia1 started below the
TopMetal1 rail (TV1.d); it now starts at a fixed height under the rail.

S21 spread over every corner of the macro with wire resistance
--------------------------------------------------------------

Once ``signoff/miyor_macro.toml`` ran the supply and temperature ends of the
typical, slow and fast corners and the tt mismatch run, its spread goal
failed at commit 3d5e5c2: 3.0672 dB, from 16.375 dB at fast_hot_2v5 (ff,
bcs, 2.5 V, 125 C) down to 13.308 dB at slow_hot. The figures below come
from scratch AC runs of that commit's extracted macro over 2.40 to
2.48 GHz, with one change at a time.

The wiring does not set the spread. With the resistors of one net at a time
set to 1 mohm, the tank loop's lld wiring cost 0.38, 0.40 and 0.36 dB and
the follower's emitter wiring 0.43, 0.44 and 0.44 dB at slow_hot,
fast_hot_2v5 and fast_cold alike. The corners do. From tt at 2.25 V and
125 C, wcs npn13G2 alone took 1.01 dB off the band's lowest figure, wcs
cmim 0.58 dB and wcs rsil 0.04 dB. At slow_hot the gain fell from 13.77 dB
at 2.40 GHz to 13.31 dB at 2.48 GHz, against 0.15 dB across the band at
slow_cold_bcs, so the tank sat low on this netlist. At the top, bcs
npn13G2 added 0.97 dB at 2.5 V and 125 C, and 2.5 V added 0.38 dB over
2.25 V at ff and 125 C. There the input units' current rose from 337 to
360 uA a unit, because their base current fell from 0.372 to 0.315 uA as
their Vcb went from 0.41 to 0.61 V, while the reference's Vce stayed near
a Vbe, so the drops across the matched base feeds parted by about 3 mV.

Tried one at a time: Lload at 1.15 nH (floor 13.21 dB, top 15.93 dB, with
0.21 dB left on the floor); the three base feeds at half their length
(the supply's rise fell from 0.38 to 0.27 dB, but the feed's loading of the
base took 0.17 to 0.45 dB at every corner, floor 13.14 dB); the tank cmim
at 43.6 um (floor 13.65 dB, top 16.33 dB, but the top of the band at the
crossing fast_cold_wcs rose from 16.62 to 16.74 dB, over a tenth of that
listed miss's excess); and Le at 0.40 nH (floor 13.09 dB, top 16.07 dB).
Fix: the tank cmim at 42.8 um, centred so that its right edges stay on the
tank rail and the vcci riser, with Le at 0.40 nH. Each takes more off the
fast corners than off slow_hot, and the tank cmim re-centres the band on
the macro's own extraction. In the whole ``make signoff`` at commit
25ae190, ``signoff/miyor_macro.toml`` gave a floor of 13.611 dB at
slow_cold_bcs (13.66 dB at slow_hot), a top of 15.944 dB at fast_hot_2v5,
15.17 to 15.83 dB in the mismatch run and a spread of 2.3334 dB. The top of
the band at the crossing fast_cold_wcs went to 16.50 dB on the macro and
16.91 dB with capacitance only (``signoff sim`` of sparam at that crossing
on the same circuit).

Model's gain from the capacitance-only blocks
---------------------------------------------

The model bench composed a1 from the core and the follower extracted with
capacitance only, so the model's gain missed the wiring's loss that the
macro extracted with wire resistance shows. Run in
``signoff/miyor_macro.toml`` at commit adb2f15 (``signoff sim
signoff/miyor_macro.toml model --corner slow_hot``), it read 14.349 dB
against that macro's 13.824 dB at 2.44 GHz, 0.525 dB apart against the
0.5 dB of the row model_s21_wiring. Fix: the bench runs S21 of the macro
built from the blocks as well, and corrects the composed gain by its
difference from the whole macro's S21 (wiring_db, -0.657 dB there). The
same run then read 0.131 dB. The cubic is fitted on the blocks' macro,
because the level transient of the macro extracted with wire resistance
took about ten minutes a level in that run.
