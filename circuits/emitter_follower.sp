* MIYOR emitter follower
.subckt emitter_follower in out vcci sinkb gnd
* base stopper against the follower's negative output resistance
xrst in fb gnd rsil w=2u l=8.5u

* follower, 6 mA class A into 50 ohm
xf1 vcci fb fe gnd npn13G2 Nx=10
xf2 vcci fb fe gnd npn13G2 Nx=10
xf3 vcci fb fe gnd npn13G2 Nx=10
xf4 vcci fb fe gnd npn13G2 Nx=10

* sink collector drop: 0.4 V of Vce margin, out of the AC path
xrsc fe sc gnd rppd w=10u l=2.3u

* sink: 24 units of Nx = 10, 30 times the reference area for 6 mA
xs1 sc sinkb se1 gnd npn13G2 Nx=10
xs2 sc sinkb se2 gnd npn13G2 Nx=10
xs3 sc sinkb se3 gnd npn13G2 Nx=10
xs4 sc sinkb se4 gnd npn13G2 Nx=10
xs5 sc sinkb se5 gnd npn13G2 Nx=10
xs6 sc sinkb se6 gnd npn13G2 Nx=10
xs7 sc sinkb se7 gnd npn13G2 Nx=10
xs8 sc sinkb se8 gnd npn13G2 Nx=10
xs9 sc sinkb se9 gnd npn13G2 Nx=10
xs10 sc sinkb se10 gnd npn13G2 Nx=10
xs11 sc sinkb se11 gnd npn13G2 Nx=10
xs12 sc sinkb se12 gnd npn13G2 Nx=10
xs13 sc sinkb se13 gnd npn13G2 Nx=10
xs14 sc sinkb se14 gnd npn13G2 Nx=10
xs15 sc sinkb se15 gnd npn13G2 Nx=10
xs16 sc sinkb se16 gnd npn13G2 Nx=10
xs17 sc sinkb se17 gnd npn13G2 Nx=10
xs18 sc sinkb se18 gnd npn13G2 Nx=10
xs19 sc sinkb se19 gnd npn13G2 Nx=10
xs20 sc sinkb se20 gnd npn13G2 Nx=10
xs21 sc sinkb se21 gnd npn13G2 Nx=10
xs22 sc sinkb se22 gnd npn13G2 Nx=10
xs23 sc sinkb se23 gnd npn13G2 Nx=10
xs24 sc sinkb se24 gnd npn13G2 Nx=10

* ballast: the reference's 1.9 mV at ten times its current, less the 1.36 ohm that
* the drawn path to gnd adds to each unit (layout script)
xrs1 se1 gnd gnd rsil w=5u l=3.2u
xrs2 se2 gnd gnd rsil w=5u l=3.2u
xrs3 se3 gnd gnd rsil w=5u l=3.2u
xrs4 se4 gnd gnd rsil w=5u l=3.2u
xrs5 se5 gnd gnd rsil w=5u l=3.2u
xrs6 se6 gnd gnd rsil w=5u l=3.2u
xrs7 se7 gnd gnd rsil w=5u l=3.2u
xrs8 se8 gnd gnd rsil w=5u l=3.2u
xrs9 se9 gnd gnd rsil w=5u l=3.2u
xrs10 se10 gnd gnd rsil w=5u l=3.2u
xrs11 se11 gnd gnd rsil w=5u l=3.2u
xrs12 se12 gnd gnd rsil w=5u l=3.2u
xrs13 se13 gnd gnd rsil w=5u l=3.2u
xrs14 se14 gnd gnd rsil w=5u l=3.2u
xrs15 se15 gnd gnd rsil w=5u l=3.2u
xrs16 se16 gnd gnd rsil w=5u l=3.2u
xrs17 se17 gnd gnd rsil w=5u l=3.2u
xrs18 se18 gnd gnd rsil w=5u l=3.2u
xrs19 se19 gnd gnd rsil w=5u l=3.2u
xrs20 se20 gnd gnd rsil w=5u l=3.2u
xrs21 se21 gnd gnd rsil w=5u l=3.2u
xrs22 se22 gnd gnd rsil w=5u l=3.2u
xrs23 se23 gnd gnd rsil w=5u l=3.2u
xrs24 se24 gnd gnd rsil w=5u l=3.2u

* bleed: with EN low the sink is clamped first, so it discharges the emitter and
* the output block. 5 kohm keeps fe within 0.3 V above the collapsing base at
* -40 C; at 27 kohm it stayed up to 0.76 V above it.
xrbl fe gnd gnd rppd w=1u l=19.2u

* output block, 0.42 ns into 50 ohm: the largest single cmim, since MIM.g allows 5625 um2
* Top plate on out, so the bottom plate's 50 fF to substrate loads the low-impedance fe instead.
xco out fe cap_cmim w=75u l=75u

.ends emitter_follower
