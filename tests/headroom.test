# Headroom procedure tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl headroom.tcl]

proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

# Small blocks and a top level
set top {
.subckt pecarry_core VDD VSS IREF T0
xbias VDD VSS IREF NB pecarry_bias
xlsb VDD VSS NB X0 pecarry_lsb
xtrim VDD VSS NB T0 pecarry_trim
xmsb VDD VSS NB X5 pecarry_msb
.ends pecarry_core
}

set netlist {
* extracted core, drain and source in either order
.subckt pecarry_lsb VDD VSS VBP1 X0
X0 s1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.638 pd=4.98 as=0.638 ps=4.98 w=2.2 l=14
X1 X0 VBPC s1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.638 pd=4.98 as=0.638 ps=4.98 w=2.2 l=1
X2 VSS TOP1 D1 VSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=5
X3 D1 TOP1 TOP1 VSS sky130_fd_pr__nfet_01v8_lvt ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.5
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.638 pd=4.98 as=0 ps=0 w=2.2 l=14
X5 VBPC VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=30
X6 TOP2 VREG D2 VSS sky130_fd_pr__nfet_01v8_lvt ad=7 pd=40 as=7 ps=40 w=40 l=0.5
X7 D2 VREG TOP2 VSS sky130_fd_pr__nfet_01v8_lvt ad=7 pd=40 as=7 ps=40 w=40 l=0.5
.ends pecarry_lsb
}

set schematics [dict create pecarry_bias {
.subckt pecarry_bias VDD VSS IREF VBPC
xrin IREF NGATE VSS sky130_fd_pr__res_high_po_0p35 l=17 $ resistor
xmn0 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode
xmn4 VBPC NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink on a continuation line
.ends pecarry_bias
} pecarry_trim {
.subckt pecarry_trim VDD VSS VBP1 T0
xin0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs0a q0a VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98
xs0b q0 VBP1 q0a VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98
xs4a q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98
xs4b q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98
xc0 n0 VBPC q0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
xst0 TOP1 TB0 n0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd0 VSS T0 n0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pecarry_trim
} pecarry_msb {
.subckt pecarry_msb VDD VSS TOP2 VBPC X5
xs_b5_1 s_b5_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
xc_b5_1 X5 VBPC s_b5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32
xs_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends pecarry_msb
} pecarry_lsb {
.subckt pecarry_lsb VDD VSS VBP1 X0
xs_b0_1 s_b0_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98
.ends pecarry_lsb
}]

proc names {devices} {
    return [lmap device $devices {dict get $device name}]
}

# Netlist parsing
test parse-1 {a MOSFET line gives its terminals and model} -body {
    headroom::parse_mosfet "xc1 n1 VBPC q1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98"
} -result {instance xc1 drain n1 gate VBPC source q1 body VDD model sky130_fd_pr__pfet_01v8_lvt}

test parse-2 {a capacitor or resistor is not a MOSFET} -body {
    list [headroom::parse_mosfet "X5 VBPC VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=30"] \
        [headroom::parse_mosfet "xrh vhr vxr VSS sky130_fd_pr__res_high_po_0p35 l=100"]
} -result {{} {}}

test parse-3 {a MOSFET with three terminals fails} -body {
    headroom::parse_mosfet "xm1 D1 TOP1 VSS sky130_fd_pr__nfet_01v8 w=40 l=5"
} -returnCodes error -match glob -result {MOSFET line with 3 terminals*}

test parse-4 {continuation lines join and comments go} -body {
    headroom::logical_lines "* title\nxm1 a b\n+ c d \$ note\n\nxm2 e"
} -result {{xm1 a b  c d} {xm2 e}}

test parse-5 {a subcircuit without .ends fails} -body {
    headroom::subckt_body [headroom::logical_lines ".subckt pecarry_msb VDD\nxm1 a b c d m"] pecarry_msb
} -returnCodes error -result {subcircuit pecarry_msb has no .ends}

# Device choice
test select-1 {sources, sinks and cascodes stay, diodes, dummies, logic and stack tops go} -body {
    set devices [headroom::devices $netlist $schematics $top]
    names $devices
} -result {xcore.xbias.xmn4 xcore.xlsb.x0 xcore.xlsb.x1 xcore.xlsb.x2 xcore.xlsb.x6 xcore.xlsb.x7 xcore.xtrim.xs0b xcore.xtrim.xs4a xcore.xtrim.xs4b xcore.xtrim.xc0 xcore.xmsb.xs_b5_1 xcore.xmsb.xc_b5_1}

test select-2 {the extracted core replaces its schematic and paths name the model} -body {
    set devices [headroom::devices $netlist $schematics $top]
    set device [lindex [lsearch -all -inline -glob [names $devices] xcore.xlsb.*] 0]
    list $device [dict get [lindex $devices 1] path] [dict get [lindex $devices 3] label]
} -result {xcore.xlsb.x0 m.xcore.xlsb.x0.msky130_fd_pr__pfet_01v8_lvt {xcore.xlsb.x2 (VSS TOP1 D1)}}

test select-3 {a block missing everywhere fails} -body {
    headroom::devices $netlist [dict remove $schematics pecarry_trim] $top
} -returnCodes error -result {no netlist of pecarry_trim}

