Design review
=============

The plan was reviewed before any circuit existed, and again after it changed,
by reviewers who had only the specification and the plan. Each row below is a
failing case that a reviewer showed, with its fix and the test or run that
covers it. No limit was eased for any of them. Figures quoted here come from
``signoff run signoff/miyor.toml`` and ``signoff sim`` of the named bench, on
the schematic netlists up to the crossings, on the extracted core (with the
follower's schematic) in the layout rows, and on both blocks extracted in the
last section.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A follower sink fed from the mirror with a 0.4 to 0.6 V emitter drop,
       against a few mV at the reference, runs at 0.5 to 1.2 mA instead of
       6 mA, and S21, P1dB and the sink's Vce all fail.
     - blocks s21, ip1db, vce, function
     - Sink ballast drop equal to the reference's (1.7 mV), base resistor
       scaled by the ratio, the 0.4 V margin in an rppd in the sink's
       collector.
     - dc prints ``i_sink_ma`` and ``sink_ratio`` at every corner (1.01 at
       tt); sparam and p1db at every corner.
   * - R2
     - A single rsil spoiler with PTAT bias gives 1.49 times the tt gain at
       slow_hot and 0.68 times at fast_cold, a spread of 3.6 to 4.4 dB.
     - blocks goal s21_spread_db
     - Spoiler split into an rsil across the tank and an rsil in series
       with Lload, of about equal conductance.
     - sparam at four corners and 16 mismatch samples (spread 2.0 dB);
       crossings run outside CI.
   * - R3
     - One HV NMOS driven from EN cannot switch the mirror, and a
       divider-foot switch lifts the cascode base to VCC.
     - blocks function, function_tt
     - EN drives an HV NMOS with an rhigh pull-up (enb), which gates clamps
       on the IBIAS pin and bias line and, after the second review, the
       rail switch.
     - function starts with EN low; dc prints ``i_off_ua`` with EN low.
   * - R4
     - The helper carries only base currents (3 to 53 uA), so no collector
       resistor fits every corner, and its 2 kohm output resistance against
       the RF decoupling leaves about 20 degrees of loop phase margin.
     - blocks vce, bias_loop
     - Helper bled by 100 uA of rppd, collector fed through a diode, RF
       decoupling moved to the midpoint of the split feed, rppd in the
       reference's collector.
     - bias_loop at four corners (76 to 80 degrees); dc prints the
       helper's Vce and Vbc.
   * - R5
     - One reference instance against the array gives about 10 % current
       sigma from the kit's per-instance area mismatch.
     - likely miss of the spread goal
     - Reference of eight Nx=1 instances, spread through the input array in
       layout.
     - s21_mismatch and s21_top_mismatch rows (16 samples).
   * - R6
     - With the cascode base at 0.84 VCC the input's Vcb reaches 0.78 V at
       2.5 V and 125 C, avalanche reverses the base current, and the
       compensated mirror overdrives the input.
     - risk
     - Divider at 0.80 of the rail.
     - dc at 2.5 V and 125 C prints ``in_ratio`` (1.07 at fast_cold moved to 125 C) and
       ``ib_in_ua`` (positive at every corner).
   * - R7
     - Re(Zopt) = 50 ohm falls near 16 units at 6 mA, not 20 to 30.
     - risk
     - Size from the fit. With the eight-instance reference the density is
       25 uA per Nx, and 14 units at 3.5 mA give 52.4 ohm on the core.
     - ``make noise-params`` (noise_params bench).
   * - R8
     - The fit accepts degenerate data, and the known-answer case is
       ill-conditioned at the plan's impedances.
     - blocks the 1 % recovery
     - 12 significant digits in the file, and refusals for every degenerate
       input.
     - tests/test_noise_params.py, and the flip_correlation_sign fault.
   * - R9
     - Long transients at four corners and faults could pass 30 minutes of
       CI.
     - risk
     - Short time constants, at most 8 P1dB levels, faults aimed at short
       benches, each long bench timed.
     - Wall times recorded in the README.
   * - R10
     - Input P1dB is the tight row at fast_cold (smaller VT).
     - likely miss of ip1db
     - Gain near 15 dB; input current, input capacitance and Le are the
       levers.
     - p1db at every corner.

Second review of the plan
-------------------------

Two cases came from a second reading of the plan. Both were simulated on the
first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With EN low at 2.5 V, the plan's divider-foot switch lifts the
       cascode base to VCC and several npn13G2 see over 2 V, while the vce
       row looked at EN high only. On the first cut with a rail switch the
       case still held: the clamp turns the sink off before the rail falls,
       so the follower's emitter and its output block stay at 1.7 to 1.9 V.
     - blocks vce
     - One HV PMOS rail switch feeds the load, cascode divider, follower and
       helper, so EN low discharges every collector. A 30 kohm rhigh bleed
       discharges the follower's emitter. The dc bench takes Vce over both
       EN phases.
     - vce (locked) and vce_disabled (own row), both at 2.5 V and -40, 27
       and 125 C.
   * - S2
     - The tank returns to a VCC pin with no local decoupling, so a 1 nH
       supply path could detune or drop the gain. Simulated without
       decoupling, the gain moved by only 0.3 dB, because the tank cmim
       returns to the rail and not to ground.
     - risk
     - 22 pF of cmim on the switched rail beside the tank return, damped by
       the switch's 6 ohm. The largest pin inductance is stated as 1 nH and
       is in every RF bench.
     - sparam, noise, p1db, iip3 and function, each with 1 nH at the pin.

Review of the changed plan
--------------------------

The plan changed for the rail switch, the mirror density and the feeds, and
was reviewed again by hand and single-device simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The reference base resistor (175 k) against about 45 fF of base
       capacitance was estimated to leave 2 to 23 degrees of loop phase
       margin.
     - wrong
     - None needed. Tian's method on the whole macro gives 76 to 80
       degrees at the four corners, and an IBIAS step settles with one
       decay and no ringing.
     - bias_loop at every corner.
   * - V2
     - The ratio-scaled rhigh feeds, 0.5 um wide, add about 4 % of current
       mismatch through their base-current drop, and 20 % at ss and 125 C.
     - likely miss of the spread goal
     - Feeds cut to 4 k in all (0.5 k and 3.5 k) and widened to 4 um, the
       reference base resistor to 70 k at 1 um. The input ratio has a sigma
       of 2.1 % over 16 samples at tt.
     - s21_mismatch and s21_top_mismatch; dc with 16 samples, run outside
       CI.
   * - V3
     - The rectified base current through the 10 k feed pulls the input
       bias from 2.7 to 1.3 mA at -22 dBm at slow_cold, so P1dB has no
       margin.
     - likely miss of ip1db
     - Feed cut to 4 k, at about 0.1 dB of noise figure.
     - p1db at every corner (-20.4 dBm at slow_cold).
   * - V4
     - The switch drop puts the divider at 0.75 to 0.78 of the VCC pin.
     - risk
     - The divider is set at 0.81 of the switched rail, which is its
       supply. That is 0.79 of the pin at tt and 0.76 at slow_hot.
     - vce at 2.5 V over three temperatures; in_ratio in dc.
   * - V5
     - The 240 k enable pull-up against the switch gate takes about 3.5 us
       to turn the rail off, which is slow for CI.
     - risk
     - Pull-up cut to 60 k. The enable NMOS was then widened to 10 um,
       because at 1.08 V it could not hold enb low at slow_hot.
     - function at every corner; the EN-low phase of dc.

Crossings
---------

The first cut's schematic was run at the crossings before the core was drawn.
One row failed there.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss and -40 C with slow npn13G2 and fast resistors and capacitors,
       S21 is 12.86 dB at 2.40 GHz, and the crossings span 3.6 dB. The
       spoiler does not cancel the rsil corner, and the gain peaks above the
       band.
     - blocks s21 at a crossing
     - Spoiler re-weighted with a long series rsil, Lload 1.2 nH with a
       smaller tank cmim for a loaded Q near 2, gain peak and input
       resonance centred. The crossing is kept as the corner slow_cold_bcs.
     - Every row at slow_cold_bcs in CI; ``make crossings`` (13.73 dB there,
       span 2.8 dB).

Review of the layout plan
-------------------------

The plan for drawing and extracting the core was reviewed against the
netlists as built, before any layout existed. Each row below was then checked
on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - CI's virtual environment had no klayout module, ``make test`` built no
       GDS, and a layout fault without a build step would leave the clean GDS
       in place, so DRC, LVS and the extracted rows could not run in CI.
     - blocks drc, lvs, pex and every extracted row
     - ``.ci/run`` installs klayout in its environment, ``make test`` runs
       ``make layout`` before signoff, the layout writes by relative paths,
       and the layout fault carries ``build = "make layout"``.
     - ``.ci/run`` on a fresh clone with an empty HOME; the fault
       layout_stack_crowds_tie is caught in ``signoff run
       signoff/miyor_core.toml``.
   * - L2
     - The dc and bias_loop benches named inner nets of the hierarchical
       schematic, which a flat extraction renames (xbias.refc becomes
       xbias_refc), and read the array's dummies as missing devices.
     - blocks vce, power, bias_loop and the own dc rows
     - dc derives its npn13G2 list and its probes from the simulated
       netlist and counts dummies apart. bias_loop rewrites the helper's
       line in a copy of the simulated netlist and fails unless exactly one
       line matches.
     - dc and bias_loop at the five corners on the extracted core (59 active
       npn13G2 and 38 dummies found; bias loop 73.5 to 77.9 degrees).
   * - L3
     - Extraction is capacitance only, so emitter wiring would add to Le's
       DC drop against the reference ballast unseen, about 0.7 dB of S21 at
       slow_hot for 0.5 ohm.
     - likely miss of s21 in silicon
     - The emitter is collected by stacked plates up to TopMetal1 and
       tapped at the bottom edge. The layout script computes the path from
       the drawn geometry and prints it (0.085 ohm). The reference ballasts
       are 1.2 um long instead of 1 um, sized for the coil's 0.54 ohm plus
       that path.
     - The layout script's printed figure in ``build/layout/miyor_core.log``.
       Because the wire is absent from the extraction, in_ratio on the
       extracted core reads about 2 % high (1.03 at tt), which the wire
       would take back in silicon.
   * - L4
     - Wiring at the input base, 60 to 100 fF along the array's base bus,
       uses up the S21 margin at slow_hot.
     - likely miss of s21 at slow_hot
     - Before drawing, the floorplan's estimate (80 fF to ground, 15 fF each
       to emit and casc) was put in the core's schematic and Lg and the
       spoiler were retuned with it. The base bus is fed at the middle of
       the array, and refb runs on the far side of the reference column.
       Extracted, rfb carries 69 fF in all, and Lg was set again on the
       extracted core (5.3 nH).
     - sparam at every corner, first with the estimate (13.73 dB at
       slow_hot), then on the extracted core (13.81 dB at slow_hot, S11 at
       most -15.7 dB).
   * - L5
     - The cascode divider, 0.5 um of rsil, draws up to 1.5 mA at
       fast_cold against 1.0 mA for its width.
     - risk
     - Both divider resistors 1 um wide and twice as long, at the same ratio
       and current, drawn as ten 1 um segments in series.
     - The own row resistor_current, from the dc bench at every corner
       (highest ratio 0.73 at fast_cold on the extracted core).

