# JONRA core layout

# Sizes: one line a device, as in the schematic: name, kind, w, l, fingers or units, nets.
# MOS nets d g s; the bulk is the row's tap strip. cap_cmim nets top bottom. Resistor nets a b.
# w is the total width (um); each MOS is drawn with ng fingers of w/ng.
set devices {
    XMN0C  nmos  50     1     5   {iref iref na}
    XMN0   nmos  50     1     5   {na na vss}
    XMP0   pmos  40     0.5   2   {pm pm vdd}
    XMNC   nmos  10     1     1   {pm iref pn}
    XMN1   nmos  10     1     1   {pn na vss}
    XMR4   pmos  2.1    0.2   1   {vb2 vb2 vdd}
    XMN2   nmos  50     1     5   {vb2 na vss}
    XC4    cap   30     30    1   {vdd vb2}
    XMP1   pmos  200    0.5   10  {nr1 pm vdd}
    XMR1   nmos  4.1    0.13  1   {nr1 nr1 vss}
    XR1    rppd  0.5    19.5  1   {nr1 vg1}
    XC1    cap   20     20    1   {nr1 vss}
    XMP2   pmos  200    0.5   10  {vb3 pm vdd}
    XMR6   nmos  2.37   0.2   1   {vb3 vb3 vss}
    XC6    cap   30     30    1   {vb3 vss}
    XRC    rppd  0.5    11.2  1   {vdd vcas}
    XMN3   nmos  25     1     5   {vcas na vss}
    XRG    rppd  0.5    9     1   {vdd vg3}
    XMN4   nmos  25     1     5   {vg3 na vss}
    XC5    cap   20     20    1   {vg3 vss}
    XCin   cap   27.5   27.5  4   {rfin vg1}
    XM1    nmos  420    0.13  42  {lm_d vg1 ls}
    XM2    nmos  180    0.13  18  {ld vcas lm_s}
    XCcas  cap   30     30    1   {vcas vss}
    XCc1   cap   13.2   13.2  1   {in2 ld}
    XRfb   rppd  0.5    3     1   {fb1 ld}
    XCfb   cap   30     30    1   {vg1 fb1}
    XM3    nmos  66.5   0.13  7   {out2 in2 vss}
    XM4    pmos  120    0.2   12  {out2 vb2 vdd}
    XRf    rppd  0.5    9.1   1   {out2 fb}
    XRsh   rsil  6      0.63  1   {out2 sh1}
    XCsh   cap   30     30    2   {sh1 sh2}
    XMsw   nmos  70     0.13  7   {sh2 - vss}
    XMpu   pmos  0.15   10    1   {range vss vdd}
    XMi1   pmos  4      0.13  1   {rangeb range vdd}
    XMi2   nmos  2      0.13  1   {rangeb range vss}
    XCc2   cap   27.6   27.6  1   {g5 out2}
    XRg5   rppd  0.5    20    1   {g5 vg3}
    XM5    nmos  90     0.13  9   {vdd g5 s5}
    XM6    nmos  110    0.2   11  {s5 vb3 vss}
    XCout  cap   27.5   27.5  4   {s5 rfout}
    xcdec  cap   30     30    10  {vdd vss}
    xcdmp  cap   30     30    24  {vdd dmp}
    xrdmp  rsil  10     5     1   {dmp vss}
}

