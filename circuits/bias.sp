* MIYOR bias and enable
.subckt bias ibias rfb sinkb vcci en vcc gnd
* enable and start-up sequence
* EN rising: the bias loop's own supply ramps over about 0.1 us, the clamps let go once
* it is up, and the rail then ramps, pulled on by a copy of the reference current, so
* it waits for IBIAS and comes up only as the bias does. EN falling: the rail goes off
* at once, and the clamps act about 0.2 us later, once vcci has fallen with every
* branch still at its set current.

* EN high pulls enb low
* wide, so 1.08 V on EN sinks the pull-up at ss and -40 C with the gate near ground
xmen enb en gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=14u pd=14u
* 40 uA at 2.4 V, and only small gates to charge, so enb rises within a few ns
xrpu vcc enb gnd rhigh w=0.5u l=20.2u

* enh, enb inverted on VCC: high while enabled, and fast both ways; 4 um pulls the
* gate-pull-up's 40 um gate down in well under a nanosecond
xmhp enh enb vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmhn enh enb gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cl: pulled low at once by enh; pulled up through 150 kohm against 5 pF when EN
* falls, so the clamps turn on about 0.2 us later (0.27 RC) and the bias supply goes
* off about 1 us later. The capacitor goes to VCC, so cl follows a VCC ramp with EN
* low and the clamps hold from the start.
xmcn cl enh gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp clr enh vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrcl clr cl gnd rhigh w=0.5u l=55.2u
xccl cl vcc cap_cmim w=58u l=58u

* bias supply for the helper: its gate vbg follows cl through 75 kohm, and 0.38 pF
* from vbg to vccb makes vccb slew at about 20 uA over that, some 50 ns to the top.
* At 150 kohm the clamps let go 0.3 us after EN at slow_cold, and the rail was still
* ramping 1 us after EN.
* 40 um drops about 30 mV at the helper's 0.4 mA at 125 C.
xrbg cl vbg gnd rhigh w=0.5u l=27.6u
xcbg vbg vccb cap_cmim w=16u l=16u
xmbs vccb vbg vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=6p ad=6p ps=44u pd=44u

* clamps: with EN low, IBIAS goes to ground and every npn13G2 base follows. On vbg,
* so they let go only once vccb is up and the loop can hold the pin.
* 10 um holds the pin well under a Vbe with 265 uA at 125 C, so no IBIAS runs through the helper
xmc1 ibias vbg gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=14u pd=14u
* the bias line carries only the bleed and base currents
xmc2 bline vbg gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rail switch: about 7 ohm at tt, which also damps the pin inductance against the rail decoupling
xmsw vcci g vcc vcc sg13_hv_pmos w=1000u l=0.45u ng=50 as=300p ad=300p ps=2060u pd=2060u
* its gate is pulled to VCC within about 2 ns when EN falls, and held there with EN
* low. IBIAS falls with EN, and the bias then decays within about 10 ns; with the
* switch off first, the load takes vcci down with it. 40 um charges the gate, the
* Miller capacitor and the switch's overlap, about 5 pF, in that time.
xmgu g enh vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=6p ad=6p ps=44u pd=44u
* and held at VCC while the clamps act, also with EN high as VCC ramps up. Left to
* the Miller capacitor, it stayed near vcci, the rail came up ahead of the bias, and
* VCC drew 2.3 times its operating current once the clamps let go.
xmhdp hold vbg vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhdn hold vbg gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgh g hold vcc vcc sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* and pulled down by a copy of one reference unit's current, 25 uA at 27 C: with no
* IBIAS the rail stays off, and the rail comes up only as the bias does. The copy
* hangs on refb, which the bias loop holds whatever vcci does; a copy of the sink
* would latch the rail off, since the sink's base falls while vcci is down.
* 50 kohm and 0.5 pF on its base (25 ns) keep it from following the loop's first
* overshoot when IBIAS arrives, which it would carry at 1.7 V
xrgb refb rgb gnd rhigh w=0.5u l=18.4u
xcgb rgb gnd cap_cmim w=18u l=18u
xqrg rgc rgb rge gnd npn13G2 Nx=1
xrrg rge gnd gnd rppd w=5u l=1.2u
* turned round by two mirrors on the bias supply. Its collector sits a diode and
* the PMOS diode's Vgs below the supply, about 0.8 V at 25 uA, and both drops
* shrink together at low current, so its Vce stays near 1.1 V while it turns on.
xqgd rgp rgp rgc gnd npn13G2 Nx=1
* rgc is held at ground with the clamps. Left floating, it kept its charge while the
* bias supply fell with EN low, and the diode above it saw 0.93 V in reverse.
xmcr rgc vbg gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgp1 rgp rgp vccb vccb sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmgp2 rgn rgp vccb vccb sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 200 kohm across the NMOS diode takes the first 4 uA or so, so the rail stays off
* until the bias is a sixth of the way up
xroff rgn gnd gnd rhigh w=0.5u l=73.6u
xmgn1 rgn rgn gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2.5 times the copy: at 2 times the rail reached 90 % only 0.96 us after EN at slow_cold
xmgn2 g rgn gnd gnd sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* Miller capacitor: vcci slews at 2.5 times the copy current over 3 pF
xcm g vcci cap_cmim w=45u l=45u

