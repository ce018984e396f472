* MIYOR tuned load
.subckt tuned_load tank lld vcci gnd
* tank capacitance, resonant with Lload and the device capacitances at 2.44 GHz
xct tank vcci cap_cmim w=56u l=56u

* split Q-spoiler: rsil across and rsil in series with Lload, equal conductance
xrpar tank vcci gnd rsil w=2u l=31.5u
xrser tank lld gnd rsil w=20u l=2.4u

* rail decoupling beside the tank return, damped by the rail switch
xcd1 vcci gnd cap_cmim w=70u l=70u
xcd2 vcci gnd cap_cmim w=70u l=70u
xcd3 vcci gnd cap_cmim w=70u l=70u

.ends tuned_load
