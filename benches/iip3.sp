MIYOR input third-order intercept
.include ibias_source.sp
.include supply.sp
.include ../circuits/coil.sp
.include ../circuits/miyor_macro.sp
.include ../circuits/miyor.sp

.param pin_dbm=-30
.param tone_amp={sqrt(0.4*pow(10, pin_dbm/10))}

vdd vdd 0 {vdd}
xsup vdd vcc supply
ven en 0 {vlogic}
xib vdd ibias en ibias_source

* drive 2.44 and 2.45 GHz from 50 ohm, ramped over 2 ns
bsrc src 0 v={tone_amp}*min(time/2n, 1)*(sin(2*pi*2.44e9*time) + sin(2*pi*2.45e9*time))
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout ibias en vcc 0 miyor

.control
set num_threads=1

* check the operating point
op
let icc_ma = -i(vdd)*1e3
echo "iip3: operating point draws $&icc_ma mA from VCC"
if icc_ma lt 5 or icc_ma gt 30
  echo "Error: the operating point draws $&icc_ma mA, so the macro is not biased"
  quit 1
end
destroy all
setplot const

* settle 150 ns, then save one common period of every tone and product
let tfirst = 150n
let tstop = 250n
let tsave = tfirst - 1n
save v(src) v(rfout)
tran 5p $&tstop $&tsave 10p

* Take a single-bin DFT over exactly 100 ns. The 11th-order products at 2.39
* and 2.50 GHz stand for the numerical floor, which IM3 must clear by 30 dB.
* IM3 rises a little under 3 dB per dB here, so the intercept reads a few
* tenths of a dB above one taken at a lower level.
let bins = vector(6)*0
set k = 0
foreach frequency 2.44e9 2.45e9 2.43e9 2.46e9 2.39e9 2.50e9
  let vcos = v(rfout)*cos(2*pi*$frequency*time)
  let vsin = v(rfout)*sin(2*pi*$frequency*time)
  meas tran out_cos integ vcos from=$&tfirst to=$&tstop
  meas tran out_sin integ vsin from=$&tfirst to=$&tstop
  let bins[$k] = 10*log10(2*(out_cos^2 + out_sin^2)/(tstop - tfirst)^2/50/1e-3)
  let power = bins[$k]
  echo "iip3: $frequency Hz at the load, $&power dBm"
  let next = $k + 1
  set k = "$&next"
end

* Take the available power of the 2.44 GHz tone from the source voltage. The
* reference is turned by 45 degrees so that neither integral is exactly zero.
let scos = v(src)*cos(2*pi*2.44e9*time - pi/4)
let ssin = v(src)*sin(2*pi*2.44e9*time - pi/4)
meas tran src_cos integ scos from=$&tfirst to=$&tstop
meas tran src_sin integ ssin from=$&tfirst to=$&tstop
let pin = 10*log10(4*(src_cos^2 + src_sin^2)/(tstop - tfirst)^2/400/1e-3)
echo "iip3: $&pin dBm available a tone"

* stop if IM3 is near the numerical floor
let margin = vecmin(bins[2,3]) - vecmax(bins[4,5])
if margin lt 30
  echo "Error: IM3 is only $&margin dB above the numerical floor"
  quit 1
end

* report the lower intercept of the two sides
let sides = pin + (bins[0,1] - bins[2,3])/2
let lower = sides[0]
let upper = sides[1]
echo "iip3: $&lower dBm from 2.43 GHz, $&upper dBm from 2.46 GHz"
let iip3_dbm = vecmin(sides)
print iip3_dbm
.endc
.end
