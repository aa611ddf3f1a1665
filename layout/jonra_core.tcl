# JONRA core layout
#
# One cell, drawn with the kit's device generators: `make layout` runs this script in Magic and
# writes build/gds/jonra_core.gds. Floorplan, bottom up, on a grid of 33 um slots (columns c0 to
# c10, rows D3 D2 D1 L M U), each slot one 30 um cap_cmim unit:
#   D3 D2 D1   the decap bank, all 34 units damped (xcdmp): top plates on vdd, bottom plates on dmp,
#              which meets vss only through the damping resistor; the bank's last unit is L c10
#   L          the bias capacitors, the damping resistor, and the bias NMOS row
#   M          the input and output capacitors, and the bias PMOS row
#   U          the RF capacitors, each under the devices it serves
#   RF line    the devices in signal order: rfin enters at the left edge, rfout leaves at the right,
#              the inductor and feedback pins sit on the top edge above their devices; Cex at the
#              left end, beside M1's source and gate
# Each RF net is a direct wire: Metal4 in the lane between row U and the RF line or inside the line,
# Metal5 up to a pin. vss and vdd run as Metal3 buses along each row of devices and meet two straps
# in column c8: vdd's lands on the bank's top plates, vss's stops short of the bank (its bottom
# plates are dmp), and every vss part reaches it by a bus, the damping resistor by a Metal5 link.
# vssrf, Ls's own ground, is Ccas's bottom plate alone, on one Metal5 wire to its pin beside ls,
# with no substrate tie, so that extraction keeps it apart from vss. The bias nets alone share
# bars, between the two bias rows.

# Sizes: one line a device, as in the schematic: name, kind, w, l, fingers or units, nets.
# MOS nets d g s; the bulk is the row's tap. cap_cmim nets top bottom. Resistor nets a b, a on the
# left as drawn. XCex is drawn for any square from 8 to 14 um: its size is its line alone.
set devices {
    XMN0C  nmos  50     1     5   {iref iref na}
    XMN0   nmos  50     1     5   {na na vss}
    XMP0   pmos  40     0.5   2   {pm pm vdd}
    XMNC   nmos  10     1     1   {pm iref pn}
    XMN1   nmos  10     1     1   {pn na vss}
    XMR4   pmos  2.1    0.2   1   {vb2 vb2 vdd}
    XMN2   nmos  50     1     5   {vb2 na vss}
    XC4    cap   30     30    1   {vdd vb2}
    XMP1   pmos  440    0.5   22  {nr1 pm vdd}
    XMR1   nmos  10     0.13  1   {nr2 nr1 vss}
    XMR2   nmos  10     0.13  1   {nr1 vcas nr2}
    XR1    rppd  0.5    19.5  1   {vg1 nr1}
    XC1    cap   20     20    1   {nr1 vss}
    XMP2   pmos  200    0.5   10  {vb3 pm vdd}
    XMR6   nmos  2.37   0.2   1   {vb3 vb3 vss}
    XC6    cap   30     30    1   {vb3 vss}
    XRC    rppd  0.5    11.2  1   {vdd vcas}
    XMN3   nmos  25     1     5   {vcas na vss}
    XRG    rppd  0.5    9     1   {vdd vg3}
    XMN4   nmos  25     1     5   {vg3 na vss}
    XC5    cap   20     20    1   {vg3 vss}
    XCin   cap   27.5   27.5  4   {vg1 rfin}
    XM1    nmos  420    0.13  42  {lm_d vg1 ls}
    XM2    nmos  180    0.13  18  {ld vcas lm_s}
    XCex   cap   8      8     1   {vg1 ls}
    XCcas  cap   30     30    1   {vcas vssrf}
    XCc1   cap   11.5   11.5  1   {in2 ld}
    XRfb   rppd  0.5    3.25  1   {ld fb1}
    XCfb   cap   30     30    1   {vg1 fb1}
    XRby   rppd  0.5    1.5   1   {fb1 sb1}
    XMby   pmos  10     0.13  1   {sb1 rangeq ld}
    XRld   rppd  3      1     1   {sl1 ld}
    XMld   pmos  50     0.13  5   {sl1 rangeq vdd}
    XM3    nmos  44     0.13  4   {out2 in2 vss}
    XM4    pmos  110    0.2   11  {out2 vb2 vdd}
    XRf    rppd  0.5    9.1   1   {out2 fb}
    XRsh   rsil  0.5    5     1   {out2 sh1}
    XCsh1  cap   15     15    1   {sh1 sh2}
    XMsw   nmos  60     0.13  6   {sh2 rangeb vss}
    XMpu   pmos  0.15   10    1   {range vss vdd}
    XMi1   pmos  4      0.13  1   {rangeb range vdd}
    XMi2   nmos  2      0.13  1   {rangeb range vss}
    XMi3   pmos  4      0.13  1   {rangeq rangeb vdd}
    XMi4   nmos  2      0.13  1   {rangeq rangeb vss}
    XCc2   cap   27.6   27.6  1   {g5 out2}
    XRg5   rppd  0.5    20    1   {vg3 g5}
    XRst   rppd  2      0.65  1   {g5 g5m}
    XM5    nmos  90     0.13  9   {vdd g5m s5}
    XM6    nmos  105    0.2   7   {s5 vb3 vss}
    XRout  rppd  1      1.3   1   {rfout vss}
    XCout  cap   27.5   27.5  4   {s5 rfout}
    xcdmp  cap   30     30    34  {vdd dmp}
    xrdmp  rsil  10     5     1   {dmp vss}
}

# The mirrors are drawn as units: NAME/k is unit k of NAME, of the fingers given here (one where
# not listed), dummyK/NAME a unit of NAME tied off. Interleaved about a common centre.
set unit_fingers {XMP1 2 XMP2 2 XMP0 2}

