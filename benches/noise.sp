MIYOR noise figure
.include ibias_source.sp
.include supply.sp
.include ../circuits/coil.sp
.include ../circuits/miyor_macro.sp
.include ../circuits/miyor.sp
vdd vdd 0 {vdd}
xsup vdd vcc supply
ven en 0 {vlogic}
xib vdd ibias en ibias_source

vs src 0 dc 0 ac 1
rs src rfin 50 dtemp=0
* load noise belongs to the next stage
rl rfout 0 50 noisy=0
xdut rfin rfout ibias en vcc 0 miyor

.control
set num_threads=1
op

* hold the source at 290 K through dtemp, because ngspice-45 misreads a resistor's temp in .noise
let source_dtemp = 16.85 - @rs[temp]
alter rs dtemp = $&source_dtemp
noise v(rfout) vs lin 1 2.44g 2.44g
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db

* curve for the datasheet, 2.2 to 2.7 GHz, source still at 290 K
* The one-point run above makes no integrated-noise plot, so this sweep's spectrum is noise2.
noise v(rfout) vs lin 51 2.2g 2.7g
setplot noise2
let nf_curve_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata noise_curve.dat nf_curve_db
.endc
.end