# Rows, left to right: device and the gap before it (um). NAME/k is finger k of NAME alone;
# the mirrors interleave their fingers about a common centre, with a tied-off dummy at each end
set mos_row {
    XR1 0  XM1 2  XRfb 3  XM2 3
    XM3 3  XM4 5  XRf 5  XRsh 3  XM5 4  XRg5 3  XMsw 3  XM6 3
    XMi2 3  XMi1 5  XMpu 3
    XMN0C 4  XMNC 3
    dummy/XMN0 3  XMN0/1 1.2  XMN2/1 1.2  XMN2/2 1.2  XMN0/2 1.2  XMN0/3 1.2  XMN1/1 1.2
    XMN2/3 1.2  XMN2/4 1.2  XMN0/4 1.2  XMN0/5 1.2  XMN2/5 1.2  dummy/XMN0 1.2
    dummy/XMN3 3  XMN3/1 1.2  XMN4/1 1.2  XMN4/2 1.2  XMN3/2 1.2  XMN3/3 1.2  XMN4/3 1.2
    XMN4/4 1.2  XMN3/4 1.2  XMN3/5 1.2  XMN4/5 1.2  dummy/XMN3 1.2
    XMR1 3  XMR6 3
    XMR4 5  dummy/XMP1 3  XMP2/1 1.2  XMP1/1 1.2  XMP2/2 1.2  XMP1/2 1.2
    XMP2/3 1.2  XMP1/3 1.2  XMP2/4 1.2  XMP1/4 1.2  XMP2/5 1.2  XMP1/5 1.2
    XMP0/1 1.2  XMP0/2 1.2  XMP1/6 1.2  XMP2/6 1.2  XMP1/7 1.2  XMP2/7 1.2
    XMP1/8 1.2  XMP2/8 1.2  XMP1/9 1.2  XMP2/9 1.2  XMP1/10 1.2  XMP2/10 1.2
    dummy/XMP1 1.2
    XRC 5  XRG 3
}
# Capacitors: name, gap, and where the stubs leave: tb = top plate left, bottom plate right
set cap_row {
    XCin 0 tb  XCfb 3 tb  XCc1 3 bt  XCc2 3 bt  XCsh 3 tb  XCout 3 tb
    XCcas 4 bt  XC4 4 bt  XC1 4 bt  XC6 4 bt  XC5 4 bt
}

# Channel tracks, top down: width (um) and the nets that share the track
set tracks {
    2.5  vdd
    2.5  vss
    0.8  lm_d sh2
    0.8  ls
    0.4  out2
    0.8  lm_s g5
    0.4  vg1 fb in2
    0.8  ld s5
    0.4  fb1 sh1 rfout
    0.8  rfin
    0.4  range
    0.4  iref
    0.4  rangeb na
    0.4  vcas
    0.4  vg3
    0.4  pn
    0.4  nr1
    0.4  vb2
    0.4  vb3
    0.4  pm
}

# Pins: on the left edge (the track runs out), over a capacitor's stub (cap),
# over a device's stub (device and terminal d g s a b), or beside the decap (bank)
set pins {
    rfin cap  ls {XM1 s}  lm_d {XM1 d}  lm_s {XM2 s}  ld {XM2 d}  in2 {XM3 g}  fb {XRf b}
    range left  iref left  rfout cap  vdd bank  vss bank
}

# ---- helpers ----

# Paint one rectangle, in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint a square contact centred on x y
proc cut {layer x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw one device cell with the kit's generator
proc makecell {gen name params} {
    set p [dict merge [sg13g2::${gen}_defaults] $params]
    set p [sg13g2::${gen}_check $p]
    load $name -silent
    box values 0 0 0 0
    sg13g2::${gen}_draw $p
    property gencell $gen
    property library sg13g2
    property parameters $p
    return $name
}

# Read a label's x in a generated cell
proc labelx {cell name} {
    load $cell -silent
    findlabel $name
    set b [box values]
    return [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
}

# Place a cell with its origin at x y
proc place {cell inst x y {orient 0}} {
    load jonra_core -silent
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $inst
}

# Record a net's reach on its track
proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    } else {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# Drop a metal3 stub from a metal2 point down to a net's track
proc stub_m2 {net x y {width 0.4}} {
    global track_y
    set h [expr {$width / 2.0}]
    set ty $track_y($net)
    cut via2 $x $y $width
    rect m3 [expr {$x - $h}] [expr {$ty - $h}] [expr {$x + $h}] $y
    cut via3 $x $ty $width
    reach $net $x
}

# Drop a metal3 stub from a metal1 point
proc stub_m1 {net x y {width 0.4}} {
    cut via1 $x $y $width
    stub_m2 $net $x $y $width
}

# Raise a metal5 stub from a metal5 point up to a net's track
proc stub_m5 {net x y {width 0.6}} {
    global track_y
    set h [expr {$width / 2.0}]
    set ty $track_y($net)
    rect m5 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$ty + $h}]
    cut via4 $x $ty $width
    reach $net $x
}

