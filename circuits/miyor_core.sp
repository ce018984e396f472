* MIYOR drawn core
.subckt miyor_core rfb emit tank lld vcci sinkb ibias en vcc gnd
xbias ibias rfb sinkb vcci en vcc gnd bias
xin casc rfb emit gnd input_stage
xcas tank casc vcci gnd cascode
xload tank lld vcci gnd tuned_load
.ends miyor_core
.include bias.sp
.include input_stage.sp
.include cascode.sp
.include tuned_load.sp
