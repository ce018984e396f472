* MIYOR tuned load
.subckt tuned_load tank lld vcci gnd
* tank capacitance, resonant with Lload and the device capacitances at 2.44 GHz
* Set on the macro extracted with wire resistance, so that slow_hot and
* slow_cold_bcs, detuned to either side, lose alike at the band edges there.
xct tank vcci cap_cmim w=42.8u l=42.8u

* split Q-spoiler: rsil across the tank and rsil in series with Lload
* The series part carries a little more of the loss, so a common sheet or
* temperature move of rsil leaves the gain near its maximum.
xrpar tank vcci gnd rsil w=2u l=31.7u
* long, so its contacts, which follow temperature but not the process corner,
* stay a small share of it; 6.8 um rather than 8.25 um, because the drawn loop
* through Lload adds about 0.6 ohm of wiring in series with it, which only the
* macro's extraction with wire resistance sees (0.6 dB of S21 at slow_hot)
xrser tank lld gnd rsil w=18u l=6.8u

* rail decoupling beside the tank return, damped by the rail switch
xcd1 vcci gnd cap_cmim w=70u l=70u
xcd2 vcci gnd cap_cmim w=70u l=70u
xcd3 vcci gnd cap_cmim w=70u l=70u

.ends tuned_load
