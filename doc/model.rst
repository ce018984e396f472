MIYOR real-number model
=======================

``model/miyor_lna.sv`` models the macro as a memoryless cubic with added input
noise, for use in a transceiver's SystemVerilog simulation. The input ``rfin``
is the incident voltage wave at RFIN, which equals the pin voltage when the
input is matched. The output ``rfout`` is the voltage across RFOUT's 50 ohm
load. With EN high the model gives

.. math::

   y = a_1 (x + n) + a_3 (x + n)^3

where n is the added input noise. For a3 < 0 the cubic peaks at
\|x\| = sqrt(-a1 / (3 a3)), and beyond that point the output holds the peak value
2/3 a1 sqrt(-a1 / (3 a3)) with the sign of the input. With EN low the output is
OFF_GAIN times the input, with no noise and no distortion.

The noise is a Gaussian sequence from the model's own xorshift32 generator and
Box-Muller transform, so Icarus and Verilator draw the same samples. One sample
is drawn each time ``rfin`` or ``en`` changes. Its standard deviation is
sqrt(k T0 Rs (F - 1) BANDWIDTH_HZ) with T0 = 290 K and Rs = 50 ohm, which is
the added noise EMF referred to the matched pin. You must therefore update
``rfin`` at twice BANDWIDTH_HZ, and with a new value every update.

Parameters
----------

===============  =======  ==========================================================
Parameter        Default  Meaning
===============  =======  ==========================================================
GAIN             1.0      a1, volts at the load per volt of incident wave
CUBIC            0.0      a3, per V^2
NOISE_FIGURE_DB  0.0      noise figure from 50 ohm, in dB
OFF_GAIN         0.0      \|S21\| with EN low, V/V
BANDWIDTH_HZ     20e9     half the rate at which ``rfin`` is updated
SEED             1        start of the noise sequence (0 selects a fixed non-zero seed)
===============  =======  ==========================================================

Parameters from the blocks
--------------------------

The command bench ``model`` (``benches/model.tcl``) takes the parameters
from block simulations at the corner that signoff gives it, and prints them
as ``model_a1``, ``model_a3``, ``model_nf_db`` and ``model_off_gain``. The
datasheet's model table comes from its run in ``signoff/miyor_macro.toml``,
where the core and the follower are extracted with capacitance only and the
whole macro is extracted with wire resistance, so the model gives the gain
to plan with. ``signoff/miyor.toml`` runs the same bench with both blocks
extracted with capacitance only, and there the whole macro is made of those
blocks.

1. The macro is split at the follower's input. The front (DC block, Lg, the
   core, Le and Lload) is written from ``circuits/miyor.sp`` with the
   follower left out, so a change to the match reaches the model.
2. The front's operating point is solved alone, and again with 20 uA drawn
   from the sink base, which gives the open voltage and resistance of the
   sink feed.
3. The follower alone drives 50 ohm, with its input and rail held at the
   front's voltages and its sink base fed through that resistance. An AC
   point at 2.44 GHz gives its gain and input impedance and an op its DC
   currents.
4. The front is solved again with those currents drawn and the follower's
   input impedance hung on the tank through a DC block, and the follower
   once more at the new voltages. The bench fails if the follower's gain
   moves more than 0.05 dB between its two runs.
5. The composed gain is twice the product of the front's gain (from the
   source EMF to the tank) and the follower's gain, which is \|S21\| of the
   composed blocks.
6. S-parameter runs at 2.44 GHz give S21 of the whole macro and of the macro
   built from the two blocks. Their difference in dB, ``wiring_db``, is what
   the macro's wire resistance costs (the wiring column of the datasheet's
   model table; none in ``signoff/miyor.toml``), and a1 is the composed gain
   corrected by it.
7. A transient of the macro built from the blocks at -30, -24 and -20 dBm
   gives the gain at each level, and a straight line through the gain in V/V
   against the square of the incident amplitude gives a3 (the slope is
   3/4 a3). a3 is scaled by a1 over the line's own intercept, so the model
   compresses at the transistors' input level with the wiring's loss in its
   gain. The macro extracted with wire resistance is not used here, because
   its transient takes over ten minutes a level.
