# Noise parameters of the core

proc fail {message} {
    puts stderr "noise_params: error: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)

# Write the core with Le, the load coil and the follower, input at nin
set dut [open [file join $work dut.sp] w]
puts $dut "* core under test
.include $root/benches/ibias_source.sp
.include $root/benches/supply.sp
.include $root/circuits/coil.sp
.include $root/circuits/emitter_follower.sp
vdd vdd 0 {vdd}
xsup vdd vcc supply
ven en 0 {vlogic}
xib vdd ibias en ibias_source
xcore nin emit tank lld vcci sinkb ibias en vcc 0 miyor_core
xle emit 0 coil l=\[le\]
xll lld vcci coil l=\[lload\]
xef tank nout vcci sinkb 0 emitter_follower
rload nout 0 50 noisy=0"
close $dut

# Take Le and Lload from the macro, so the sizing sees the coils that ship
set macro [open [file join $root circuits miyor.sp]]
set text [read $macro]
close $macro
foreach {name instance} {le xle lload xll} {
    if {![regexp -line "^$instance \\S+ \\S+ coil l=(\\S+)" $text -> value]} {
        fail "no $instance coil in circuits/miyor.sp"
    }
    set coil($name) $value
}
set channel [open [file join $work dut.sp]]
set text [read $channel]
close $channel
set text [string map [list {[le]} $coil(le) {[lload]} $coil(lload)] $text]
set channel [open [file join $work dut.sp] w]
puts -nonewline $channel $text
close $channel

# Sweep the eight source impedances and write F
set sweep [file join $work sweep]
set table [file join $work noise_sweep.txt]
if {[catch {exec tclsh [file join $root measure noise_sweep.tcl] --dut [file join $work dut.sp] \
        --include $env(SIGNOFF_HEADER) --include $env(SIGNOFF_NETLIST) \
        --work $sweep --out $table >@stdout 2>@stderr} message]} {
    fail "noise sweep failed: $message"
}

# Fit the noise parameters
if {[catch {exec python3 [file join $root measure noise_params.py] $table >@stdout 2>@stderr} message]} {
    fail "fit failed: $message"
}

# Compare with ngspice's own two-port noise analysis of the same core
set channel [open [file join $work sp.sp] w]
puts $channel "noise parameters from .sp
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $work dut.sp]
vp1 p1 0 dc 0 portnum 1 z0 50
cblock p1 nin 1u
vp2 nout 0 dc 0 portnum 2 z0 50
.control
set num_threads=1
op
sp lin 1 2.44g 2.44g 1
let zopt = 50*(1+sopt)/(1-sopt)
let sp_nfmin_db = nfmin
let sp_rn_ohm = rn
let sp_zopt_re_ohm = real(zopt)
let sp_zopt_im_ohm = imag(zopt)
print sp_nfmin_db sp_rn_ohm sp_zopt_re_ohm sp_zopt_im_ohm
.endc
.end"
close $channel
set here [pwd]
cd $work
set status [catch {exec ngspice -b sp.sp 2>@1} output]
cd $here
set found 0
foreach line [split $output \n] {
    if {[regexp {^(sp_\w+) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
        incr found
    }
}
if {$status || $found != 4} {
    fail ".sp noise analysis failed: [lrange [split $output \n] end-10 end]"
}
