MIYOR power-up, enable and gain
.include ibias_source.sp
.include supply.sp
.include ../circuits/coil.sp
.include ../circuits/miyor_macro.sp
.include ../circuits/miyor.sp

.param pin_dbm=-40
.param tone_amp={sqrt(0.4*pow(10, pin_dbm/10))}

* Ramp VCC over 100 ns, then raise EN at 200 ns with IBIAS, which the transceiver
* gates with the same enable, and the tone. The start-up sequence releases the bias,
* then ramps the rail over about 0.25 us.
vdd vdd 0 pwl(0 0 100n {vdd})
xsup vdd vccp supply
vicc vccp vcc 0
xib vdd ibias ens ibias_source
ven ens 0 pwl(0 0 200n 0 200.1n {vlogic})
ren ens en 1k

* drive 2.44 GHz from 50 ohm, ramped over 2 ns
bsrc src 0 v={tone_amp}*min(max((time - 200n)/2n, 0), 1)*sin(2*pi*2.44e9*time)
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout ibias en vcc 0 miyor

* square the output and average it over 2 ns, for the turn-on plot's envelope
bsquare square 0 v=v(rfout)*v(rfout)
rsquare square envelope 1k
csquare envelope 0 2p

* KLU factors the extracted netlist's matrix about three times faster than Sparse. The
* run starts from VCC at zero; decks that start from a biased operating point keep Sparse,
* because KLU lost the operating point at slow_hot.
.options klu

.control
set num_threads=1

* Windows of 25 periods: one ending 1 us after EN rises, and two ending 1.5 us
* after it, the last of which gives the final gain
let period = 1/2.44e9
let window = 25*period
let tenable = 1.2u
let tstop = 1.7u
let tearly = tenable - window
let tfirst = tstop - 2*window
let tsecond = tstop - window
save vicc#branch v(src) v(rfout) v(xdut.vcci) v(ibias) v(en) v(envelope)

* Twenty steps a period keep the gain within 0.1 dB of .ac at tt and
* slow_cold, at half the CPU time of 10 ps.
tran 1n $&tstop 0 20p
echo "function: the transient ran for $&tstop s"

* average the VCC current just before EN rises, and at the end
meas tran icc_off avg vicc#branch from=150n to=200n
let i_off_ua = icc_off*1e6
meas tran icc_on avg vicc#branch from=$&tfirst to=$&tstop
let icc_ma = icc_on*1e3
echo "function: VCC draws $&i_off_ua uA with EN low, $&icc_ma mA with EN high"

* measure the fundamental in each window by a single-bin DFT
let vcos = v(rfout)*cos(2*pi*2.44e9*time)
let vsin = v(rfout)*sin(2*pi*2.44e9*time)
meas tran cos_first integ vcos from=$&tfirst to=$&tsecond
meas tran sin_first integ vsin from=$&tfirst to=$&tsecond
meas tran cos_second integ vcos from=$&tsecond to=$&tstop
meas tran sin_second integ vsin from=$&tsecond to=$&tstop
meas tran cos_early integ vcos from=$&tearly to=$&tenable
meas tran sin_early integ vsin from=$&tearly to=$&tenable
let load_first = 2*(cos_first^2 + sin_first^2)/window^2/50
let load_second = 2*(cos_second^2 + sin_second^2)/window^2/50
let load_early = 2*(cos_early^2 + sin_early^2)/window^2/50

* Take the available power from the source voltage. The reference is turned
* by 45 degrees so that neither integral is exactly zero.
let scos = v(src)*cos(2*pi*2.44e9*time - pi/4)
let ssin = v(src)*sin(2*pi*2.44e9*time - pi/4)
meas tran src_cos integ scos from=$&tsecond to=$&tstop
meas tran src_sin integ ssin from=$&tsecond to=$&tstop
let available = 4*(src_cos^2 + src_sin^2)/window^2/400

* stop if the bias has not settled
let drift = 10*log10(load_second/load_first)
let gain = 10*log10(load_second/available)
echo "function: gain $&gain dB, last window moved $&drift dB"
if abs(drift) gt 0.02
  echo "Error: the gain still moves $&drift dB a window, so the macro has not settled"
  quit 1
end
let gain_db = gain
let enable_settle_db = abs(10*log10(load_early/load_second))
echo "function: 1 us after EN the gain is $&enable_settle_db dB from its final value"
print i_off_ua gain_db enable_settle_db

* write the turn-on waveforms on a 1 ns grid
set wr_singlescale
set wr_vecnames
linearize vicc#branch v(xdut.vcci) v(ibias) v(en) v(envelope)
wrdata turn_on.txt vicc#branch v(xdut.vcci) v(ibias) v(en) v(envelope)
echo "function: wrote the turn-on waveforms to turn_on.txt"
.endc
.end