# Rows of devices, left to right: name, gap before it (um), and where drain and source leave the
# device: ds = drain left, source right; sd = the other way; dd = both on the left, the source
# nearer the device
# RF line: the first gap is Cex's slot; the gap after M1's group keeps M2's over Ccas and has room
# for vssrf's wire; R1 sits over Cfb, whose top plate is its vg1 end. Stage 1's switches follow Rfb:
# Rby against Rfb's fb1 end, then Mby and Mld in one well, then Rld against Cc1, so that each new
# branch is a metal2 link and a short rise to ld. The gap before M3 keeps stage 2 over Csh1 and the
# out2 drop at Cc2's corner; the gap before Rg5 keeps the buffer beside Cout and at the x that the
# fixed risers of vg3 and vb3 are drawn for. The logic sits past the buffer, clear of every RF net
set rf_line {
    dummy1/XM1 15.5 ds  XM1 4.6 dd  dummy2/XM1 1.0 ds  XMR1 1.0 ds  dummy3/XM1 1.0 ds
    dummy1/XM2 14.84 ds  XMR2 1.0 ds  dummy2/XM2 1.0 ds  XM2 1.0 sd  XR1 2.5 ds  XRfb 2 ds
    XRby 2 ds  XMby 2 ds  XMld 2 sd  XRld 2 ds  XCc1 1.5 ds  XM3 16.35 sd  XM4 2 ds  XRf 2 ds
    XRsh 2 ds  XMsw 2 ds  XRg5 14.3 ds  XRst 2 ds  XM5 2 ds  XM6 2 ds  XMi4 12 ds  XMi2 3 ds
    XMi1 3 ds  XMi3 3 ds  XMpu 3 ds  XRout 7.78 ds
}
set bias_n {
    dummy1/XMN0 0 ds  XMN0/1 1.2 ds  XMN2/1 1.2 ds  XMN2/2 1.2 ds  XMN0/2 1.2 ds  XMN0/3 1.2 ds
    XMN1/1 1.2 ds  XMN2/3 1.2 ds  XMN2/4 1.2 ds  XMN0/4 1.2 ds  XMN0/5 1.2 ds  XMN2/5 1.2 ds
    dummy2/XMN0 1.2 ds
    dummy1/XMN3 3 ds  XMN3/1 1.2 ds  XMN4/1 1.2 ds  XMN4/2 1.2 ds  XMN3/2 1.2 ds  XMN3/3 1.2 ds
    XMN4/3 1.2 ds  XMN4/4 1.2 ds  XMN3/4 1.2 ds  XMN3/5 1.2 ds  XMN4/5 1.2 ds  dummy2/XMN3 1.2 ds
    XMN0C 3 ds  XMNC 3 ds  XMR6 3 ds
}
set bias_p {
    XRC 0 ds  XRG 3 ds  XMR4 5 ds
    dummy1/XMP1 4 ds  XMP1/1 1.2 ds  XMP2/1 1.2 ds  XMP1/2 1.2 ds  XMP1/3 1.2 ds  XMP2/2 1.2 ds
    XMP1/4 1.2 ds  XMP1/5 1.2 ds  XMP1/6 1.2 ds  XMP0/1 1.2 ds  XMP1/7 1.2 ds  XMP1/8 1.2 ds
    XMP2/3 1.2 ds  XMP1/9 1.2 ds  XMP1/10 1.2 ds  XMP2/4 1.2 ds  XMP1/11 1.2 ds  XMP2/5 1.2 ds
    dummy2/XMP1 1.2 ds
}
# The bias nets' bars between the two bias rows, bottom up
set bias_bars {iref na pn vb2 vcas vg3 vb3 nr1 pm}

# ---- grid (um) ----

set P 33.0
proc colx {c} {expr {1.0 + $::P * $c + $::P / 2.0}}
set rowy {D3 17.5 D2 50.5 D1 83.5 L 116.5 M 149.5 U 182.5}
proc rowc {r} {dict get $::rowy $r}

# ---- drawing helpers ----

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc cut {layer x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack vias from metal level a up to level b at x y (levels 1 to 5 are Metal1 to Metal5, 6 is TopMetal1)
proc up {x y a b {size 0.4}} {
    for {set k $a} {$k < $b} {incr k} {
        set s [expr {$k == 5 ? max($size, 1.4) : $size}]
        cut via$k $x $y $s
    }
}

# A wire through the points x0 y0 x1 y1 ..., each leg horizontal or vertical
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}
# The same through every second point of a list: wire with a list
proc wirel {layer width pts} {wire $layer $width {*}$pts}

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

proc labelx {cell name} {
    load $cell -silent
    findlabel $name
    set b [box values]
    return [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
}

proc place {cell inst x y {orient 0}} {
    load jonra_core -silent
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify [string map {/ _} $inst]
}

# A terminal: T(NAME.t) is {x y level}; xy NAME.t gives x y
proc xy {term} {lrange $::T($term) 0 1}
proc tx {term} {lindex $::T($term) 0}
proc ty {term} {lindex $::T($term) 1}

# ---- generated cells ----

proc mos_cell {key gen wf l n} {
    global first_strip pitch_of finger_width fingers cell_of
    set wf [expr {round($wf * 100.0) / 100.0}]
    if {$wf >= 5} {set share 40} else {set share 30}
    set params [list w $wf l $l nf $n guard 0 conn_gates 1 viasrc +$share viadrn -$share]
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
        nmos - pmos {mos_cell $name $gen [expr {$w / double($n)}] $l $n}
        cap {makecell $gen cell_$name [list w $w l $l]}
        rppd - rsil {
            makecell $gen cell_$name [list w $w l $l guard 0 bar 0]
            load cell_$name -silent
            findlabel R1
            set high_end($name) [expr {[lindex [box values] 1] > 0}]
        }
    }
}

# Units and dummies of the mirrors and of M1's and M2's replicas
foreach {key gap exits} [concat $rf_line $bias_n $bias_p] {
    if {[string first / $key] < 0} continue
    lassign [split $key /] head tail
    set dummy [string match dummy* $head]
    set base [expr {$dummy ? $tail : $head}]
    set kind $kind_of($base)
    set kind_of($key) $kind
    if {$dummy} {
        set rail [expr {$kind eq "pmos" ? "vdd" : "vss"}]
        set nets_of($key) [list $rail $rail $rail]
    } else {
        set nets_of($key) $nets_of($base)
    }
    set nu [expr {[dict exists $unit_fingers $base] && !$dummy ? [dict get $unit_fingers $base] : 1}]
    set ukey $base/unit$nu
    if {![info exists cell_of($ukey)]} {
        set wf [expr {$width_of($base) / double($fingers($base))}]
        mos_cell $ukey [dict get $generator $kind] $wf $length_of($base) $nu
    }
    foreach v {first_strip pitch_of finger_width fingers cell_of} {
        set ${v}($key) [set ${v}($ukey)]
    }
}

load jonra_core -silent

# ---- a row of devices ----
#
# Places the devices left to right from x, their gates' tap strip at y_strip; records each
# terminal in T; ties sources and drains on vss or vdd to the row's buses (Metal3, at the y given);
# draws the substrate strip under NMOS and resistors and the well over PMOS.

