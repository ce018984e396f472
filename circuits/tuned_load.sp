* MIYOR tuned load
.subckt tuned_load tank lld vcci gnd
* tank capacitance, resonant with Lload and the device capacitances at 2.44 GHz
* Centred at tt, so the cmim corner detunes both band edges alike.
xct tank vcci cap_cmim w=45u l=45u

* split Q-spoiler: rsil across the tank and rsil in series with Lload
* Weighted so a common sheet or temperature move of rsil leaves the gain at its
* maximum. The series part is long, so its contacts, which follow temperature
* but not the process corner, stay a small share of it.
xrpar tank vcci gnd rsil w=2u l=32.6u
* wide for the cascode's DC current
xrser tank lld gnd rsil w=18u l=8u

* rail decoupling beside the tank return, damped by the rail switch
xcd1 vcci gnd cap_cmim w=70u l=70u
xcd2 vcci gnd cap_cmim w=70u l=70u
xcd3 vcci gnd cap_cmim w=70u l=70u

* wire load
xwt tank gnd cparasitic c=30f
.ends tuned_load