# ---- generated cells ----

# Draw a MOS cell of n fingers of wf each; note where its strips fall
proc mos_cell {key gen wf l n} {
    global first_strip pitch_of finger_width fingers cell_of
    # Keep each finger on the 10 nm grid
    set wf [expr {round($wf * 100.0) / 100.0}]
    # Put source and drain vias on a third or two fifths of each finger
    if {$wf >= 5} {set share 40} else {set share 30}
    set params [list w $wf l $l nf $n guard 0 conn_gates 1 viasrc +$share viadrn -$share]
    # One finger: gate contacts on metal1 only
    if {$n == 1} {lappend params viagate 0}
    if {$wf < 0.5} {set params [list w $wf l $l nf $n guard 0 viasrc 0 viadrn 0 viagate 0]}
    set cell cell_[string map {/ _} $key]
    makecell $gen $cell $params
    if {$n == 1} {
        set s0 [labelx $cell D]
        set pitch [expr {[labelx $cell S] - $s0}]
    } else {
        set s0 [labelx $cell D0]
        set pitch [expr {[labelx $cell S1] - $s0}]
    }
    set first_strip($key) $s0
    set pitch_of($key) $pitch
    set finger_width($key) $wf
    set fingers($key) $n
    set cell_of($key) $cell
}

set generator {nmos sg13_lv_nmos pmos sg13_lv_pmos cap cap_cmim rppd rppd rsil rsil}
foreach {name kind w l n nets} $devices {
    set gen [dict get $generator $kind]
    set kind_of($name) $kind
    set nets_of($name) $nets
    set width_of($name) $w
    set length_of($name) $l
    set fingers($name) $n
    set cell_of($name) cell_$name
    switch $kind {
        nmos - pmos {
            mos_cell $name $gen [expr {$w / double($n)}] $l $n
        }
        cap {
            makecell $gen cell_$name [list w $w l $l]
        }
        rppd - rsil {
            makecell $gen cell_$name [list w $w l $l guard 0 bar 0]
        }
    }
}

# Single fingers for the mirrors: NAME/k is finger k of NAME, dummy/NAME a finger tied off
foreach {key gap} $mos_row {
    if {[string first / $key] < 0} continue
    lassign [split $key /] head tail
    set base [expr {$head eq "dummy" ? $tail : $head}]
    set kind $kind_of($base)
    set kind_of($key) $kind
    if {$head eq "dummy"} {
        set rail [expr {$kind eq "pmos" ? "vdd" : "vss"}]
        set nets_of($key) [list $rail $rail $rail]
    } else {
        set nets_of($key) $nets_of($base)
    }
    if {![info exists unit_of($base)]} {
        mos_cell $base/unit [dict get $generator $kind] [expr {$width_of($base) / double($fingers($base))}] $length_of($base) 1
        set unit_of($base) $base/unit
    }
    foreach v {first_strip pitch_of finger_width fingers cell_of} {
        set ${v}($key) [set ${v}($base/unit)]
    }
}

load jonra_core -silent

# ---- floorplan (um) ----

# Channel: tracks top down from the tap strip of the MOS row
set y_strip 0.0
set y 0
foreach line [split [string trim $tracks] \n] {
    set width [lindex $line 0]
    set nets [lrange $line 1 end]
    if {$width >= 2} {set space 0.8} else {set space 0.5}
    set y [expr {$y - $space - $width / 2.0}]
    foreach net $nets {
        set track_y($net) $y
        set track_width($net) $width
    }
    set y [expr {$y - $width / 2.0}]
}
set y_channel_bottom $y
set x_left 4.0

# ---- MOS row ----