set taps {}
proc row {entries x y_strip buses} {
    global kind_of nets_of finger_width fingers pitch_of first_strip cell_of width_of length_of T taps high_end
    set y_base [expr {$y_strip + 0.6}]
    foreach {name gap exits} $entries {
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
                # the exits take 1.8 um on the left for each terminal that leaves there
                set left [expr {$exits eq "ds" || $exits eq "sd" ? 1 : 2}]
                set first [expr {$x + 0.4 + 0.9 * $left + ($left - 1) * 0.9}]
                set x0 [expr {$first - $first_strip($name)}]
                set last [expr {$first + $n * $pitch}]
                place $cell_of($name) $name $x0 $yc
                if {$wf < 0.5} {
                    # long weak device: metal1 ends, gate on the bottom poly contact
                    set ygate [expr {$yc - 0.305}]
                    rect m1 [expr {$first - 1.1}] [expr {$yc - 0.08}] [expr {$first - 0.05}] [expr {$yc + 0.08}]
                    rect m1 [expr {$last + 0.05}] [expr {$yc - 0.08}] [expr {$last + 1.1}] [expr {$yc + 0.08}]
                    cut via1 [expr {$first - 0.9}] $yc
                    cut via1 [expr {$last + 0.9}] $yc
                    set T($name.d) [list [expr {$first - 0.9}] $yc 2]
                    set T($name.s) [list [expr {$last + 0.9}] $yc 2]
                    set xg [expr {($first + $last) / 2.0}]
                    rect m1 [expr {$xg - 0.2}] [expr {$yc - 0.8}] [expr {$xg + 0.2}] [expr {$yc - 0.3}]
                    cut via1 $xg [expr {$yc - 0.6}]
                    set T($name.g) [list $xg [expr {$yc - 0.6}] 2]
                } else {
                    set c [expr {$wf - 0.14}]
                    if {$wf >= 5} {set share 0.4} else {set share 0.3}
                    set pbot [expr {$wf / 2.0 - 0.235 - $share * $c}]
                    if {$n == 1} {set ptop [expr {$wf / 2.0 - 0.1}]} else {set ptop [expr {$wf / 2.0 - 0.15}]}
                    set ygate [expr {$yc - $wf / 2.0 - 0.22}]
                    set yd [expr {$yc + ($pbot + $ptop) / 2.0}]
                    set ys [expr {$yc - ($pbot + $ptop) / 2.0}]
                    # drains joined on metal2 above the middle, sources below, each out at its end
                    switch $exits {
                        ds {set xd [expr {$first - 0.9}]; set xs [expr {$last + 0.9}]}
                        sd {set xd [expr {$last + 0.9}]; set xs [expr {$first - 0.9}]}
                        dd {set xd [expr {$first - 2.7}]; set xs [expr {$first - 0.9}]}
                    }
                    rect m2 [expr {min($xd - 0.2, $first - 0.1)}] [expr {$yc + $pbot}] [expr {max($xd + 0.2, $last + 0.1)}] [expr {$yc + $ptop}]
                    rect m2 [expr {min($xs - 0.2, $first - 0.1)}] [expr {$yc - $ptop}] [expr {max($xs + 0.2, $last + 0.1)}] [expr {$yc - $pbot}]
                    # each terminal with the stretch of its metal2 bar that a stub may leave from
                    set T($name.d) [list $xd $yd 2 [expr {min($xd, $first + 0.2)}] [expr {max($xd, $last - 0.2)}]]
                    set T($name.s) [list $xs $ys 2 [expr {min($xs, $first + 0.2)}] [expr {max($xs, $last - 0.2)}]]
                    set xg [expr {($first + $last) / 2.0}]
                    if {$n == 1} {
                        # one finger: gate tabs on metal1 below and above
                        rect m1 [expr {$xg - 0.255}] [expr {$ygate - 0.45}] [expr {$xg + 0.255}] [expr {$ygate + 0.08}]
                        rect m1 [expr {$xg - 0.255}] [expr {$yc + $wf / 2.0 + 0.14}] [expr {$xg + 0.255}] [expr {$yc + $wf / 2.0 + 0.34}]
                        cut via1 $xg [expr {$ygate - 0.25}]
                    } else {
                        rect m2 $first [expr {$ygate - 0.45}] $last $ygate
                        # wide device: its top gate contacts strapped to the bottom ones at both ends
                        if {$n >= 20} {
                            set ytop [expr {$yc + $wf / 2.0 + 0.22}]
                            rect m2 $first $ytop $last [expr {$ytop + 0.45}]
                            foreach xe [list [expr {$first + 0.4}] [expr {$last - 0.4}]] {
                                cut via2 $xe [expr {$ytop + 0.25}]
                                cut via2 $xe [expr {$ygate - 0.25}]
                                rect m3 [expr {$xe - 0.2}] [expr {$ygate - 0.45}] [expr {$xe + 0.2}] [expr {$ytop + 0.45}]
                            }
                        }
                    }
                    if {$n == 1} {
                        set T($name.g) [list $xg [expr {$ygate - 0.25}] 2]
                    } else {
                        set T($name.g) [list $xg [expr {$ygate - 0.25}] 2 [expr {$first + 0.3}] [expr {$last - 0.3}]]
                    }
                }
                set x_end [expr {$last + 1.3}]
                if {$exits eq "sd" || $exits eq "ds"} {set x_end [expr {max($x_end, $last + 1.3)}]}
                lappend taps [list [expr {$x - 1.8}] [expr {$x_end + 1.8}] $y_strip [expr {$kind eq "pmos" ? "n" : "p"}] \
                    [expr {$yc + $wf / 2.0 + 2.2}]]
            }
            rppd - rsil {
                set l $length_of($name)
                set xc [expr {$x + 0.4 + $l / 2.0 + 0.6}]
                set yc [expr {$y_base + max(1.6, $width_of($name) / 2.0 + 1.2)}]
                # turned so that the first terminal (label R1) lies on the left: Magic turns clockwise
                place cell_$name $name $xc $yc [expr {$high_end($name) ? 270 : 90}]
                set t [expr {$l / 2.0 + ($kind eq "rsil" ? 0.2 : 0.24)}]
                set hw [expr {$width_of($name) / 2.0 + 0.3}]
                foreach xe [list [expr {$xc - $t}] [expr {$xc + $t}]] {
                    rect m2 [expr {$xe - 0.3}] [expr {$yc - $hw}] [expr {$xe + 0.3}] [expr {$yc + $hw}]
                }
                set T($name.a) [list [expr {$xc - $t}] $yc 2]
                set T($name.b) [list [expr {$xc + $t}] $yc 2]
                set x_end [expr {$xc + $t + 0.6}]
                lappend taps [list [expr {$x - 1.8}] [expr {$x_end + 1.8}] $y_strip p 0]
            }
            cap {
                # a single unit in the row, its centre on the row's devices
                set w $width_of($name)
                set xc [expr {$x + 0.6 + $w / 2.0}]
                set yc [expr {$y_base + 0.9 + $w / 2.0}]
                place cell_$name ${name}_1 $xc $yc
                set unit($name) [list $xc $yc $w]
                set ::capu($name,0,0) [list $xc $yc]
                set ::capgeom($name) [list $w 1 1]
                set x_end [expr {$xc + $w / 2.0 + 0.6}]
            }
        }
        # supplies straight to the row's buses
        set terms [expr {$kind in {nmos pmos} ? {d g s} : {a b}}]
        if {$kind ne "cap"} {
            foreach t $terms net [list $n0 $n1 $n2] {
                if {$t ne "" && [dict exists $buses $net]} {drop $buses $net {*}[xy $name.$t]}
            }
        }
        set x $x_end
    }
    return $x
}