Review of the signed-off design, and of the plan beyond it
----------------------------------------------------------

The design signed off with the core extracted was read again: its netlists,
the layout script and its extraction, the power-up and enable waveforms, and
the dc transient with the emitter-base voltage of every npn13G2 added on a
scratch copy. Two findings (F1, M1) came from those runs. The plan beyond the
specification (the follower drawn, one hard macro, a low-gain mode) was then
reviewed against the built design; four findings came from that (B1 to B4),
and a fifth (E1) from checking one of its side notes against the process
specification. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - When EN falls the switch opens and vcci collapses, while the helper's
       collector hc (behind the diode-connected npn13G2 fed from vcci) and
       the cascode emitter net casc had no discharge path. On the extracted
       core at 2.5 V the diode's emitter stood up to 1.37 V above its base
       (fast_cold, 125 C) and the cascode units up to 1.02 V, against the
       1.0 V least BVEBO of npn13G2 in the process specification. Every EN
       toggle repeats it.
     - damages devices over life
     - A 50 k rhigh from hc to vcci and one from casc to cb. Once those
       held, the follower's emitter stood up to 0.76 V above its falling
       base at -40 C, held by the 27 k bleed and the output block; the
       bleed became 5 k of rppd (doc/failures.rst).
     - Own row veb_reverse (at most 0.8 V, see B4) from the dc bench at
       every corner, 2.5 V, -40, 27 and 125 C, on both blocks extracted:
       at most 0.39 V, in the helper at slow_cold_bcs and -40 C; the diode
       0.02 V, the cascode 0.27 V and the follower 0.02 V at most
       (``make signoff`` at commit 7a8b57a).
   * - M1
     - Mismatch was run only at tt, where S21 has about 2.4 dB of margin;
       at slow_hot, with 0.66 dB of margin, 16 samples outside CI gave
       13.44 dB, so a change that cost 0.5 dB there under mismatch would
       pass CI.
     - hides the thinnest margin
     - Own row s21_mismatch_slow_hot: the lowest S21 over the band with
       the same 16 seeds at slow_hot, at least 13 dB.
     - That row in CI: 13.38 to 13.83 dB over the 16 samples with both
       blocks extracted (``make signoff`` at commit 7a8b57a).
   * - E1
     - The core's VCC entry was 1.2 um of Metal4 and the rail switch's
       straps 2 um of Metal2 with a few vias, carrying the whole supply
       current, 14.5 mA at fast_cold, 125 C and 2.5 V: about six times the
       2 mA per um and 0.4 mA a via of the process specification (section
       "Maximum Current Densities"). No check looked at wire current.
     - fails in silicon over life
     - Every strap and via array that carries supply, stage, emitter,
       divider or output current sized for the dc bench's highest current,
       with a design target of 70 % of the limit. The VCC strap is now
       28 um of Metal4 and the switch's fingers rise through plates of
       1456 and 1479 via3 cuts; the collector bars, the casc and tank
       buses, the divider's heads and links and the spoiler heads were
       widened or stacked (doc/failures.rst).
     - Each layout script prints its table of straps (width or cuts,
       current, limit) and writes no GDS when one is over its limit; in
       ``make layout`` at commit c250b4e the highest ratios are 0.59 in the core and 0.60 in
       the follower.
   * - B1
     - The low-gain power row, as the plan first put it (at most the
       high-gain power), fails by construction: the LOWGAIN level shifter
       draws its pull-up current in one mode only (EN's draws 40 uA at
       2.4 V), and steering current into vcci moves the bleed and the
       sink by a few uA, so the modes differ by about 0.1 mW either way.
     - blocks a mode row for no reason
     - Low-gain power at tt held to the specification's 36 mW, with the
       difference from high gain printed and recorded.
     - Not built yet: it comes with the low-gain mode, whose rows are
       listed in ``signoff/pending``.
   * - B2
     - Shared ground and sinkb straps between the blocks would unbalance
       both mirrors unseen: the input mirror balances on 2.3 mV and each
       mV between Le's return and the reference's ballast ground costs
       about 0.08 dB of S21, while the follower returns 8 mA; extraction
       is capacitance only and ``signoff/miyor.toml`` joins the two blocks
       by ideal wires.
     - likely miss of s21 at slow_hot in silicon
     - The follower's return runs to the gnd pin on its own strap, and the
       macro script prints resistance times current for every segment two
       mirrors share (budget 0.3 mV).
     - ``layout/miyor_macro.tcl`` prints, in ``make layout``, the shared
       return (the core's link to the gnd pin, 0.033 ohm at the core's
       2.44 mA: 0.081 mV) and refuses to write the GDS above 0.3 mV; it
       prints the follower's own band (0.19 ohm at 8.6 mA: 1.64 mV, in the
       sink mirror alone) and the sinkb strap (25.0 ohm, 0.74 mV at the
       sink's 29.4 uA of base current at slow_hot). A scratch run of
       dc with those two drops as sources (README, Returns) moved in_ratio
       by +0.2 % and sink_ratio by -3.2 % at tt. ``signoff/miyor_macro.toml``
       extracts wire resistance, so its s21 row simulates the straps.
   * - B3
     - The project's own rule measurement (LU.b and the wide-metal spacings)
       was configured on the core's GDS alone, so a tie left out of the
       follower's sink array would pass the kit's deck and every spec row.
     - hides rule violations; blocks the faults check
     - The layout_rules bench and its six rows in
       ``signoff/emitter_follower.toml`` on the follower's GDS and cell,
       and in ``signoff/miyor_macro.toml`` on the macro's GDS and cell.
     - Those rows in ``signoff run signoff/emitter_follower.toml`` and
       ``signoff run signoff/miyor_macro.toml``, and the follower's
       planted fault follower_strap_crowds_emitter, caught by
       mn_wide_space.
   * - B4
     - A veb row at 1.0 V, the least BVEBO at room temperature, passes a
       weak bleed that takes 1.02 V to 0.98 V, although the damage adds
       up over toggles and the breakdown falls when hot; and a bench with
       one EN fall from the operating point never sees EN rising or a
       supply ramp, which biases the macro for 0.1 to 0.2 us with EN low.
     - the row passes a stressed design
     - veb_reverse at 0.8 V. The dc transient runs EN high, low and high
       again, then VCC down and up in 100 ns with EN low, and takes the
       peak over the whole run and the device that sets it.
     - veb_reverse in CI, as in F1. The LOWGAIN edges join the same
       transient with the low-gain mode.

One more finding came from the same transient after the repairs above, when
the dc bench was made to print the highest Vce over the whole run; no
reviewer had raised it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Through EN rising and falling and VCC ramped with EN low, devices
       that carry 1 uA or more see up to 2.37 V of Vce (reference, tt,
       -40 C), 2.19 V on the cascode and 1.87 V on the sink, for a few to
       some tens of ns, above the BVCEO of 1.4 to 1.6 V; Vcb stays at most
       2.43 V, under the 3.8 V least BVCBO.
     - stress at every EN edge
     - Fixed by the start-up sequence (S1 below). Three earlier attempts
       on the reference (capacitance on ibias, across its base resistor,
       both) had reached 1.61 V at best (``doc/failures.rst``).
     - vce_conducting at every corner and temperature; the dc bench also
       prints ``vce_transient_max_v`` and ``vcb_transient_max_v``.

Review of the soft start
------------------------

With both blocks drawn and signed off, the dc transient was rerun on the
extracted macro with the supply current and the collector currents written
out (tt, -40 C, 2.5 V). It showed S1. The plan's fix was then given to a
reviewer who had only the specification, the plan and the circuits, who
found R1 to R5. Their figures come from emulations on scratch copies of the
dc and function decks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The enable is abrupt. At EN rising the 1000 um rail switch brings
       vcci up in about 3 ns, and VCC draws 37 mA at its peak against
       9.2 mA of operating current. IBIAS, released before the bias line is
       up, charges at 200 uA to 2.40 V, and a reference unit then carries
       17 to 22 uA at 1.77 to 2.0 V of Vce. The cascode sees 2.1 V for
       20 ns at 3 uA or less while its base lags.
     - supply transient for the chip, and overstress at every enable
     - A start-up sequence in the enable block (see the architecture's
       "Start-up sequence").
     - inrush_ratio and vce_conducting, dc bench, every corner at 2.5 V
       and three temperatures. The planted fault abrupt_rail_switch (the
       rail switch without its Miller capacitor) fails rail_rise.
   * - R1
     - The plan's first order, rail up and then the bias released slowly,
       cannot meet vce_conducting. With the rail at VCC, a sink unit at a
       tenth of its current sits at 1.63 to 1.74 V (tt, 2.5 V, -40 to
       125 C) and the reference at 1.58 V, because their collector drops
       vanish at low current. EN falling did the same (1.60 V on the sink).
     - the row fails a design built as planned
     - The bias is released before the rail ramps, the rail goes off
       before the clamps act, and the reference's collector drop is a
       diode, which follows its Vbe at any current.
     - vce_conducting over both EN edges, every corner and temperature.
   * - R2
     - IBIAS gated with EN was never simulated. If IBIAS arrives after the
       clamp lets go, nothing holds the pin. A 1 ns IBIAS edge with EN high
       took the reference to 2.16 V (tt, -40 C), and a 1 us ramp to 1.91 V.
     - a real start-up order escapes every row
     - The dc transient gates IBIAS once 1 us before EN and twice 1 us
       after, with a 1 ns edge and with a 1 us ramp. 10 pF on the IBIAS
       pin slows a 1 ns edge to about 15 V/us, so the reference's base
       follows. The rail waits for IBIAS, because its gate is pulled down
       by a copy of the reference current.
     - vce_conducting and inrush_ratio over those phases.
   * - R3
     - inrush_ratio does not hold the ramp that the plan asked for. vcci
       moves only while the switch's gate crosses a narrow band below VCC,
       so gate ramps of 0.3 us, 0.1 us and 60 ns gave vcci rises of 32, 14
       and 9.4 ns (tt, -40 C).
     - a 10 ns rail passes
     - The ramp is set on vcci itself, by the Miller capacitor from the
       switch's gate to vcci.
     - rail_rise at least 0.1 us at every corner and temperature.
   * - R4
     - The locked function rows fail with the sequence. The function bench
       measured at EN + 420 to 440 ns, while the slow end of the sequence
       releases the bias at EN + 0.5 to 0.6 us.
     - locked rows broken by the fix
     - The two windows end at EN + 1 us and EN + 1.5 us. At slow_cold the
       clamps were then still letting go too late, and vbg was made twice
       as fast (``doc/failures.rst``, "Rail still ramping 1 us after EN at
       slow_cold"). The bench's run time is in the datasheet.
     - function and function_tt, and enable_settle at most 0.5 dB at every
       corner.
   * - R5
     - A fixed pull-down cannot set the ramp. A 10/0.5 um HV NMOS sinks
       176 uA at ss, 125 C and EN at 1.08 V, and 887 uA at ff, -40 C and
       1.32 V, so a 0.5 us slew at slow_hot falls under 0.1 us at
       fast_cold.
     - the ramp misses at one end
     - The plan proposed an rhigh resistor and a kit capacitor on the gate.
       The design differs. The gate is pulled down by a mirrored copy of one
       reference unit's current, 25 uA at 27 C, into a 3 pF Miller
       capacitor to vcci, so the slew follows IBIAS rather than EN's level,
       and the rail also waits for IBIAS (R2).
     - rail_rise at every corner and temperature.

The sequence as built was then given to a second reviewer, with only the
specification, the changed plan and the circuits. The reviewer simulated the
schematic, on the dc and function benches at every corner and on scratch
copies of their decks with new stimuli, and found the rows below. Cases found
sound: EN low for 0.1 to 1 us between two enables (tt, slow_cold and
fast_cold), EN rising during a VCC ramp, VCC falling with EN high, IBIAS
missing for 2 ms with EN high, and the current of every resistor through the
transitions (0.79 of the kit's limit at most). The reviewer ran no AC analysis
of the gate's Miller loop and no extracted or mismatch cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - EN high as VCC ramps from 0 to 2.5 V in 100 ns. VCC draws 2.32 times
       its operating current (tt, 27 C), 2.21 (slow_cold, -40 C) and 1.92
       (fast_cold, 125 C), because the switch's gate is left to the Miller
       capacitor, and the rail comes up ahead of the bias. With IBIAS
       missing, vcci stays at 77 % of VCC with no bias.
     - a row fails in a case that the bench did not run
     - A 10 um PMOS, driven by an inverter on vbg, holds the gate at VCC
       while the clamps act (``doc/failures.rst``). The same case then gave
       1.20.
     - The dc transient's last phase, VCC up with EN high, under
       inrush_ratio and rail_rise at every corner and temperature.
   * - T2
     - IBIAS arriving with EN as a 1 us ramp. The gain 1 us after EN is
       71.5 dB from its final value at slow_cold, because vcci is still at
       0.85 V.
     - none as specified
     - No fix. The gain follows IBIAS, so it cannot settle before IBIAS has.
       The enable time is counted from the later of EN rising and IBIAS
       reaching its value, as in the function bench, where both rise
       together. Counted from the end of the ramp, the reviewer read
       0.0001 dB. The datasheet states the condition.
     - enable_settle, function bench, every corner.
   * - T3
     - IBIAS arriving in 1 ns 1 us after EN, slow_cold at 2.25 V. The pin
       overshoots to 2.13 V, 0.12 V under VCC, against the 0.35 V that the
       transceiver's mirror needs. ibias_headroom reads the operating point
       only.
     - transient, the source's current dips briefly
     - 15 pF on the pin (for the reference, ``doc/failures.rst``) raised the
       least room to 0.19 V (schematic). No further fix: the mirror's
       output then delivers less current for some tens of ns, which only
       slows the pin. The dc bench prints the least room through the EN and
       IBIAS edges, and the datasheet gives it.
     - The dc bench's figure ``vcc_minus_ibias_transient_v`` at every
       corner; no row.
   * - T4
     - The ramp copy reaches vce_conducting 1.460 V at 3.4 uA (fast_cold,
       125 C), 0.04 V from the row, and has only 0.33 V of Vce at slow_cold
       and slow_cold_bcs at 2.25 V.
     - margin
     - No change to the copy. Its collector sits a Vbe and a PMOS Vgs below
       the bias supply, and both drops fall with temperature, so its Vce
       spans the corners. At 0.33 V it carries 17.5 uA against 19 uA in a
       reference unit, which only slows the rail's ramp at slow_cold, and
       enable_settle holds there.
     - vce_conducting and enable_settle at every corner.
   * - T5
     - The plan's start-up table gave 150 k from cl to vbg, and the
       current-density section the 37 mA inrush of the abrupt design.
     - documents
     - Both corrected in ``doc/architecture.rst``.
     - none

Review of the gain to plan with
-------------------------------

Two failing cases were shown on the signed-off macro extracted with wire
resistance.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Spread over every supply and temperature end and the tt mismatch run:
       3.07 dB, 16.38 dB at ff, 2.5 V, 125 C against 13.31 dB at slow_hot.
     - goal missed
     - Tank cmim 42.8 um, Le 0.40 nH.
     - s21_spread_db, ``signoff/miyor_macro.toml``.
   * - W2
     - The model's gain, composed from capacitance-only blocks, 0.525 dB above
       that macro's S21 at slow_hot.
     - row missed
     - a1 corrected by the wiring's loss.
     - model_s21_wiring, same configuration.
