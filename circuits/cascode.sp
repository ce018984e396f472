* MIYOR cascode
.subckt cascode c e vcci gnd
* same density as the input keeps Vbe, and the cold Vce, low
x1 c cb e gnd npn13G2 Nx=10
x2 c cb e gnd npn13G2 Nx=10
x3 c cb e gnd npn13G2 Nx=10
x4 c cb e gnd npn13G2 Nx=10
x5 c cb e gnd npn13G2 Nx=10
x6 c cb e gnd npn13G2 Nx=10
x7 c cb e gnd npn13G2 Nx=10

* discharge for the emitter net: with EN low the input stage is off, so casc
* follows cb down through it instead of holding the units' emitter-base
* junctions reverse-biased; 50 kohm draws only about 16 uA with EN high, where
* a Vbe stands across it
xrdis e cb gnd rhigh w=0.5u l=18.4u

* divider at 0.81 of the rail, 1 mA, which keeps the base stiff against its base current
* 1 um wide, because rsil carries 2 mA per um and the divider draws most at fast_cold
xrtop vcci cb gnd rsil w=1u l=64.5u
xrbot cb gnd gnd rsil w=1u l=279.2u

* base decoupling, 1.8 ohm at 2.44 GHz
xcb1 cb gnd cap_cmim w=70u l=70u
xcb2 cb gnd cap_cmim w=70u l=70u
xcb3 cb gnd cap_cmim w=70u l=70u
xcb4 cb gnd cap_cmim w=70u l=70u
xcb5 cb gnd cap_cmim w=70u l=70u

.ends cascode