# A drop from a metal2 point to a row's bus: Metal3, or Metal4 where it crosses the other bus
proc drop {buses net x y {from 2}} {
    set yb [dict get $buses $net]
    set between 0
    dict for {other yo} $buses {
        if {$other ne $net && $yo > min($y, $yb) && $yo < max($y, $yb)} {set between 1}
    }
    if {!$between} {
        up $x $y $from 3
        wire m3 0.4 $x $y $x $yb
    } else {
        up $x $y $from 4
        wire m4 0.4 $x $y $x $yb
        cut via3 $x $yb
    }
}

# Ties: a substrate strip under each NMOS and resistor group, an n-well with its strip over each
# PMOS group; neighbouring boxes of one kind merge. Each strip meets its bus through a Metal3 (vss)
# or Metal4 (vdd) drop at both ends.
# Two x positions for a strip's drops, near its ends, each clear of every terminal of the row
proc tie_xs {a z ys} {
    global T
    set taken {}
    foreach k [array names T] {
        lassign $T($k) x y
        if {abs($y - $ys) < 25} {lappend taken $x}
    }
    set out {}
    foreach start [list [expr {$a + 0.9}] [expr {$z - 0.9}]] dir {1 -1} {
        for {set x $start} {($x - $a) * ($z - $x) > 0} {set x [expr {$x + $dir * 0.35}]} {
            set free 1
            foreach t $taken {if {abs($t - $x) < 1.0} {set free 0; break}}
            if {$free} {
                # on a short strip both searches can end side by side: one drop is then enough
                if {![llength $out] || abs([lindex $out 0] - $x) >= 1.0} {lappend out $x}
                break
            }
        }
    }
    if {![llength $out]} {error "no room to tie the strip from $a to $z"}
    return $out
}

proc ties {buses} {
    global taps
    set groups {}
    foreach b [lsort -real -index 0 $taps] {
        lassign $b a z ys k top
        if {[llength $groups] && [lindex $groups end 3] eq $k && $a <= [lindex $groups end 1] + 6.0} {
            lset groups end 1 [expr {max([lindex $groups end 1], $z)}]
            lset groups end 4 [expr {max([lindex $groups end 4], $top)}]
        } else {
            lappend groups [list $a $z $ys $k $top]
        }
    }
    # keep p and n groups apart
    for {set i 1} {$i < [llength $groups]} {incr i} {
        set prev [lindex $groups [expr {$i - 1}]]
        set this [lindex $groups $i]
        if {[lindex $prev 3] ne [lindex $this 3] && [lindex $this 0] < [lindex $prev 1] + 1.0} {
            set mid [expr {([lindex $prev 1] + [lindex $this 0]) / 2.0}]
            lset groups [expr {$i - 1}] 1 [expr {$mid - 0.6}]
            lset groups $i 0 [expr {$mid + 0.6}]
        }
    }
    foreach g $groups {
        lassign $g a z ys k top
        if {$k eq "p"} {
            rect psd [expr {$a + 0.4}] [expr {$ys - 0.1}] [expr {$z - 0.4}] [expr {$ys + 0.6}]
            rect m1 [expr {$a + 0.4}] $ys [expr {$z - 0.4}] [expr {$ys + 0.5}]
            rect psc [expr {$a + 0.6}] [expr {$ys + 0.15}] [expr {$z - 0.6}] [expr {$ys + 0.35}]
            foreach xt [tie_xs $a $z $ys] {
                drop $buses vss $xt [expr {$ys + 0.25}] 1
            }
        } else {
            rect nwell [expr {$a - 0.2}] [expr {$ys - 0.4}] [expr {$z + 0.2}] $top
            # a well tie along the foot, and along the top of a well taller than 15 um
            foreach yt [list $ys [expr {$top - 1.1}]] {
                if {$yt > $ys && $top - $ys < 15} continue
                rect nsd [expr {$a + 0.3}] [expr {$yt - 0.1}] [expr {$z - 0.3}] [expr {$yt + 0.6}]
                rect m1 [expr {$a + 0.3}] $yt [expr {$z - 0.3}] [expr {$yt + 0.5}]
                rect nsc [expr {$a + 0.5}] [expr {$yt + 0.15}] [expr {$z - 0.5}] [expr {$yt + 0.35}]
                foreach xt [tie_xs $a $z $ys] {
                    drop $buses vdd $xt [expr {$yt + 0.25}] 1
                }
            }
        }
    }
    set taps {}
}

# ---- capacitor arrays ----
#
# NAME at centre xc yc, cols x rows units at a pitch of w + 3 um (or the slot pitch), both plates
# joined to their neighbours: bottom plates on Metal5, top plates on TopMetal1.
proc caps {name xc yc cols rows {pitch 0} {first 1} {inst ""}} {
    global width_of capu capgeom
    set w $width_of($name)
    if {$pitch == 0} {set pitch [expr {$w + 3.0}]}
    if {$inst eq ""} {set inst $name}
    set k $first
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$xc + ($c - ($cols - 1) / 2.0) * $pitch}]
            set y [expr {$yc - ($r - ($rows - 1) / 2.0) * $pitch}]
            place cell_$name ${inst}_$k $x $y
            set capu($inst,$r,$c) [list $x $y]
            if {$c > 0} {
                set xg [expr {$x - $pitch / 2.0}]
                set reach [expr {($pitch - $w) / 2.0 + 0.6}]
                rect m5 [expr {$xg - $reach}] [expr {$y - 4.0}] [expr {$xg + $reach}] [expr {$y + 4.0}]
                rect m6 [expr {$xg - $reach - 0.5}] [expr {$y - 4.0}] [expr {$xg + $reach + 0.5}] [expr {$y + 4.0}]
            }
            if {$r > 0} {
                set yg [expr {$y + $pitch / 2.0}]
                set reach [expr {($pitch - $w) / 2.0 + 0.6}]
                rect m5 [expr {$x - 4.0}] [expr {$yg - $reach}] [expr {$x + 4.0}] [expr {$yg + $reach}]
                rect m6 [expr {$x - 4.0}] [expr {$yg - $reach - 0.5}] [expr {$x + 4.0}] [expr {$yg + $reach + 0.5}]
            }
            incr k
        }
    }
    set capgeom($inst) [list $w $rows $cols]
}

