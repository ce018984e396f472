MIYOR input 1 dB compression
.include ibias_source.sp
.include supply.sp
.include ../circuits/coil.sp
.include ../circuits/miyor_macro.sp
.include ../circuits/miyor.sp

.param pin_dbm=-40
.param source_amp={sqrt(0.4*pow(10, pin_dbm/10))}

vdd vdd 0 {vdd}
xsup vdd vcc supply
ven en 0 {vlogic}
xib vdd ibias en ibias_source

* drive 2.44 GHz from 50 ohm, ramped over 2 ns
bsrc src 0 v={source_amp}*min(time/2n, 1)*sin(2*pi*2.44e9*time)
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout ibias en vcc 0 miyor

.control
set num_threads=1

* check the operating point
op
let icc_ma = -i(vdd)*1e3
echo "p1db: operating point draws $&icc_ma mA from VCC"
if icc_ma lt 5 or icc_ma gt 30
  echo "Error: the operating point draws $&icc_ma mA, so the macro is not biased"
  quit 1
end
destroy all
setplot const

* collect one gain a level
let levels = vector(8)*0
let gains = vector(8)*0

* Rectified drive moves the input bias for about 100 ns at slow_cold, so each
* level runs 120 ns. The drift check below catches a run too short.
let tstop = 120n
let period = 1/2.44e9
let window = 25*period
let tstep = period/20
let tfirst = tstop - 2*window
let tsecond = tstop - window
let tsave = tfirst - 1n
save v(rfout)

* step the level from -40 to -10 dBm, densest where the gain bends
set k = 0
foreach pin -40 -30 -25 -22 -19 -16 -13 -10
  alterparam pin_dbm = $pin
  reset
  tran $&tstep $&tstop $&tsave 20p

  * measure the fundamental in the last two windows by a single-bin DFT
  let vcos = v(rfout)*cos(2*pi*2.44e9*time)
  let vsin = v(rfout)*sin(2*pi*2.44e9*time)
  meas tran cos_first integ vcos from=$&tfirst to=$&tsecond
  meas tran sin_first integ vsin from=$&tfirst to=$&tsecond
  meas tran cos_second integ vcos from=$&tsecond to=$&tstop
  meas tran sin_second integ vsin from=$&tsecond to=$&tstop
  let available = 1e-3*10^($pin/10)
  let load_first = 2*(cos_first^2 + sin_first^2)/window^2/50
  let load_second = 2*(cos_second^2 + sin_second^2)/window^2/50
  let gain = 10*log10(load_second/available)
  let drift = 10*log10(load_second/load_first)
  echo "p1db: $pin dBm in, gain $&gain dB, last window moved $&drift dB"

  * stop on a level that has not settled
  if abs(drift) gt 0.02
    echo "Error: the gain at $pin dBm still moves $&drift dB a window, so the run is too short"
    quit 1
  end
  let levels[$k] = $pin
  let gains[$k] = gain
  let next = $k + 1
  set k = "$&next"
  destroy all
end

* write the gain curve for the datasheet
setplot const
setscale levels
set wr_vecnames
wrdata p1db_gains.dat gains

* interpolate the input 1 dB under the gain at -40 dBm
let target = gains[0] - 1
set found = 0
set k = 1
while $k lt 8
  let previous = $k - 1
  if $found = 0 and gains[$k] le target
    let fraction = (gains[previous] - target)/(gains[previous] - gains[$k])
    let ip1db_dbm = levels[previous] + fraction*(levels[$k] - levels[previous])
    set found = 1
  end
  let next = $k + 1
  set k = "$&next"
end
if $found = 0
  let drop = gains[0] - gains[7]
  let top = levels[7]
  echo "Error: the gain falls only $&drop dB up to $&top dBm, so no level reaches 1 dB of compression"
  quit 1
end
print ip1db_dbm
.endc
.end
