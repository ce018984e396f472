* MIYOR drawn core
.subckt miyor_core rfb emit tank lld vcci sinkb ibias en vcc gnd
xbias ibias rfb sinkb vcci en vcc gnd bias
xin casc rfb emit gnd input_stage
xcas tank casc vcci gnd cascode
xload tank lld vcci gnd tuned_load

* wire loads
* The rfb loads are the floorplan's estimate of the base bus along both rows of
* the input array, to ground, to the emitter and to the cascode emitter net.
xwb rfb gnd cparasitic c=80f
xwbe rfb emit cparasitic c=15f
xwbc rfb casc cparasitic c=15f
xwe emit gnd cparasitic c=20f
.ends miyor_core
.include bias.sp
.include input_stage.sp
.include cascode.sp
.include tuned_load.sp
