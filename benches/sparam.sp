MIYOR S-parameters
.include ibias_source.sp
.include supply.sp
.include ../circuits/coil.sp
.include ../circuits/miyor_macro.sp
.include ../circuits/miyor.sp
vdd vdd 0 {vdd}
xsup vdd vcc supply
ven en 0 {vlogic}
xib vdd ibias en ibias_source
vp1 rfin 0 dc 0 portnum 1 z0 50
vp2 rfout 0 dc 0 portnum 2 z0 50
xdut rfin rfout ibias en vcc 0 miyor

.control
set num_threads=1
op

* band figures
sp lin 17 2.40g 2.48g
let s21_min_db = vecmin(db(s_2_1))
let s21_max_db = vecmax(db(s_2_1))
let s11_max_db = vecmax(db(s_1_1))
print s21_min_db s21_max_db s11_max_db

* stability over 0.1 to 20 GHz
sp dec 40 100meg 20g
let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(delta)
print k_min delta_max

* curves for the datasheet, 1.8 to 3.2 GHz
sp lin 141 1.8g 3.2g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
set wr_singlescale
set wr_vecnames
wrdata sparam_curves.dat s21_db s11_db
.endc
.end
