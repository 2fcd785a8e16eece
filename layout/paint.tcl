# Pecarry layout paint helpers

# Paint in um, snapped to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw a tap strip along x or y with its contact, implant and metal1
proc tap_strip {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set contact nsc
        set implant nsd
    } else {
        set contact psc
        set implant psd
    }
    rect $implant [expr {$x0 - 0.205}] [expr {$y0 - 0.205}] [expr {$x1 + 0.205}] [expr {$y1 + 0.205}]
    rect $contact [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect li [expr {$x0 - 0.085}] [expr {$y0 - 0.165}] [expr {$x1 + 0.085}] [expr {$y1 + 0.165}]
    rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect metal1 [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
}