set x $x_left
set y_base [expr {$y_strip + 0.6}]
set nwell_boxes {}
set tap_boxes {}
set placed {}
foreach {name gap} $mos_row {
    set kind $kind_of($name)
    set x [expr {$x + $gap}]
    set x_start $x
    lassign $nets_of($name) n0 n1 n2
    switch $kind {
        nmos - pmos {
            set wf $finger_width($name)
            set n $fingers($name)
            set pitch $pitch_of($name)
            set yc [expr {$y_base + 1.0 + $wf / 2.0 + 0.5}]
            # Strips sit at x0 + first_strip + i pitch
            set xd [expr {$x + 0.4}]
            set x0 [expr {$xd + 0.9 - $first_strip($name)}]
            set first [expr {$x0 + $first_strip($name)}]
            set last [expr {$first + $n * $pitch}]
            place $cell_of($name) [string map {/ _} $name] $x0 $yc
            if {$wf < 0.5} {
                # Long weak device: metal1 ends, gate on the bottom poly contact
                set ygate [expr {$yc - 0.305}]
                rect m1 [expr {$first - 0.9 - 0.2}] [expr {$yc - 0.08}] [expr {$first - 0.05}] [expr {$yc + 0.08}]
                stub_m1 $n0 [expr {$first - 0.9}] $yc
                set stub_x($name,d) [expr {$first - 0.9}]
                rect m1 [expr {$last + 0.05}] [expr {$yc - 0.08}] [expr {$last + 0.9 + 0.2}] [expr {$yc + 0.08}]
                stub_m1 $n2 [expr {$last + 0.9}] $yc
                set stub_x($name,s) [expr {$last + 0.9}]
                stub_m1 $n1 [expr {($first + $last) / 2.0}] [expr {$yc - 0.6}]
                rect m1 [expr {($first + $last) / 2.0 - 0.2}] [expr {$yc - 0.8}] [expr {($first + $last) / 2.0 + 0.2}] [expr {$yc - 0.3}]
            } else {
                set c [expr {$wf - 0.14}]
                if {$wf >= 5} {set share 0.4} else {set share 0.3}
                set pbot [expr {$wf / 2.0 - 0.235 - $share * $c}]
                if {$n == 1} {set ptop [expr {$wf / 2.0 - 0.1}]} else {set ptop [expr {$wf / 2.0 - 0.15}]}
                set ygate [expr {$yc - $wf / 2.0 - 0.22}]
                # Join the drains on metal2 above the middle, the sources below
                rect m2 [expr {$first - 1.1}] [expr {$yc + $pbot}] [expr {$last + 0.1}] [expr {$yc + $ptop}]
                rect m2 [expr {$first - 0.1}] [expr {$yc - $ptop}] [expr {$last + 1.1}] [expr {$yc - $pbot}]
                stub_m2 $n0 [expr {$first - 0.9}] [expr {$yc + ($pbot + $ptop) / 2.0}] 0.4
                stub_m2 $n2 [expr {$last + 0.9}] [expr {$yc - ($pbot + $ptop) / 2.0}] 0.4
                set stub_x($name,d) [expr {$first - 0.9}]
                set stub_x($name,s) [expr {$last + 0.9}]
                # Take the gate from a tab under its bottom contact
                set xg [expr {($first + $last) / 2.0}]
                if {$n == 1} {
                    rect m1 [expr {$xg - 0.255}] [expr {$ygate - 0.45}] [expr {$xg + 0.255}] [expr {$ygate + 0.08}]
                    rect m1 [expr {$xg - 0.255}] [expr {$yc + $wf / 2.0 + 0.14}] [expr {$xg + 0.255}] [expr {$yc + $wf / 2.0 + 0.34}]
                    if {$n1 ne "-"} {stub_m1 $n1 $xg [expr {$ygate - 0.25}]}
                } else {
                    rect m2 $first [expr {$ygate - 0.45}] $last $ygate
                    if {$n1 ne "-"} {stub_m2 $n1 $xg [expr {$ygate - 0.25}]}
                    # Wide device: strap its top gate contacts to the bottom ones at both ends
                    if {$n >= 20} {
                        set ytop [expr {$yc + $wf / 2.0 + 0.22}]
                        rect m2 $first $ytop $last [expr {$ytop + 0.45}]
                        foreach xs [list [expr {$first + 0.4}] [expr {$last - 0.4}]] {
                            cut via2 $xs [expr {$ytop + 0.25}]
                            cut via2 $xs [expr {$ygate - 0.25}]
                            rect m3 [expr {$xs - 0.2}] [expr {$ygate - 0.45}] [expr {$xs + 0.2}] [expr {$ytop + 0.45}]
                        }
                    }
                }
                set ygate [expr {$ygate - 0.25}]
            }
            set gate_x($name) [expr {($first + $last) / 2.0}]
            set stub_x($name,g) $gate_x($name)
            set gate_y($name) $ygate
            set x_end [expr {$last + 1.3}]
            if {$kind eq "pmos"} {
                lappend nwell_boxes [list [expr {$x - 1.8}] [expr {$x_end + 1.8}] [expr {$yc + $wf / 2.0 + 2.2}]]
                lappend placed [list $x_start $x_end n]
            } else {
                lappend tap_boxes [list [expr {$x - 1.8}] [expr {$x_end + 1.8}]]
                lappend placed [list $x_start $x_end p]
            }
            set x $x_end
        }
        rppd - rsil {
            set l $length_of($name)
            set xc [expr {$x + 0.4 + $l / 2.0 + 0.6}]
            # Lift a wide resistor clear of the tap strip
            set yc [expr {$y_base + max(1.6, $width_of($name) / 2.0 + 1.2)}]
            place cell_$name $name $xc $yc 90
            set t [expr {$l / 2.0 + 0.24}]
            if {$kind eq "rsil"} {set t [expr {$l / 2.0 + 0.2}]}
            set hw [expr {$width_of($name) / 2.0 + 0.3}]
            foreach xs [list [expr {$xc - $t}] [expr {$xc + $t}]] {
                rect m2 [expr {$xs - 0.3}] [expr {$yc - $hw}] [expr {$xs + 0.3}] [expr {$yc + $hw}]
            }
            stub_m2 $n0 [expr {$xc - $t}] $yc 0.6
            stub_m2 $n1 [expr {$xc + $t}] $yc 0.6
            set stub_x($name,a) [expr {$xc - $t}]
            set stub_x($name,b) [expr {$xc + $t}]
            set x_end [expr {$xc + $t + 0.6}]
            lappend tap_boxes [list [expr {$x - 1.8}] [expr {$x_end + 1.8}]]
            lappend placed [list $x_start $x_end p]
            set x $x_end
        }
    }
}
set x_mos_end $x