# A plate's landing on Metal4, off unit r c of a capacitor, on its side (n s e w), at an offset
# along that side from the unit's centre. The bottom plate reaches out on Metal5; the top plate
# reaches out on TopMetal1 to a Metal5 island. Returns the Metal4 point.
proc plate {inst r c which side {offset 0} {reach 2.0}} {
    global capu capgeom
    lassign $capu($inst,$r,$c) x y
    set w [lindex $capgeom($inst) 0]
    set e [expr {$w / 2.0 + 0.6}]
    switch $side {
        n {set dx 0; set dy 1}
        s {set dx 0; set dy -1}
        e {set dx 1; set dy 0}
        w {set dx -1; set dy 0}
    }
    # a point along the side, and the normal out of it
    set px [expr {$x + $dx * $e + ($dx == 0 ? $offset : 0)}]
    set py [expr {$y + $dy * $e + ($dy == 0 ? $offset : 0)}]
    if {$which eq "bottom"} {
        set qx [expr {$px + $dx * ($reach + 0.6)}]
        set qy [expr {$py + $dy * ($reach + 0.6)}]
        wire m5 1.2 [expr {$px - $dx * 0.6}] [expr {$py - $dy * 0.6}] $qx $qy
        cut via4 $qx $qy 0.8
        return [list $qx $qy]
    }
    # top plate: TopMetal1 from inside the plate to an island 0.8 um clear of the bottom plate
    set ix [expr {$px + $dx * (0.8 + 1.5)}]
    set iy [expr {$py + $dy * (0.8 + 1.5)}]
    wire m6 2.2 [expr {$px - $dx * 2.0}] [expr {$py - $dy * 2.0}] $ix $iy
    set qx [expr {$ix + $dx * ($reach + 1.0)}]
    set qy [expr {$iy + $dy * ($reach + 1.0)}]
    wire m5 2.2 $ix $iy $ix $iy
    wire m5 0.8 $ix $iy $qx $qy
    cut via5 $ix $iy 1.4
    cut via4 $qx $qy 0.8
    return [list $qx $qy]
}

# ================= floorplan =================

# ---- decap bank: rows D1 to D3 and L c10, one damped bank (xcdmp) ----
set k 1
foreach r {D1 D2 D3} {
    for {set c 0} {$c < 11} {incr c} {
        caps xcdmp [colx $c] [rowc $r] 1 1 0 $k xcdmp_$k
        set slot($r,$c) xcdmp_$k
        incr k
    }
}
caps xcdmp [colx 10] [rowc L] 1 1 0 $k xcdmp_$k
set slot(L,10) xcdmp_$k
# join the bank: top plates (vdd) and bottom plates (dmp) each to every neighbour
set order {L D1 D2 D3}
foreach key [array names slot] {
    lassign [split $key ,] r c
    set x [colx $c]
    set y [rowc $r]
    set right "$r,[expr {$c + 1}]"
    set below "[lindex $order [expr {[lsearch $order $r] + 1}]],$c"
    foreach {nb horiz} [list $right 1 $below 0] {
        if {![info exists slot($nb)]} continue
        if {$horiz} {
            rect m6 [expr {$x + 14}] [expr {$y - 5}] [expr {$x + 19}] [expr {$y + 5}]
            rect m5 [expr {$x + 14}] [expr {$y - 10}] [expr {$x + 19}] [expr {$y - 6}]
        } else {
            rect m6 [expr {$x - 5}] [expr {$y - 19}] [expr {$x + 5}] [expr {$y - 14}]
            rect m5 [expr {$x + 6}] [expr {$y - 19}] [expr {$x + 10}] [expr {$y - 14}]
        }
    }
}
# the damping resistor in slot L c9: its right end to the bank's unit in L c10; its left end goes
# to the vss strap (below, with the buses)
set xr [colx 9]
set yr [rowc L]
place cell_xrdmp xrdmp $xr $yr 90
set t 2.7
foreach xe [list [expr {$xr - $t}] [expr {$xr + $t}]] {
    rect m2 [expr {$xe - 0.5}] [expr {$yr - 5.4}] [expr {$xe + 0.5}] [expr {$yr + 5.4}]
    up $xe $yr 2 5 0.8
}
rect m5 [expr {$xr + $t - 0.6}] [expr {$yr - 1.0}] [expr {[colx 10] - 14}] [expr {$yr + 1.0}]

# ---- bias capacitors in row L, c0 to c3: C4 (vdd over vb2), C6, C1, C5 (over vss) ----
caps XC4 [colx 0] [rowc L] 1 1
caps XC6 [colx 1] [rowc L] 1 1
caps XC1 [colx 2] [rowc L] 1 1
caps XC5 [colx 3] [rowc L] 1 1
# C4's top plate to the bank's top plates below. The others' bottom plates go to the bias NMOS
# row's vss bus, drawn on west under C1 and C5: C6's from its east side (the bus would pass under
# its plate), C1's and C5's from their south sides, just over the bus
rect m6 [expr {[colx 0] - 5}] [expr {[rowc L] - 19}] [expr {[colx 0] + 5}] [expr {[rowc L] - 14}]
set y_nvss 105.0
lassign [plate XC6 0 0 bottom e [expr {$y_nvss - [rowc L]}] 0.8] x_nvss y
cut via3 $x_nvss $y
foreach name {XC1 XC5} {
    set w [lindex $capgeom($name) 0]
    lassign [plate $name 0 0 bottom s 6 [expr {[rowc L] - $w / 2.0 - 0.6 - 0.6 - $y_nvss}]] x y
    cut via3 $x $y
}