* reference collector drop: a diode, so the reference sits at about one Vbe at any
* current; an rppd drop vanished at low current and left it at 1.6 V while it turned on
xqrd ibias ibias refc gnd npn13G2 Nx=1
* discharge across the diode: when the pin is clamped, refc follows it down
xrrd ibias refc gnd rhigh w=0.5u l=18.4u

* reference: eight Nx = 1 instances, spread through the input array in layout
xq1 refc refb re1 gnd npn13G2 Nx=1
xq2 refc refb re2 gnd npn13G2 Nx=1
xq3 refc refb re3 gnd npn13G2 Nx=1
xq4 refc refb re4 gnd npn13G2 Nx=1
xq5 refc refb re5 gnd npn13G2 Nx=1
xq6 refc refb re6 gnd npn13G2 Nx=1
xq7 refc refb re7 gnd npn13G2 Nx=1
xq8 refc refb re8 gnd npn13G2 Nx=1

* ballast: the DC drop of 0.35 nH of Le and the drawn emitter path (0.085 ohm) at
* 3.5 mA, taken at 25 uA; Le at 0.40 nH drops 0.26 mV more, about 1 % of the input current
xrb1 re1 gnd gnd rppd w=5u l=1.2u
xrb2 re2 gnd gnd rppd w=5u l=1.2u
xrb3 re3 gnd gnd rppd w=5u l=1.2u
xrb4 re4 gnd gnd rppd w=5u l=1.2u
xrb5 re5 gnd gnd rppd w=5u l=1.2u
xrb6 re6 gnd gnd rppd w=5u l=1.2u
xrb7 re7 gnd gnd rppd w=5u l=1.2u
xrb8 re8 gnd gnd rppd w=5u l=1.2u

* reference base resistor: 17.5 times the input feed, less a ninth for the ramp copy's
* base current, so the base-current drops cancel
xrrb bline refb gnd rhigh w=1u l=43.8u

* 15 pF on the pin: IBIAS can arrive in 1 ns with the bias released, and the pin then
* rises at about 13 V/us, slowly enough for refb to follow through 60 kohm, so the
* reference never turns on at a high Vce. It is also the loop's dominant pole. With
* 10 pF the extracted core held the reference at 1.49 V at fast_cold and -40 C.
xcib ibias gnd cap_cmim w=100u l=100u

* base-current helper: Nx = 1, it carries only the bleed and the base currents, 0.1 to 0.3 mA
xqh hc ibias bline gnd npn13G2 Nx=1
* its collector is held a PMOS Vgs above bline by a source follower, so its Vce stays
* near 1 V while bline charges from zero; a diode from the supply left it at 1.7 V
* there. 1.7 kohm feeds the helper and the follower, 0.4 mA at 2.5 V.
xrhc vccb hc gnd rppd w=1u l=6.5u
xmhf gnd bline hc hc sg13_hv_pmos w=40u l=0.45u ng=4 as=6p ad=6p ps=44u pd=44u
* 1 pF holds hc above a few hundred MHz. Without it the follower bootstraps the
* helper's collector, and the loop gain rises back over one near 6 GHz.
xchc hc gnd cap_cmim w=26u l=26u
* bleed of about 100 uA sets the helper's output resistance near 250 ohm
xrbl bline gnd gnd rppd w=1u l=32.4u

* input feed, split: 0.5 k to the decoupled midpoint, 3.5 k to the base
* Kept low so the rectified base current at P1dB barely moves the bias; wide for matching.
xrf1 bline fmid gnd rhigh w=4u l=1.34u
* 1.9 pF: 33 ohm at 2.44 GHz against the 3.5 k, and 1 ns with the 0.5 k
xcf fmid gnd cap_cmim w=36u l=36u
xrf2 fmid rfb gnd rhigh w=4u l=10.1u

* sink feed: 3.5/6 of the input feed for the follower's 6 mA sink
xrsb bline sinkb gnd rhigh w=4u l=6.68u
.ends bias