test select-4 {a block with no device of the current path fails} -body {
    headroom::devices $netlist [dict replace $schematics pecarry_msb {
.subckt pecarry_msb VDD VSS TOP2
xs_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends pecarry_msb
}] $top
} -returnCodes error -result {no device of the current path in pecarry_msb}

test select-5 {a block missing from the top level fails} -body {
    headroom::devices $netlist $schematics [string map {xmsb xother pecarry_msb pecarry_other} $top]
} -returnCodes error -result {pecarry_core has no instance of pecarry_msb}

# Readings
set pair [list \
    [dict create block pecarry_msb name xcore.xmsb.xa path m.a.m label "a (d g s)"] \
    [dict create block pecarry_lsb name xcore.xlsb.x2 path m.b.m label "b (VSS TOP1 D1)"]]

test read-1 {readings parse, with ngspice's echo skipped} -body {
    set readings [headroom::parse_readings {
        "ngspice 70 -> print @m.a.m[vds] @m.a.m[vdsat] @m.a.m[id]"
        "@m.a.m[vds] = 3.0000000000e-01"
        "@m.a.m[vdsat] = 1.0000000000e-01"
        "@m.a.m[id] = 3.2000000000e-05"
        "@m.b.m[vds] = -2.5000000000e-01"
        "@m.b.m[vdsat] = 2.0000000000e-01"
        "@m.b.m[id] = 1.0000000000e-06"
    } $pair]
    set entries [headroom::margins $readings $pair 1023]
    list [lindex $entries 0 0] [lindex $entries 1 0] [lindex $entries 0 2]
} -match approx -result {0.2 0.05 1023}

# Bare prompt and scrolled echo in the form ngspice prints them with TERM unset
test read-7 {a bare prompt and the scrolled tail of a sent command are skipped} -body {
    set readings [headroom::parse_readings {
        "ngspice 681 -> "
        "<.a.m[vdsat] @m.a.m[id]"
        "@m.a.m[vds] = 3.0000000000e-01"
        "@m.a.m[vdsat] = 1.0000000000e-01"
        "@m.a.m[id] = 3.2000000000e-05"
        "ngspice 682 ->"
        "@m.b.m[vds] = -2.5000000000e-01"
        "@m.b.m[vdsat] = 2.0000000000e-01"
        "@m.b.m[id] = 1.0000000000e-06"
    } $pair]
    lmap entry [headroom::margins $readings $pair 0] {lindex $entry 0}
} -match approx -result {0.2 0.05}

test read-8 {a scrolled line that ends no sent command fails} -body {
    headroom::parse_readings {"ngspice 681 ->" "<.a.m[vdsat] @m.c.m[id]"} $pair
} -returnCodes error -result {unparsed line "<.a.m[vdsat] @m.c.m[id]"}

test read-9 {a prompt with a number but no arrow fails} -body {
    headroom::parse_readings {"ngspice 681"} $pair
} -returnCodes error -result {unparsed line "ngspice 681"}

test read-2 {a garbled value fails} -body {
    headroom::parse_readings {"@m.a.m[vds] = nan"} $pair
} -returnCodes error -result {garbled value in "@m.a.m[vds] = nan"}

test read-3 {an unparsed line fails} -body {
    headroom::parse_readings {"@m.a.m[vds] = 0.3" "Warning: vdsat not found"} $pair
} -returnCodes error -result {unparsed line "Warning: vdsat not found"}

test read-4 {a missing reading fails} -body {
    headroom::parse_readings {
        "@m.a.m[vds] = 0.3" "@m.a.m[vdsat] = 0.1" "@m.a.m[id] = 1e-6"
        "@m.b.m[vds] = 0.3" "@m.b.m[id] = 1e-6"
    } $pair
} -returnCodes error -result {no vdsat reading of xcore.xlsb.x2}

test read-5 {empty output fails} -body {
    headroom::parse_readings {} $pair
} -returnCodes error -result {no vds reading of xcore.xmsb.xa}

test read-6 {a reading of an unlisted device fails} -body {
    headroom::parse_readings {
        "@m.a.m[vds] = 0.3" "@m.a.m[vdsat] = 0.1" "@m.a.m[id] = 1e-6"
        "@m.b.m[vds] = 0.3" "@m.b.m[vdsat] = 0.1" "@m.b.m[id] = 1e-6"
        "@m.c.m[vds] = 0.3"
    } $pair
} -returnCodes error -result {3 devices read, 2 listed}

# Worst pick
test worst-1 {smaller margin first} -body {
    set entries {{0.12 a 0} {-0.03 b 1023} {0.40 c 0}}
    lindex [headroom::worst $entries] 0 1
} -result b

test worst-2 {smaller margin last} -body {
    set entries {{0.40 c 0} {0.12 a 0} {-0.01 b 1023}}
    lindex [headroom::worst $entries] 0 1
} -result b

test worst-3 {each device once, at its worse code} -body {
    set entries {{0.20 a 0} {0.10 b 0} {0.05 a 1023} {0.30 c 1023}}
    lmap entry [headroom::worst $entries 3] {lrange $entry 0 2}
} -result {{0.05 a 1023} {0.10 b 0} {0.30 c 1023}}

test worst-4 {no entry fails} -body {
    headroom::worst {}
} -returnCodes error -result {no margin to judge}

test worst-5 {a margin that is not a number fails} -body {
    headroom::worst {{0.1 a 0} {x b 0}}
} -returnCodes error -result {margin "x" is not a number}

cleanupTests
