* MIYOR hard macro: the drawn core and follower, as layout/miyor_macro.tcl places them
* The coils, the DC block and the match stay outside; the ports at the macro's edge are
* the coil ports rfb (Lg), emit (Le), lld and vcci (Lload), and rfout, ibias, en, vcc, gnd.
.subckt miyor_macro rfb emit lld vcci rfout ibias en vcc gnd
xcore rfb emit tank lld vcci sinkb ibias en vcc gnd miyor_core
xef tank rfout vcci sinkb gnd emitter_follower
.ends miyor_macro
.include miyor_core.sp
.include emitter_follower.sp