# ---- RANGE switch gate ----
# The inverter's output rangeb drives the shunt switch's gate.
stub_m2 rangeb $gate_x(XMsw) $gate_y(XMsw)

# ---- ties ----

# Merge neighbouring tap boxes of one kind into strips
proc merge {boxes} {
    set out {}
    foreach b [lsort -real -index 0 $boxes] {
        lassign $b a z
        if {[llength $out] && $a <= [lindex $out end 1] + 6.0} {
            lset out end 1 [expr {max([lindex $out end 1], $z)}]
        } else {
            lappend out [list $a $z]
        }
    }
    return $out
}

# Substrate ties: a ptap strip under each NMOS and resistor group, tied to vss
foreach b [merge $tap_boxes] {
    lassign $b a z
    set a [expr {$a + 0.4}]
    set z [expr {$z - 0.4}]
    rect psd $a [expr {$y_strip - 0.1}] $z [expr {$y_strip + 0.6}]
    rect m1 $a $y_strip $z [expr {$y_strip + 0.5}]
    rect psc [expr {$a + 0.2}] [expr {$y_strip + 0.15}] [expr {$z - 0.2}] [expr {$y_strip + 0.35}]
}
# Tie each strip to its rail between devices: mid-gap, or beside a change of well
set rail {p vss n vdd}
set before {-100 -100 x}
foreach next [concat $placed [list [list 1e6 1e6 x]]] {
    lassign $before a0 z0 w0
    lassign $next a1 z1 w1
    if {$w0 eq $w1} {
        stub_m1 [dict get $rail $w0] [expr {($z0 + $a1) / 2.0}] [expr {$y_strip + 0.25}]
    } else {
        if {$w0 ne "x"} {stub_m1 [dict get $rail $w0] [expr {$z0 + 0.9}] [expr {$y_strip + 0.25}]}
        if {$w1 ne "x"} {stub_m1 [dict get $rail $w1] [expr {$a1 - 0.9}] [expr {$y_strip + 0.25}]}
    }
    set before $next
}