# ---- RF capacitors ----
caps XCin [expr {([colx 0] + [colx 1]) / 2.0}] [expr {([rowc U] + [rowc M]) / 2.0}] 2 2 33.0
caps XCcas [colx 2] [rowc U] 1 1
caps XCfb [colx 3] [rowc U] 1 1
# Csh1 under Rsh and Msw, its top edge at the slot's so that both drops stay short; clear of
# Cc2 and of vb2's riser
caps XCsh1 [expr {[colx 6] + 4.5}] [expr {[rowc U] + 4.0}] 1 1
caps XCc2 [colx 7] [rowc U] 1 1
caps XCout [expr {([colx 9] + [colx 10]) / 2.0}] [expr {([rowc U] + [rowc M]) / 2.0}] 2 2 33.0

# ---- rows of devices ----
# RF line: vss bus under it (Metal3, beside the lane), vdd bus over it
set y_lane [expr {[rowc U] + 15.6}]
set rf_strip [expr {$y_lane + 6.4}]
set rf_buses [list vss [expr {$y_lane + 5.2}] vdd [expr {$rf_strip + 16.0}]]
set y_top [expr {$rf_strip + 17.6}]
set x_rf_end [row $rf_line 4.0 $rf_strip $rf_buses]
ties $rf_buses
# bias rows: NMOS with its vss bus under it, PMOS and the bias resistors with vdd and vss over it
set n_buses [list vss $y_nvss]
set x_n_end [row $bias_n 135.0 108.5 $n_buses]
ties $n_buses
set p_buses {vdd 162.3 vss 164.6}
set x_p_end [row $bias_p 70.0 137.0 $p_buses]
ties $p_buses

# M1's substrate ring: the row's strip below, and sides and top round M1 with its replica and dummies
set ring_a [expr {[tx dummy1/XM1.d] - 1.8}]
set ring_z [expr {[tx dummy3/XM1.s] + 1.5}]
foreach {x0 y0 x1 y1} [list $ring_a $rf_strip [expr {$ring_a + 0.7}] [expr {$rf_strip + 13.7}] \
        [expr {$ring_z - 0.7}] $rf_strip $ring_z [expr {$rf_strip + 13.7}] \
        $ring_a [expr {$rf_strip + 13.0}] $ring_z [expr {$rf_strip + 13.7}]] {
    rect psd $x0 [expr {$y0 - 0.1}] $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
}
# Cex in its slot left of the ring, its centre fixed: a 14 um unit still clears the left edge, the
# ring and the lane, and an 8 um one still meets M1's source wire
caps XCex 9.0 [expr {$rf_strip + 7.0}] 1 1

# ---- supply buses and their straps (column c8) ----
set x_vss 280.0
set x_vdd 284.5
dict with rf_buses {
    wire m3 1.6 2.0 $vss [expr {$x_rf_end + 1.0}] $vss
    wire m3 1.6 2.0 $vdd [expr {$x_rf_end + 1.0}] $vdd
}
wire m3 1.6 $x_nvss $y_nvss [expr {$x_n_end + 1.0}] $y_nvss
wire m3 1.6 68.0 162.3 [expr {$x_vdd + 1.0}] 162.3
wire m3 1.2 68.0 164.6 [expr {$x_vss + 1.0}] 164.6
# the vss strap starts above the bank, clear of its bottom plates; the vdd strap lands on its top plates
wire m5 4.0 $x_vss 103.0 $x_vss $y_top
wire m6 4.0 $x_vdd 97.0 $x_vdd $y_top
# the damping resistor's vss end west on Metal5 to the vss strap, under the vdd strap
rect m5 $x_vss [expr {$yr - 1.0}] [expr {$xr - $t + 0.6}] [expr {$yr + 1.0}]
# each strap meets a bus through a stack at a point of the strap clear of every terminal's drop
proc free_x {lo hi y} {
    global T
    for {set x $lo} {$x <= $hi} {set x [expr {$x + 0.1}]} {
        set free 1
        foreach k [array names T] {
            lassign $T($k) xt yt
            if {abs($yt - $y) < 12 && abs($xt - $x) < 1.2} {set free 0; break}
        }
        if {$free} {return $x}
    }
    error "no room on the strap from $lo to $hi at $y"
}
foreach y [list [dict get $rf_buses vss] $y_nvss 164.6] {
    up [free_x [expr {$x_vss - 1.5}] [expr {$x_vss + 1.5}] $y] $y 3 5 1.0
}
foreach y [list [dict get $rf_buses vdd] 162.3] {
    up [free_x [expr {$x_vdd - 1.3}] [expr {$x_vdd + 1.3}] $y] $y 3 6 1.0
}

# ---- the bias nets' bars, and each bias terminal's stub to its bar ----
set y_bar 123.4
foreach net $bias_bars {
    set bar($net) $y_bar
    set y_bar [expr {$y_bar + 1.2}]
}
proc reach {net x} {
    global span
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) a b
    set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
set stubs {}
# A stub from a terminal to its net's bar; where another net's stub is in the way, it leaves from
# further along the terminal's bar
proc stub {net term} {
    global bar stubs T
    lassign $T($term) x0 y - lo hi
    if {$lo eq ""} {set lo $x0; set hi $x0}
    set y1 $bar($net)
    foreach k {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 8 -8 10 -10} {
        set x [expr {$x0 + 0.7 * $k}]
        if {$x < $lo - 1e-6 || $x > $hi + 1e-6} continue
        set free 1
        foreach b $stubs {
            lassign $b nb xb yb0 yb1
            if {$nb ne $net && abs($x - $xb) < 0.7 && min($y, $y1) < $yb1 + 0.3 && $yb0 < max($y, $y1) + 0.3} {set free 0; break}
        }
        if {$free} break
    }
    if {!$free} {error "no room for the stub of $term"}
    up $x $y 2 3
    wire m3 0.4 $x $y $x $bar($net)
    cut via3 $x $bar($net)
    reach $net $x
    lappend stubs [list $net $x [expr {min($y, $y1)}] [expr {max($y, $y1)}]]
}
foreach {name gap exits} [concat $bias_n $bias_p] {
    set terms [expr {$kind_of($name) in {nmos pmos} ? {d g s} : {a b}}]
    foreach t $terms net $nets_of($name) {
        if {[info exists bar($net)]} {stub $net $name.$t}
    }
}
# bias capacitors: C1 (nr1), C6 (vb3), C5 (vg3) from their top plates' sides, C4 (vb2) from its bottom plate
lassign [plate XC1 0 0 top n 0 [expr {$bar(nr1) - [rowc L] - 10.6 - 2.3 - 1.0}]] x y; reach nr1 $x
lassign [plate XC6 0 0 top e [expr {$bar(vb3) - [rowc L]}] 0] x y; reach vb3 $x
lassign [plate XC5 0 0 top e 8 0] x y
cut via3 $x $y
wire m3 0.4 $x $y $x $bar(vg3)
cut via3 $x $bar(vg3)
reach vg3 $x
lassign [plate XC4 0 0 bottom n 10 0.3] x y
cut via3 $x $y
wire m3 0.4 $x $y $x $bar(vb2)
cut via3 $x $bar(vb2)
reach vb2 $x
# iref leaves on its bar at the left edge
reach iref 0.5
box values 0.5um [expr {$bar(iref) - 0.2}]um 1.5um [expr {$bar(iref) + 0.2}]um
label iref w metal4
port make