8. A .noise run of the whole macro from 50 ohm at 290 K gives the noise
   figure, and an S-parameter run with EN low gives OFF_GAIN as the largest
   \|S21\| from 2.40 to 2.48 GHz.
9. Icarus runs the model with these parameters on a -40 dBm tone, and the
   bench prints ``s21_error_db``, the difference between ``model_gain_db``
   and the whole macro's S21 at 2.44 GHz. In ``signoff/miyor_macro.toml``
   the reference is the macro extracted with wire resistance, and the row
   model_s21_wiring holds the error to 0.5 dB at the five corners of the
   model table. In ``signoff/miyor.toml`` the reference is the macro of the
   capacitance-only blocks, and the row model_s21 holds it to 0.5 dB at every
   corner. Because a1 carries the whole macro's wiring loss, both rows read
   the error of the composition itself, and their figures agree within
   0.001 dB at each corner.

Any failed simulation, a missing or garbled figure in a log, or a level
whose gain has not settled stops the bench with a non-zero exit.

Testbench
---------

``model/miyor_lna_tb.sv`` drives the model at 40 GHz with records of exactly
100 ns, so every tone and product below falls on a 10 MHz bin. Each tone is
TONE_DBM available from 50 ohm. Set the parameters on the command line, for
example::

   iverilog -g2012 -P miyor_lna_tb.GAIN=6.1 -P miyor_lna_tb.CUBIC=-45 \
       -P miyor_lna_tb.NOISE_FIGURE_DB=1.6 -P miyor_lna_tb.OFF_GAIN=0.01 \
       -o build/miyor_lna_tb.vvp model/miyor_lna.sv model/miyor_lna_tb.sv
   vvp -n build/miyor_lna_tb.vvp

Real and negative values pass through ``-P`` as written. The testbench
also takes TONE_DBM (default -40), TWO_TONE (0 or 1) and SEED, and prints
these figures:

==================  =====  ========  ====================================================
Figure              Unit   Run       Meaning
==================  =====  ========  ====================================================
model_gain_db       dB     one tone  2.44 GHz output over input amplitude
model_nf_db         dB     one tone  residual noise referred to the input through a1
model_crest_out_v   V      one tone  output at the sample where the input is highest
model_off_db        dB     one tone  2.44 GHz gain of a second record with EN low
model_p2440_dbm     dBm    two tone  load power at 2.44 GHz
model_p2450_dbm     dBm    two tone  load power at 2.45 GHz
model_p2430_dbm     dBm    two tone  load power of the lower IM3 product
model_p2460_dbm     dBm    two tone  load power of the upper IM3 product
==================  =====  ========  ====================================================

The noise figure is taken from what is left after the fundamental and its
harmonics up to the ninth are fitted out, so it reads the noise sizing at small
signal only. Under compression the noise gain falls with the incremental gain,
and the figure reads low. An empty bin prints at the floor of 1e-18 V
(about -354 dBm) instead of minus infinity.

Sweeps
------

``make model-sweeps`` runs the model bench of ``signoff/miyor_macro.toml`` at
each of the five corners and sweeps the model in Icarus. It writes ``build/model_sweeps/compression.csv``
(one tone from -40 to -5 dBm) and ``build/model_sweeps/two_tone.csv`` (two
tones from -40 to -20 dBm each), and the table ``doc/model_sweeps.rst`` of
IP1dB and IIP3 per corner. IIP3 is read at -30 dBm a tone, as in the
transistor bench. The sweeps leave the noise out, because in one 100 ns record
the IM3 products at -40 dBm a tone would lie under it. To read the parameters
from saved logs instead of the bench, pass ``--log FILE`` or
``--log CORNER=FILE`` through ``MODEL_SWEEPS``::

   make model-sweeps MODEL_SWEEPS="--log tests/cases/model_plausible.log"

The option ``--schematic`` runs the bench on the core's schematic, and
``--corners tt,slow_hot`` limits the corners.