# Well ties: an nwell over each PMOS group, an ntap strip along its foot, tied to vdd
set pgroups {}
foreach b $nwell_boxes {
    lassign $b a z top
    lappend pgroups [list $a $z $top]
}
set merged {}
foreach b [lsort -real -index 0 $pgroups] {
    lassign $b a z top
    if {[llength $merged] && $a <= [lindex $merged end 1] + 6.0} {
        lset merged end 1 [expr {max([lindex $merged end 1], $z)}]
        lset merged end 2 [expr {max([lindex $merged end 2], $top)}]
    } else {
        lappend merged [list $a $z $top]
    }
}
foreach b $merged {
    lassign $b a z top
    rect nwell [expr {$a - 0.2}] [expr {$y_strip - 0.4}] [expr {$z + 0.2}] $top
    foreach yt [list $y_strip [expr {$top - 1.1}]] {
        if {$yt > $y_strip && $top - $y_strip < 15} continue
        rect nsd [expr {$a + 0.3}] [expr {$yt - 0.1}] [expr {$z - 0.3}] [expr {$yt + 0.6}]
        rect m1 [expr {$a + 0.3}] $yt [expr {$z - 0.3}] [expr {$yt + 0.5}]
        rect nsc [expr {$a + 0.5}] [expr {$yt + 0.15}] [expr {$z - 0.5}] [expr {$yt + 0.35}]
    }
}

# ---- capacitor row ----