# ---- RF wiring ----
# Lane levels: Metal4 A and B, Metal3 C and D, between the row U capacitors and the vss bus
set A [expr {$y_lane + 1.1}]
set B [expr {$y_lane + 3.1}]
set C [expr {$y_lane + 1.5}]
set D [expr {$y_lane + 3.5}]
set over [expr {$rf_strip + 12.8}]
# a device terminal down (or up) to a level on Metal4
proc m4to {term y} {
    lassign [xy $term] x y0
    up $x $y0 2 4
    wire m4 0.4 $x $y0 $x $y
}
# the same, then onto Metal3 at that level
proc m3at {term y} {
    m4to $term $y
    cut via3 [tx $term] $y
}
proc pin {net x y0 y1 {w 0.6}} {
    wire m5 $w $x $y0 $x $y1
    box values [expr {$x - $w / 2.0}]um [expr {$y1 - 0.6}]um [expr {$x + $w / 2.0}]um ${y1}um
    label $net n metal5
    port make
}

# vg1: M1's gate and the top plates of Cex, Cin and Cfb, on A, wider from Cex to M1's gate; R1
# straight down onto Cfb's top plate under it, where A lands too
m4to XM1.g $A
lassign [plate XCex 0 0 top s 0 0] x y
wire m4 0.8 $x $y $x $A [tx XM1.g] $A
lassign [plate XCfb 0 0 top n [expr {[tx XR1.a] - [colx 3]}] 0] xf yf
wire m4 0.4 [tx XM1.g] $A $xf $A $xf $yf
lassign [plate XCin 0 1 top n -8 0] x y
wire m4 0.4 $x $y $x $A
m4to XR1.a $yf

# nr1: MR1's gate, MR2's drain and R1 on D, and down to its bar between Cin and Ccas
foreach t {XMR1.g XMR2.d XR1.b} {m3at $t $D}
wire m3 0.4 [tx XMR1.g] $D [tx XR1.b] $D
set x_nr1 [expr {([colx 1] + 14.35 + [colx 2] - 15.6) / 2.0}]
wire m3 0.4 $x_nr1 $D $x_nr1 $bar(nr1)
cut via3 $x_nr1 $bar(nr1)
reach nr1 $x_nr1

# nr2: MR1's drain to MR2's source, over the devices
m4to XMR1.d $over
m4to XMR2.s $over
wire m4 0.4 [tx XMR1.d] $over [tx XMR2.s] $over

# vcas: MR2's and M2's gates to the top plate of Ccas under them on B; the bias feeds Ccas from below
m4to XMR2.g $B
m4to XM2.g $B
lassign [plate XCcas 0 0 top n 8 0] x y
wire m4 0.4 [tx XMR2.g] $B [tx XM2.g] $B
wire m4 0.4 $x $y $x $B
set yi [expr {[rowc U] - 15.6 - 2.3}]
lassign [plate XCcas 0 0 top s -8 [expr {$yi - 1.0 - $bar(vcas)}]] x y
reach vcas $x
# vssrf: Ccas's bottom plate straight up on Metal5, between M1's ring and M2's group, and along the
# top edge to its pin beside ls, where the off-core Ls returns
set x_rf [expr {($ring_z + [tx dummy1/XM2.d] - 1.8) / 2.0}]
set y_rf [expr {$y_top - 1.0}]
set x_rfpin [expr {[tx XM1.s] + 1.4}]
wire m5 2.0 $x_rf [expr {[rowc U] + $width_of(XCcas) / 2.0 + 1.0}] $x_rf $y_rf [expr {$x_rfpin + 1.0}] $y_rf
box values ${x_rfpin}um [expr {$y_top - 1.0}]um [expr {$x_rfpin + 1.6}]um ${y_top}um
label vssrf n metal5
port make

# fb1: Rfb's far end and Rby's near end joined on metal2, on A to the corner of Cfb's bottom plate
rect m2 [expr {[tx XRfb.b] - 0.3}] [expr {[ty XRfb.b] - 0.25}] [expr {[tx XRby.a] + 0.3}] [expr {[ty XRby.a] + 0.25}]
m4to XRfb.b $A
lassign [plate XCfb 0 0 bottom n 14 0] x y
wire m4 0.4 [tx XRfb.b] $A $x $A $x $y

# sb1: Rby's far end to Mby's drain, and sl1: Mld's drain to Rld, each a metal2 link beside the
# device, clear of its source bar and gate
foreach {r m} {XRby.b XMby.d XRld.a XMld.d} {
    rect m2 [expr {min([tx $r], [tx $m]) - 0.2}] [expr {[ty $r] - 0.25}] [expr {max([tx $r], [tx $m]) + 0.2}] [expr {[ty $r] + 0.25}]
    wire m2 0.4 [tx $m] [ty $r] [tx $m] [ty $m]
}

# ld: M2's drain, the bottom plate of Cc1, Rfb, Mby's source and Rld on Metal5, each of the three
# straight up to it; its pin over M2
up {*}[xy XM2.d] 2 5
lassign $capu(XCc1,0,0) xc yc
wire m5 0.8 [tx XM2.d] [ty XM2.d] [expr {$xc - 6.0}] [ty XM2.d]
foreach t {XRfb.a XMby.s XRld.b} {
    up {*}[xy $t] 2 5
    wire m5 0.6 [tx $t] [ty $t] [tx $t] [ty XM2.d]
}
pin ld [tx XM2.d] [ty XM2.d] $y_top

# M1's and M2's inductor pins
up {*}[xy XM1.d] 2 5
pin lm_d [tx XM1.d] [ty XM1.d] $y_top
up {*}[xy XM1.s] 2 5
pin ls [tx XM1.s] [ty XM1.s] $y_top 0.8
# ls to Cex's bottom plate, under lm_d's pin, which starts higher on M1's drain
lassign $capu(XCex,0,0) x y
wire m5 1.2 [expr {$x + $width_of(XCex) / 2.0 + 0.6}] [ty XM1.s] [tx XM1.s] [ty XM1.s]
up {*}[xy XM2.s] 2 5
pin lm_s [tx XM2.s] [ty XM2.s] $y_top

