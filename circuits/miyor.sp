* MIYOR with its coils: the hard macro, the match and the coils round it
.subckt miyor rfin rfout ibias en vcc gnd
* match: DC block and Lg, tuned on the core
* 5.4 pF: -j12 ohm in band, and 19 ns against the 3.5 k feed
xcdc rfin m1 cap_cmim w=60u l=60u
* cancels the input reactance of the extracted core, set for the least worst-corner S11
xlg m1 rfb coil l=5.3n

xmacro rfb emit lld vcci rfout ibias en vcc gnd miyor_macro
* wT Le plus rb puts Re(Zin) near 50 ohm
* 0.40 nH rather than 0.35 nH, because the larger wT Le takes more of the gain's
* rise at fast, hot corners than of the floor at slow_hot, so the spread stays
* within 3 dB.
xle emit gnd coil l=0.40n
* resonant with the tank cmim and device capacitance at 2.44 GHz
* Large against the tank cmim, so the loaded Q stays near 2 and a cmim or hbt
* corner detunes the band edges little.
xll lld vcci coil l=1.2n
.ends miyor