# Arrays of more than one unit stand two high; the stubs leave from the top row
set y_cap_top [expr {$y_channel_bottom - 1.0}]
set x $x_left
foreach {name gap side} $cap_row {
    set x [expr {$x + $gap}]
    lassign $nets_of($name) top bottom
    set w $width_of($name)
    set n $fingers($name)
    set pitch [expr {$w + 3.0}]
    set rows [expr {$n > 1 ? 2 : 1}]
    set cols [expr {($n + $rows - 1) / $rows}]
    set y0 [expr {$y_cap_top - 6.0 - $w / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set r [expr {$i % $rows}]
        set c [expr {$i / $rows}]
        set xc [expr {$x + 0.6 + $w / 2.0 + $c * $pitch}]
        set yc [expr {$y0 - $r * $pitch}]
        place cell_$name ${name}_[expr {$i + 1}] $xc $yc
        # Join the unit to its neighbours on the left and above, both plates
        if {$c > 0} {
            set xg [expr {$xc - $pitch / 2.0}]
            rect m5 [expr {$xg - 2.0}] [expr {$yc - 4.0}] [expr {$xg + 2.0}] [expr {$yc + 4.0}]
            rect m6 [expr {$xg - 2.5}] [expr {$yc - 4.0}] [expr {$xg + 2.5}] [expr {$yc + 4.0}]
        }
        if {$r > 0} {
            set yg [expr {$yc + $pitch / 2.0}]
            rect m5 [expr {$xc - 4.0}] [expr {$yg - 2.0}] [expr {$xc + 4.0}] [expr {$yg + 2.0}]
            rect m6 [expr {$xc - 4.0}] [expr {$yg - 2.5}] [expr {$xc + 4.0}] [expr {$yg + 2.5}]
        }
    }
    set x_first [expr {$x + 0.6 + $w / 2.0}]
    set x_last [expr {$x_first + ($cols - 1) * $pitch}]
    if {$side eq "bt"} {
        set xb [expr {$x_first - $w / 2.0 + 1.5}]
        set xt [expr {$x_last + $w / 2.0 - 3.0}]
    } else {
        set xt [expr {$x_first - $w / 2.0 + 3.0}]
        set xb [expr {$x_last + $w / 2.0 - 1.5}]
    }
    # Bottom plate: a metal5 stub
    stub_m5 $bottom $xb [expr {$y0 + $w / 2.0 - 0.5}]
    # Top plate: a TopMetal1 tab up to a metal5 island
    set yi [expr {$y0 + $w / 2.0 + 0.6 + 0.8}]
    rect m6 [expr {$xt - 1.1}] [expr {$y0 + $w / 2.0 - 2.0}] [expr {$xt + 1.1}] [expr {$yi + 2.2}]
    rect m5 [expr {$xt - 1.1}] $yi [expr {$xt + 1.1}] [expr {$yi + 2.2}]
    cut via5 $xt [expr {$yi + 1.1}] 1.4
    stub_m5 $top $xt [expr {$yi + 1.1}]
    set cap_stub($top) $xt
    set cap_stub($bottom) $xb
    set x_end [expr {$x + 1.2 + $w + ($cols - 1) * $pitch}]
    set x $x_end
}
set x_cap_end $x

# ---- decap block, at the right ----

# Three rows of units; under the end of the MOS row only the lower two.
# The vss units fill the bottom row from the left, the damping resistor follows them.
set x_decap [expr {$x_cap_end + 8.0}]
set y_decap_top 5.6
set unit_pitch 33.0
set cols 14
set slots {}
set count_plain 0
set count_damped 0
for {set c 0} {$c < $cols} {incr c} {
    set xc [expr {$x_decap + 15.6 + $c * $unit_pitch}]
    for {set r 0} {$r < 3} {incr r} {
        if {$r == 0 && $xc - 16.0 < $x_mos_end + 2.0} continue
        if {$r == 2 && $c < 10} {
            lappend slots [list xcdec [incr count_plain] $r $c]
        } elseif {!($r == 2 && $c == 10) && $count_damped < 24} {
            lappend slots [list xcdmp [incr count_damped] $r $c]
        }
    }
}
foreach s $slots {
    lassign $s name k r c
    set xc [expr {$x_decap + 15.6 + $c * $unit_pitch}]
    set yc [expr {$y_decap_top - 15.6 - $r * $unit_pitch}]
    place cell_$name ${name}_$k $xc $yc
    set slot($r,$c) $name
    set slotx($r,$c) $xc
    set sloty($r,$c) $yc
}
# Join top plates to every neighbour on TopMetal1 (all vdd)
foreach key [array names slot] {
    lassign [split $key ,] r c
    set xc $slotx($r,$c)
    set yc $sloty($r,$c)
    if {[info exists slot($r,[expr {$c + 1}])]} {
        rect m6 [expr {$xc + 14}] [expr {$yc - 5}] [expr {$xc + 19}] [expr {$yc + 5}]
    }
    if {[info exists slot([expr {$r + 1}],$c)]} {
        rect m6 [expr {$xc - 5}] [expr {$yc - 19}] [expr {$xc + 5}] [expr {$yc - 14}]
    }
    # Join bottom plates of one net on metal5
    if {[info exists slot($r,[expr {$c + 1}])] && $slot($r,[expr {$c + 1}]) eq $slot($r,$c)} {
        rect m5 [expr {$xc + 14}] [expr {$yc - 10}] [expr {$xc + 19}] [expr {$yc - 6}]
    }
    if {[info exists slot([expr {$r + 1}],$c)] && $slot([expr {$r + 1}],$c) eq $slot($r,$c)} {
        rect m5 [expr {$xc + 6}] [expr {$yc - 19}] [expr {$xc + 10}] [expr {$yc - 14}]
    }
}
# Damping resistor in the free slot below the last damped unit
set xr [expr {$slotx(1,10)}]
set yr [expr {$sloty(1,10) - $unit_pitch}]
place cell_xrdmp xrdmp $xr $yr 90
set t [expr {2.5 + 0.2}]
# Tie its left end to the vss bank, its right end up to the damped bank
rect m2 [expr {$xr - $t - 0.5}] [expr {$yr - 0.9}] [expr {$xr - $t + 0.5}] [expr {$yr + 0.9}]
rect m2 [expr {$xr + $t - 0.5}] [expr {$yr - 0.9}] [expr {$xr + $t + 0.5}] [expr {$yr + 0.9}]
foreach {xs} [list [expr {$xr - $t}] [expr {$xr + $t}]] {
    cut via2 $xs $yr 0.8
    cut via3 $xs $yr 0.8
    cut via4 $xs $yr 0.8
}
rect m5 [expr {$slotx(2,9) + 10}] [expr {$yr - 1.0}] [expr {$xr - $t + 0.4}] [expr {$yr + 1.0}]
rect m5 [expr {$xr + $t - 0.4}] [expr {$yr - 1.0}] [expr {$xr + $t + 1.5}] [expr {$yr + 1.0}]
rect m5 [expr {$xr + $t + 0.5}] [expr {$yr - 1.0}] [expr {$xr + $t + 1.5}] [expr {$sloty(1,10) - 12}]

# Feed the bank: vss track to the vss plates on metal5, vdd track to the top plates
set xf [expr {$x_decap - 3.0}]
rect m5 [expr {$xf - 1.0}] [expr {$sloty(2,0) - 4}] [expr {$xf + 1.0}] [expr {$track_y(vss) + 1.5}]
cut via4 $xf $track_y(vss) 1.6
rect m5 [expr {$xf - 1.0}] [expr {$sloty(2,0) - 4}] [expr {$slotx(2,0) - 10}] [expr {$sloty(2,0) + 4}]
reach vss $xf
set xv [expr {$x_decap - 6.5}]
cut via4 $xv $track_y(vdd) 1.6
rect m5 [expr {$xv - 1.0}] [expr {$track_y(vdd) - 1.0}] [expr {$xv + 1.0}] [expr {$track_y(vdd) + 1.0}]
cut via5 $xv $track_y(vdd) 1.6
rect m6 [expr {$xv - 1.2}] [expr {$track_y(vdd) - 1.2}] [expr {$slotx(1,0)}] [expr {$track_y(vdd) + 1.2}]
rect m6 [expr {$slotx(1,0) - 5}] [expr {$track_y(vdd) - 1.2}] [expr {$slotx(1,0) + 5}] [expr {$sloty(1,0)}]
reach vdd $xv

# ---- pins ----

set y_top [expr {$y_strip + 26.0}]
set x_edge 0.0
set banks {vdd 13.5 vss 10.0}
foreach {net side} $pins {
    set ty $track_y($net)
    if {[llength $side] == 2} {
        set xp $stub_x([lindex $side 0],[lindex $side 1])
        set side device
    }
    switch $side {
        left {
            set h [expr {$track_width($net) / 2.0}]
            reach $net [expr {$x_edge + 0.3}]
            box values ${x_edge}um [expr {$ty - $h}]um [expr {$x_edge + 1.0}]um [expr {$ty + $h}]um
            label $net w metal4
        }
        default {
            set h 0.3
            if {$side eq "cap"} {
                set xp $cap_stub($net)
            } elseif {$side eq "bank"} {
                set xp [expr {$x_decap - [dict get $banks $net]}]
                set h 1.5
            }
            if {$side ne "cap"} {
                cut via4 $xp $ty [expr {2 * $h}]
                reach $net $xp
            }
            rect m5 [expr {$xp - $h}] $ty [expr {$xp + $h}] $y_top
            box values [expr {$xp - $h}]um [expr {$y_top - 1.0}]um [expr {$xp + $h}]um ${y_top}um
            label $net n metal5
        }
    }
    port make
}

# ---- tracks ----

foreach line [split [string trim $tracks] \n] {
    set width [lindex $line 0]
    foreach net [lrange $line 1 end] {
        if {![info exists span($net)]} continue
        lassign $span($net) a b
        set h [expr {$width / 2.0}]
        rect m4 [expr {$a - 0.3}] [expr {$track_y($net) - $h}] [expr {$b + 0.3}] [expr {$track_y($net) + $h}]
    }
}

# ---- write ----

select top cell
puts "jonra_core bbox [box values]"
gds write jonra_core
quit -noprompt