# in2: the top plate of Cc1 and M3's gate on C; its pin is Cc1's top plate, up to the edge
lassign [plate XCc1 0 0 top s 0 0] x y
wire m4 0.4 $x $y $x $C
cut via3 $x $C
m3at XM3.g $C
wire m3 0.4 $x $C [tx XM3.g] $C
wire m6 2.0 $xc [expr {$yc + 5.0}] $xc [expr {$y_top - 1.0}]
box values [expr {$xc - 1.0}]um [expr {$y_top - 1.0}]um [expr {$xc + 1.0}]um ${y_top}um
label in2 n metal6
port make

# vb2: from its bar straight up on Metal5 to M4's gate, through row U left of Csh1
set x_vb2 [tx XM4.g]
cut via4 $x_vb2 $bar(vb2) 0.8
reach vb2 $x_vb2
wire m5 0.6 $x_vb2 $bar(vb2) $x_vb2 [ty XM4.g]
up {*}[xy XM4.g] 2 5

# out2: M3's and M4's drains, Rf and Rsh over the devices, then down to the bottom plate of Cc2
foreach t {XM3.d XM4.d XRf.a XRsh.a} {m4to $t $over}
lassign [plate XCc2 0 0 bottom n -14 0] x y
wire m4 0.4 [tx XM3.d] $over $x $over $x $y

# fb: Rf's far end to its pin
up {*}[xy XRf.b] 2 5
pin fb [tx XRf.b] [ty XRf.b] $y_top

# sh1: Rsh straight down onto the top plate of Csh1 under it; sh2: Msw's drain straight down onto
# its bottom plate
lassign $capu(XCsh1,0,0) x1 y1
lassign [plate XCsh1 0 0 top n [expr {[tx XRsh.b] - $x1}] 0] x y
m4to XRsh.b $y
lassign [plate XCsh1 0 0 bottom n [expr {[tx XMsw.d] - $x1}] 0] x y
m4to XMsw.d $y

# rangeb on D: the first inverter's output to Msw's gate and the second inverter's gates
foreach t {XMsw.g XMi4.g XMi2.d XMi1.d XMi3.g} {m3at $t $D}
wire m3 0.4 [tx XMsw.g] $D [tx XMi3.g] $D
# rangeq: the second inverter's output to Mld's and Mby's gates; static, so on Metal4 along the top
# edge above the vdd bus, away from the RF nets, and down onto Mld's gate; Mby's gate joins it on C
set y_rq [expr {$y_top - 0.4}]
foreach t {XMi4.d XMi3.d} {m4to $t $y_rq}
m4to XMld.g $y_rq
wire m4 0.4 [tx XMld.g] $y_rq [tx XMi3.d] $y_rq
foreach t {XMby.g XMld.g} {m3at $t $C}
wire m3 0.4 [tx XMby.g] $C [tx XMld.g] $C
# range on C: the inverter's gates and the pull-up, and its pin
foreach t {XMi2.g XMi1.g XMpu.d} {m3at $t $C}
wire m3 0.4 [tx XMi2.g] $C [tx XMpu.d] $C
up {*}[xy XMpu.d] 4 5
pin range [tx XMpu.d] [ty XMpu.d] $y_top

# g5: the top plate of Cc2 to Rg5's near end on B, and on metal2 to Rst; g5m: Rst's far end on
# metal2 into M5's gate bar, under its source bar
m4to XRg5.b $B
lassign [plate XCc2 0 0 top n 12 0] x y
wire m4 0.4 $x $y $x $B [tx XRg5.b] $B
rect m2 [expr {[tx XRg5.b] - 0.3}] [expr {[ty XRg5.b] - 0.25}] [expr {[tx XRst.a] + 0.3}] [expr {[ty XRg5.b] + 0.25}]
rect m2 [expr {[tx XRst.b] - 0.3}] [expr {[ty XM5.g] - 0.2}] [lindex $T(XM5.g) 3] [expr {[ty XM5.g] + 0.25}]

# vg3: up from its bar on Metal5 beside Cc2, over to Rg5's far end
set x_vg3 [expr {[colx 7] + 16.5}]
cut via4 $x_vg3 $bar(vg3) 0.8
reach vg3 $x_vg3
wire m5 0.6 $x_vg3 $bar(vg3) $x_vg3 [ty XRg5.a] [tx XRg5.a] [ty XRg5.a]
up {*}[xy XRg5.a] 2 5

# s5: M5's source and M6's drain on A to the top plate of Cout
m4to XM5.s $A
m4to XM6.d $A
lassign [plate XCout 0 0 top n -12 0] x y
wire m4 0.4 [tx XM5.s] $A $x $A $x $y

# vb3: up from its bar on Metal5 beside the straps, over to M6's gate
set x_vb3 [expr {$x_vdd + 6.0}]
cut via4 $x_vb3 $bar(vb3) 0.8
reach vb3 $x_vb3
wire m5 0.6 $x_vb3 $bar(vb3) $x_vb3 [ty XM6.g] [tx XM6.g] [ty XM6.g]
up {*}[xy XM6.g] 2 5

# rfout: the bottom plate of Cout up to its pin, past Rout; rfin: the bottom plate of Cin out to the left edge
lassign [plate XCout 0 1 bottom n 6 0] x y
up {*}[xy XRout.a] 2 5
wire m5 0.6 $x [ty XRout.a] [tx XRout.a] [ty XRout.a]
pin rfout $x $y $y_top 1.2
set yc [expr {([rowc U] + [rowc M]) / 2.0}]
rect m5 0.5 [expr {$yc - 3.0}] [expr {[colx 0] - 10.0}] [expr {$yc + 3.0}]
box values 0.5um [expr {$yc - 3.0}]um 1.5um [expr {$yc + 3.0}]um
label rfin w metal5
port make

# supply pins on the straps at the top edge
foreach {net x layer} [list vss $x_vss metal5 vdd $x_vdd metal6] {
    box values [expr {$x - 2.0}]um [expr {$y_top - 1.0}]um [expr {$x + 2.0}]um ${y_top}um
    label $net n $layer
    port make
}

# the bars, each over the reach of its stubs
foreach net $bias_bars {
    if {![info exists span($net)]} {error "bar $net has nothing on it"}
    lassign $span($net) a b
    wire m4 0.4 $a $bar($net) $b $bar($net)
}

select top cell
puts "jonra_core bbox [box values]"
gds write jonra_core
quit -noprompt
