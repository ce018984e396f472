* MIYOR bias and enable
.subckt bias ibias rfb sinkb vcci en vcc gnd
* enable: EN high pulls enb low, which turns the rail switch on and the clamps off
* wide, so 1.08 V on EN sinks the pull-up at ss and -40 C with the gate near ground
xmen enb en gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=14u pd=14u
* pull-up of 40 uA at 2.4 V turns the rail switch off within about 1 us
xrpu vcc enb gnd rhigh w=0.5u l=20.2u

* rail switch: about 7 ohm at tt, which also damps the pin inductance against the rail decoupling
xmsw vcci enb vcc vcc sg13_hv_pmos w=1000u l=0.45u ng=50 as=300p ad=300p ps=2060u pd=2060u

* clamps: with EN low, IBIAS goes to ground and every npn13G2 base follows
* 10 um holds the pin well under a Vbe with 265 uA at 125 C, so no IBIAS runs through the helper
xmc1 ibias enb gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=14u pd=14u
* the bias line carries only the bleed and base currents
xmc2 bline enb gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference collector drop keeps its Vce below 1.5 V at -40 C
xrrc ibias refc gnd rppd w=1u l=11.3u

* reference: eight Nx = 1 instances, spread through the input array in layout
xq1 refc refb re1 gnd npn13G2 Nx=1
xq2 refc refb re2 gnd npn13G2 Nx=1
xq3 refc refb re3 gnd npn13G2 Nx=1
xq4 refc refb re4 gnd npn13G2 Nx=1
xq5 refc refb re5 gnd npn13G2 Nx=1
xq6 refc refb re6 gnd npn13G2 Nx=1
xq7 refc refb re7 gnd npn13G2 Nx=1
xq8 refc refb re8 gnd npn13G2 Nx=1

* ballast: the DC drop of Le and the drawn emitter path (0.085 ohm) at 3.5 mA, taken at 25 uA
xrb1 re1 gnd gnd rppd w=5u l=1.2u
xrb2 re2 gnd gnd rppd w=5u l=1.2u
xrb3 re3 gnd gnd rppd w=5u l=1.2u
xrb4 re4 gnd gnd rppd w=5u l=1.2u
xrb5 re5 gnd gnd rppd w=5u l=1.2u
xrb6 re6 gnd gnd rppd w=5u l=1.2u
xrb7 re7 gnd gnd rppd w=5u l=1.2u
xrb8 re8 gnd gnd rppd w=5u l=1.2u

* reference base resistor: 17.5 times the input feed, so the base-current drops cancel
xrrb bline refb gnd rhigh w=1u l=49.3u

* base-current helper, its collector fed through a diode to hold its Vce down
* Nx = 1 each: they carry only the bleed and the base currents, 0.1 to 0.2 mA
xqh hc ibias bline gnd npn13G2 Nx=1
xqd vcci vcci hc gnd npn13G2 Nx=1
* discharge across the diode: when the rail falls with EN low, hc follows it
* down instead of holding the diode's emitter-base junction reverse-biased;
* 50 kohm draws only about 16 uA with EN high, where a Vbe stands across it
xrhd hc vcci gnd rhigh w=0.5u l=18.4u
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
