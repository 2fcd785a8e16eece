# Pecarry12 headroom procedure tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl pecarry12_headroom.tcl]

# Small top level with two OTAs and two switch slices
set top {
.subckt pecarry12_core VDD VSS IREF T0
xbias VDD VSS IREF NB pecarry12_bias
xlsb VDD VSS NB X0 pecarry12_lsb
xota1 VDD VSS NB D1 D2 VREG1 pecarry_ota
xmid VDD VSS NB X4 pecarry12_mid
xota2 VDD VSS NB D3 D4 VREG2 pecarry_ota
xmsb VDD VSS NB X8 pecarry12_msb
xtrim VDD VSS NB T0 pecarry12_trim
.ends pecarry12_core
.subckt pecarry12_steer VDD VSS X0 X1 OUTP OUTN
xdrv0 VDD VSS VH Q0 QB0 GP0 GN0 pecarry_driver size=1
xsw0 X0 GP0 GN0 OUTP OUTN VSS pecarry_switch w=0.42
xsw1 X1 GP1 GN1 OUTP OUTN VSS pecarry_switch w=0.42
.ends pecarry12_steer
}

set schematics [dict create pecarry12_bias {
.subckt pecarry12_bias VDD VSS IREF NGATE
xmn0 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
xmn4 VBPC NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
.ends pecarry12_bias
} pecarry12_lsb {
.subckt pecarry12_lsb VDD VSS VBP1 X0
xs_b0_1 s_b0_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19
.ends pecarry12_lsb
} pecarry12_mid {
.subckt pecarry12_mid VDD VSS TOP2 X4
xs_b4_1 s_b4_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20
.ends pecarry12_mid
} pecarry12_msb {
.subckt pecarry12_msb VDD VSS TOP4 X8
xs_b8_1 s_b8_1 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12
.ends pecarry12_msb
} pecarry12_trim {
.subckt pecarry12_trim VDD VSS VBP1 T0
xin0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs0 n0 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19
xst0 TOP3 TB0 n0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends pecarry12_trim
} pecarry_ota {
.subckt pecarry_ota VDD VSS NBIAS INP INN OUT
xbias NBIAS NBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xtail TAIL NBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2
xinp MIRROR INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=1
xinn OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=1
xloadout OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8
.ends pecarry_ota
} pecarry_switch {
.subckt pecarry_switch X GP GN OUTP OUTN VSS w=1
xmp OUTP GP X X sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35
xmn OUTN GN X X sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35
.ends pecarry_switch
}]

proc names {devices} {
    return [lmap device $devices {dict get $device name}]
}

# Device choice
test devices-1 {both OTAs keep pair and tail, every switch slice is listed} -body {
    set devices [pecarry12_headroom::devices "" $schematics $top]
    names $devices
} -result {xcore.xbias.xmn4 xcore.xlsb.xs_b0_1 xcore.xota1.xtail xcore.xota1.xinp xcore.xota1.xinn xcore.xmid.xs_b4_1 xcore.xota2.xtail xcore.xota2.xinp xcore.xota2.xinn xcore.xmsb.xs_b8_1 xcore.xtrim.xs0 xsteer.xsw0.xmp xsteer.xsw0.xmn xsteer.xsw1.xmp xsteer.xsw1.xmn}

test devices-2 {a switch carries its bit and side} -body {
    set devices [pecarry12_headroom::devices "" $schematics $top]
    set device [lindex $devices end]
    list [dict get $device bit] [dict get $device side] [dict get $device path]
} -result {1 n m.xsteer.xsw1.xmn.msky130_fd_pr__pfet_01v8_lvt}

test devices-3 {a block the top level lacks fails} -body {
    pecarry12_headroom::devices "" $schematics [string map {pecarry12_msb pecarry12_other} $top]
} -returnCodes error -result {the top level has no instance of pecarry12_msb}

# Readings
set pair [list \
    [dict create block pecarry12_msb name a path m.a.m label "a (d g s)"] \
    [dict create block pecarry_switch name s path m.s.m label "s (OUTP GP0 X0)" bit 0 side p] \
    [dict create block pecarry_switch name t path m.t.m label "t (OUTN GN0 X0)" bit 0 side n]]
set good {
    "ngspice 40 ->"
    "<.a.m[vdsat] @m.a.m[id]"
    "@m.a.m[vds] = 3.0e-01" "@m.a.m[vdsat] = 1.0e-01" "@m.a.m[id] = 6.4e-05"
    "ngspice 41 -> print @m.s.m[vds] @m.s.m[vdsat] @m.s.m[id]"
    "@m.s.m[vds] = -2.5e-01" "@m.s.m[vdsat] = -1.0e-01" "@m.s.m[id] = -2.5e-07"
    "@m.t.m[vds] = -0.6" "@m.t.m[vdsat] = -0.1" "@m.t.m[id] = -1e-12"
}

test read-1 {bare prompts and scrolled echoes are skipped, the on switch is kept} -body {
    set readings [headroom::parse_readings $good $pair]
    lmap entry [pecarry12_headroom::margins $readings $pair 1] {lrange $entry 0 1}
} -result {{0.19999999999999998 {a (d g s)}} {0.15 {s (OUTP GP0 X0)}}}

test read-2 {a garbled line fails} -body {
    headroom::parse_readings [lreplace $good 3 3 {@m.a.m[vds] = 3.0e-0l}] $pair
} -returnCodes error -result {garbled value in "@m.a.m[vds] = 3.0e-0l"}

test read-3 {an echo that ends no command fails} -body {
    headroom::parse_readings [lreplace $good 1 1 {<.a.m[vdsat] @m.b.m[id]}] $pair
} -returnCodes error -result {unparsed line "<.a.m[vdsat] @m.b.m[id]"}

test read-4 {a switch pair conducting on its off side fails} -body {
    set readings [headroom::parse_readings $good $pair]
    pecarry12_headroom::margins $readings $pair 0
} -returnCodes error -result {switch pair of bit 0 at code 0 conducts on its off side}

cleanupTests
