# Comparator layout: cmp_input, preamp, stage2 and sleep_net with their MIM units, in one cell.
# Devices come from the kit's generators; rows, tracks and spines are placed here by hand.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# Writes build/gds/comparator.gds; the .mag files stay under build/mag.
#
# Floorplan, bottom to top: sleep footers and bias NMOS at the VSSA rail; two NMOS rows holding
# the input pair with the NMOS switches and stage 2; the band-limit MIM; the PMOS row in three
# wells (mirror on VDDV, switches on VDDA, clamp and stage 2 on VDDV2); the sleep headers under
# the VDDA rail; then the coupling MIM units in four rows of two.
#
# Input pair: M1 and M2 in two-finger halves, A B over B A (fingers AABB over BBAA), one centroid,
# a shorted dummy at each row end. Coupling MIMs: G1's units and G2's (Cm) alternate by row and
# column, and Cpix and Cramp each take opposite corners (Cpix at bottom left and top right, Cramp
# on the two middle rows, crossed), so Cpix, Cramp and Cm share one centroid and a gradient does
# not reach the code gain Cpix/Cramp. The PIX spine runs left of
# the gate spines and the RAMP spine right of them, so each crosses one G1 track and the wiring
# from PIX and from RAMP to G1 stays equal within 0.1 fF: a 0.1% difference there moves the
# signal decision of a 0.8 V step by 10 ns.
#
# Wiring: each row has its source/drain wires on one side and its gate wires on the other;
# vertical metal1 stubs drop onto horizontal metal2 tracks, and vertical metal3 spines join a
# net's tracks. MIM plates reach the tracks through metal3 and metal4 stubs.

# ---- devices: model W L nf, copied from the schematics --------------------------------------------
# cmp_input: auto-zero switches and the AZM hold device
set dev(Mtg1n)   {nfet_01v8 4 0.15 1}       ;# G1 to D1
set dev(Mtg1p)   {pfet_01v8 8 0.15 1}
set dev(Mtg2n)   {nfet_01v8 4 0.15 1}       ;# OUT1 to AZM
set dev(Mtg2p)   {pfet_01v8 8 0.15 1}
set dev(Mtg3n)   {nfet_01v8 4 0.15 1}       ;# AZM to G2
set dev(Mtg3p)   {pfet_01v8 8 0.15 1}
set dev(Mholdc)  {pfet_01v8 0.84 0.15 1}   ;# AZM hold pair
set dev(Mholdn)  {nfet_01v8 0.42 0.15 1}
# preamp
set dev(M1)      {nfet_01v8_lvt 12 1.5 1}   ;# input pair
set dev(M2)      {nfet_01v8_lvt 12 1.5 1}
set dev(M3)      {pfet_01v8_lvt 4 2 1}      ;# mirror
set dev(M4)      {pfet_01v8_lvt 4 2 1}
set dev(M5)      {nfet_01v8 9 2 6}          ;# tail
set dev(Md)      {pfet_01v8_lvt 1 2.4 1}    ;# output clamp
set dev(Mth)     {nfet_01v8 1.5 2 1}
set dev(Mt)      {pfet_01v8_lvt 1 0.5 1}
set dev(Mk)      {nfet_01v8_lvt 1 0.5 1}
set dev(DUM)     {nfet_01v8_lvt 3 1.5 1}    ;# pair dummy, one finger of M1
# stage2
set dev(M6)      {pfet_01v8_lvt 4 2 1}      ;# second stage
set dev(M7)      {nfet_01v8 4.5 2 3}
set dev(M8)      {pfet_01v8 0.42 2 1}       ;# output inverters
set dev(M9)      {nfet_01v8_lvt 0.42 2 1}
set dev(M10)     {pfet_01v8 0.42 1 1}
set dev(M11)     {nfet_01v8_lvt 0.42 1 1}
set dev(M12)     {pfet_01v8 1.68 0.15 1}
set dev(M13)     {nfet_01v8_lvt 0.84 0.15 1}
# sleep_net
set dev(Mh1)     {pfet_01v8 12 0.15 2}      ;# headers
set dev(Mh2)     {pfet_01v8 12 0.15 2}
set dev(Mh3)     {pfet_01v8 12 0.15 2}
set dev(Mh4)     {pfet_01v8 12 0.15 2}
set dev(Mf1)     {nfet_01v8 6 0.15 1}       ;# footers
set dev(Mf2)     {nfet_01v8 6 0.15 1}
set dev(Mc1)     {nfet_01v8 2 0.15 1}       ;# bias cut
set dev(Mc2)     {nfet_01v8 2 0.15 1}
set dev(Mb)      {nfet_01v8 1.5 2 1}        ;# bias diode
set dev(Mnb)     {nfet_01v8 0.42 0.5 1}
set dev(Mholds)  {nfet_01v8 0.42 0.15 1}
# MIM units, W = L in um
set cap(unit)    11
set cap(Cband)   6.5

# ---- rows, bottom to top --------------------------------------------------------------------
# A MOS entry is {device pieces D G S ?fingers?}: one of `pieces` equal parallel parts of the
# device, drawn with `fingers` fingers where given.
# {tap NET} starts a new well segment whose tap strip ties NET. flip 0 puts sources and drains
# below and gates above; flip 1 the reverse. Headers and footers are split into equal parts so
# that their rows stay as low as the mirror's.
proc rep {n entry} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $entry }; return $l }

set rows [list \
  [list R0 nmos 0 VSSA [concat \
    [rep 2 {Mf2 2 FMID SLEEP_B VSSA}] [rep 2 {Mf1 2 VSSV SLEEP_B FMID}] \
    {{Mc1 1 IB_CMP SLEEP_B CUT} {Mc2 1 CUT SLEEP_B NB} {Mnb 1 NB SLEEP VSSA} \
     {Mholds 1 CMP SLEEP VSSA} {Mb 1 NB NB VSSV}}]] \
  [list R1 nmos 0 VSSA { \
    {DUM 1 VSSA VSSA VSSA} {M1 2 D1 G1 TAIL 2} {M2 2 OUT1 G2 TAIL 2} \
    {DUM 1 VSSA VSSA VSSA} {M5 1 TAIL NB VSSV}}] \
  [list R2 nmos 0 VSSA { \
    {DUM 1 VSSA VSSA VSSA} {M2 2 OUT1 G2 TAIL 2} {M1 2 D1 G1 TAIL 2} \
    {DUM 1 VSSA VSSA VSSA} {Mk 1 D1 D1 OUT1} \
    {Mtg1n 1 D1 AZ1 G1} {Mtg2n 1 OUT1 AZ2 AZM} {Mtg3n 1 AZM AZ2 G2} {Mholdn 1 D1 AZ2_B AZM} \
    {Mth 1 CLX NB VSSV} {M7 1 N2 NB VSSV} {M9 1 N3 N2 VSSV} {M11 1 N4 N3 VSSV} \
    {M13 1 CMP N4 VSSV}}] \
  [list CB mim 0 {} {{Cband Cband OUT1 VSSA}}] \
  [list R3 pmos 0 VDDV { \
    {M3 1 D1 D1 VDDV} {M4 1 OUT1 D1 VDDV} {tap VDDA} \
    {Mtg1p 1 G1 AZ1_B D1} {Mtg2p 1 AZM AZ2_B OUT1} {Mtg3p 1 AZM AZ2_B G2} \
    {Mholdc 1 D1 AZ2 AZM} {tap VDDV2} \
    {Mt 1 OUT1 OUT1 CLX} {Md 1 CLX OUT1 VDDV2} {M6 1 N2 OUT1 VDDV2} \
    {M8 1 N3 N2 VDDV2} {M10 1 N4 N3 VDDV2} {M12 1 CMP N4 VDDV2}}] \
  [list R4 pmos 1 VDDA [concat \
    [rep 3 {Mh1 3 HMID SLEEP VDDA}] [rep 3 {Mh2 3 VDDV SLEEP HMID}] \
    [rep 3 {Mh3 3 HMID2 SLEEP VDDA}] [rep 3 {Mh4 3 VDDV2 SLEEP HMID2}]]] \
  [list C0 mim 0 {} {{Cpix unit PIX G1} {Cm unit G2 VSSA}}] \
  [list C1 mim 0 {} {{Cm unit G2 VSSA} {Cramp unit RAMP G1}}] \
  [list C2 mim 0 {} {{Cramp unit RAMP G1} {Cm unit G2 VSSA}}] \
  [list C3 mim 0 {} {{Cm unit G2 VSSA} {Cpix unit PIX G1}}] \
]

set ports {VDDA VSSA IB_CMP PIX RAMP AZ1 AZ1_B AZ2 AZ2_B SLEEP SLEEP_B CMP}
set probes {G1 G2 D1 OUT1 VDDV VDDV2 VSSV NB}

# ---- geometry rules used here (um) --------------------------------------------------------------
set devgap 0.7      ;# between device bodies: diffusion, poly and LVT implant spacing
set capgap 8.0      ;# between the two MIM columns: room for the spines of G1, G2, PIX and RAMP
set tw 0.3          ;# metal2 track width
set rw 0.8          ;# rail width, VDDA and VSSA
set tgap 0.3        ;# between tracks
set sgap 0.6        ;# beside the tracks of the high-impedance nodes
set sensitive {D1 OUT1 G1 G2 AZM}
set sdclear 1.3     ;# diffusion edge to first track on the source/drain side, tap strip inside
set gclear 0.5      ;# gate contact to first track
set mclear 1.5      ;# MIM bottom plate to first track: capm.2b and capm.11 keep other metal3 away
set boff -2.5       ;# bottom plate stub, from the capm centre
set toff 1.0        ;# top plate stub, from the capm centre: its metal3 pad stays clear of the next row
set rowgap 0.6      ;# between the half channels of two rows
set spitch 0.75     ;# metal3 spine pitch
set seggap 2.6      ;# between well segments: nwell spacing and enclosure
set rails {VDDA VSSA}
set ramp_trim 9.0   ;# RAMP spine run-on at each end, for equal PIX and RAMP coupling to G1

# ---- helpers ------------------------------------------------------------------------------------
proc sn {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc um {v} { return "[sn $v]um" }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# rectangles of a written .mag file, by layer, in um
proc parse {file} {
    set f [open $file]; set txt [read $f]; close $f
    set s 0.01
    set layer ""
    set out [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set s [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend out $layer [list [expr {$x1*$s}] [expr {$y1*$s}] [expr {$x2*$s}] [expr {$y2*$s}]]
        }
    }
    return $out
}

proc bbox {rects} {
    set b {1e9 1e9 -1e9 -1e9}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set b [list [expr {min([lindex $b 0],$x1)}] [expr {min([lindex $b 1],$y1)}] \
                    [expr {max([lindex $b 2],$x2)}] [expr {max([lindex $b 3],$y2)}]]
    }
    return $b
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# generate a kit device once for each set of parameters; return its cell and geometry
array set cache {}
proc mkcell {gen params} {
    global cache
    set key "$gen $params"
    if {[info exists cache($key)]} { return $cache($key) }
    box 0 0 0 0
    magic::gencell sky130::$gen tmpgen {*}$params
    select cell tmpgen
    set def [instance list celldef]
    delete
    writeall force $def
    set g [parse $def.mag]
    set all {}
    dict for {layer rs} $g {
        if {$layer ni {checkpaint nwell}} { set all [concat $all $rs] }
    }
    dict set g ext [bbox $all]
    set cache($key) [list $def $g]
    return $cache($key)
}

# MOS geometry: diffusion box, source/drain strips and gate pads (metal1 boxes)
proc mosgeom {g} {
    set diff {}
    foreach l {ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $g $l]} { set diff [concat $diff [dict get $g $l]] }
    }
    set pcs [expr {[dict exists $g polycont] ? [dict get $g polycont] : {}}]
    set strips {}; set gates {}
    foreach v [dict get $g viali] {
        lassign $v x1 y1 x2 y2
        set isgate 0
        foreach p $pcs { if {[overlaps $v $p]} { set isgate 1 } }
        if {$isgate} {
            lappend gates [list [expr {$x1-0.06}] [expr {$y1-0.03}] [expr {$x2+0.06}] [expr {$y2+0.03}]]
        } else {
            lappend strips [list [expr {$x1-0.03}] [expr {$y1-0.06}] [expr {$x2+0.03}] [expr {$y2+0.06}]]
        }
    }
    return [list [bbox $diff] [lsort -real -index 0 $strips] [lsort -real -index 0 $gates]]
}

proc moscell {name pieces flip {fingers 0}} {
    global dev
    lassign $dev($name) model w l nf
    # the generator's w is the width of one finger
    set pnf [expr {($nf % $pieces) == 0 ? $nf / $pieces : 1}]
    if {$fingers > 0} { set pnf $fingers }
    set pw [expr {double($w) / $pieces / $pnf}]
    set params [list w [sn $pw] l $l nf $pnf guard 0 full_metal 1 \
        topc [expr {$flip ? 0 : 1}] botc [expr {$flip ? 1 : 0}]]
    return [mkcell sky130_fd_pr__$model $params]
}

proc capcell {size} {
    global cap
    return [mkcell sky130_fd_pr__cap_mim_m3_1 [list w $cap($size) l $cap($size)]]
}

# ---- pass 1: cells, row heights and the nets of every half channel ------------------------------
set root [pwd]
file mkdir $root/build/mag $root/build/gds
cd $root/build/mag
load comparator
box 0 0 0 0

# terms: list of {hc net x y layer}; hc is ROW.b or ROW.t
set terms {}
array set hcnets {}
proc addnet {hc net} {
    global hcnets
    if {![info exists hcnets($hc)]} { set hcnets($hc) {} }
    if {$net ni $hcnets($hc)} { lappend hcnets($hc) $net }
}

foreach row $rows {
    lassign $row rn kind flip tapnet entries
    set lo 1e9; set hi -1e9
    if {$kind ne "mim"} { addnet [expr {$flip ? "$rn.t" : "$rn.b"}] $tapnet }
    foreach e $entries {
        if {[lindex $e 0] eq "tap"} {
            addnet [expr {$flip ? "$rn.t" : "$rn.b"}] [lindex $e 1]
        } elseif {$kind eq "mim"} {
            lassign $e name size top bot
            lassign [capcell $size] def g
            lassign [bbox [dict get $g metal3]] x1 y1 x2 y2
            set lo [expr {min($lo, 0.0)}]; set hi [expr {max($hi, $y2 - $y1)}]
            addnet $rn.t $top; addnet $rn.b $bot
        } else {
            lassign $e name pieces d gn s fingers
            lassign [moscell $name $pieces $flip $fingers] def g
            lassign [mosgeom $g] db strips gates
            lassign [dict get $g ext] x1 y1 x2 y2
            # heights measured from the aligned diffusion edge
            if {$flip} {
                set lo [expr {min($lo, $y1 - [lindex $db 3])}]; set hi [expr {max($hi, $y2 - [lindex $db 3])}]
            } else {
                set lo [expr {min($lo, $y1 - [lindex $db 1])}]; set hi [expr {max($hi, $y2 - [lindex $db 1])}]
            }
            set sd [expr {$flip ? "$rn.t" : "$rn.b"}]
            set gh [expr {$flip ? "$rn.b" : "$rn.t"}]
            addnet $gh $gn; addnet $sd $s; addnet $sd $d
        }
    }
    set rowext($rn) [list $lo $hi]
}

# Track order in each half channel, from the row outward: AZM first, then D1, the other signals,
# the supplies and OUT1, so that the two preamp outputs never run side by side. G1 and G2 float
# once the switches open: their tracks lie outermost, each between two VSSA tracks (the extra
# shields are named VSSA:b and VSSA:c). AZM follows D1 while the switches are open, and its stub
# beside G2's in Mtg3n and Mtg3p stays short this way: 1 fF between them moves G2 by 0.2 mV.
proc base {n} { return [lindex [split $n :] 0] }
set supplies {VSSA VSSV VDDA VDDV VDDV2}
foreach hc [array names hcnets] {
    set l $hcnets($hc)
    set new {}
    if {"AZM" in $l} { lappend new AZM }
    if {"D1" in $l} { lappend new D1 }
    foreach n $l { if {$n ni [concat $supplies {AZM D1 OUT1 G1 G2}]} { lappend new $n } }
    foreach n $supplies {
        if {$n in $l && !($n eq "VSSA" && ("G1" in $l || "G2" in $l))} { lappend new $n }
    }
    if {"OUT1" in $l} { lappend new OUT1 }
    if {"G1" in $l || "G2" in $l} { lappend new VSSA }
    if {"G1" in $l} { lappend new G1 VSSA:b }
    if {"G2" in $l} { lappend new G2 VSSA:c }
    set hcnets($hc) $new
}

# track centres of one half channel, from the edge nearest its row outward
proc gapafter {n} {
    global tgap sgap sensitive
    return [expr {$n in $sensitive ? $sgap : $tgap}]
}
proc hcheight {hc} {
    global hcnets tw rw rails
    if {![info exists hcnets($hc)]} { return 0 }
    set h 0
    set prev ""
    foreach n $hcnets($hc) {
        set g [expr {max([gapafter $n], $prev eq "" ? 0 : [gapafter $prev])}]
        set h [expr {$h + ($n in $rails ? $rw : $tw) + $g}]
        set prev $n
    }
    return $h
}
proc placetracks {hc edge dir} {
    global hcnets tw rw rails tracky
    if {![info exists hcnets($hc)]} return
    set y $edge
    set prev ""
    foreach n $hcnets($hc) {
        if {$prev ne ""} { set y [expr {$y + $dir * max([gapafter $n], [gapafter $prev])}] }
        set w [expr {$n in $rails ? $rw : $tw}]
        set tracky($hc,$n) [expr {$y + $dir * $w / 2.0}]
        set y [expr {$y + $dir * $w}]
        set prev $n
    }
}

# vertical positions: y0 of each row's aligned edge
set y 0.0
foreach row $rows {
    lassign $row rn kind flip
    lassign $rowext($rn) lo hi
    set bclear [expr {$kind eq "mim" ? $mclear : ($flip ? $gclear : $sdclear)}]
    set tclear [expr {$kind eq "mim" ? $mclear : ($flip ? $sdclear : $gclear)}]
    set hb [hcheight $rn.b]
    set ybody [expr {$y + $hb + $bclear}]
    placetracks $rn.b [expr {$ybody - $bclear}] -1
    set base [expr {$ybody - $lo}]
    set rowbase($rn) $base
    set ytop [expr {$base + $hi}]
    placetracks $rn.t [expr {$ytop + $tclear}] 1
    set y [expr {$ytop + $tclear + [hcheight $rn.t] + $rowgap}]
}

# ---- pass 2: place the devices ------------------------------------------------------------------
# tap strip along the source/drain side of one well segment, tied at its left end
proc closeseg {rn kind flip base x0 x1 net} {
    global terms rowext
    set ty1 [expr {$flip ? $base + 0.5 : $base - 0.67}]
    set ty2 [expr {$ty1 + 0.17}]
    set ct [expr {$kind eq "nmos" ? "psc" : "nsc"}]
    set dt [expr {$kind eq "nmos" ? "psd" : "nsd"}]
    rect $dt [expr {$x0 - 0.12}] $ty1 [expr {$x1 + 0.12}] $ty2
    rect li [expr {$x0 - 0.08}] $ty1 [expr {$x1 + 0.08}] $ty2
    rect $ct $x0 $ty1 $x1 $ty2
    rect viali $x0 $ty1 [expr {$x0 + 0.17}] $ty2
    rect m1 [expr {$x0 - 0.06}] [expr {$ty1 - 0.03}] [expr {$x0 + 0.23}] [expr {$ty2 + 0.03}]
    set sd [expr {$flip ? "$rn.t" : "$rn.b"}]
    lappend terms [list $sd $net [expr {$x0 + 0.085}] [expr {$flip ? $ty1 : $ty2}] m1]
    if {$kind eq "pmos"} {
        lassign $rowext($rn) lo hi
        if {$flip} {
            rect nwell [expr {$x0 - 0.6}] [expr {$base + $lo - 0.3}] [expr {$x1 + 0.6}] [expr {$ty2 + 0.4}]
        } else {
            rect nwell [expr {$x0 - 0.6}] [expr {$ty1 - 0.4}] [expr {$x1 + 0.6}] [expr {$base + $hi + 0.3}]
        }
    }
}

set xleft 2.0
foreach row $rows {
    lassign $row rn kind flip tapnet entries
    set base $rowbase($rn)
    set segx0 [expr {$xleft - 1.6}]
    set x $xleft
    set i 0
    foreach e $entries {
        incr i
        if {[lindex $e 0] eq "tap"} {
            set xend [expr {$x - $devgap}]
            closeseg $rn $kind $flip $base $segx0 $xend $tapnet
            set tapnet [lindex $e 1]
            set segx0 [expr {$xend + $seggap}]
            set x [expr {$segx0 + 1.6}]
        } elseif {$kind eq "mim"} {
            lassign $e name size top bot
            lassign [capcell $size] def g
            lassign [bbox [dict get $g metal3]] mx1 my1 mx2 my2
            lassign [dict get $g ext] ex1 ey1 ex2 ey2
            lassign [bbox [dict get $g mimcapcontact]] cx1 cy1 cx2 cy2
            set ox [expr {$x - $ex1}]; set oy [expr {$base - $my1}]
            getcell $def child 0 0 parent [um $ox] [um $oy]
            identify ${rn}_${name}_$i
            set xc [expr {$ox + ($cx1 + $cx2) / 2.0}]
            lappend terms [list $rn.t $top [expr {$xc + $toff}] [expr {$oy + $cy2}] m4]
            lappend terms [list $rn.b $bot [expr {$xc + $boff}] [expr {$oy + $my1 + 0.3}] m3]
            set x [expr {$ox + $ex2 + $capgap}]
            if {$i == 1 && [llength $entries] > 1} { set xgap [expr {$ox + $ex2 + $capgap / 2.0}] }
            if {$name eq "Cband"} {
                set cbright [expr {max($ox + $mx2 + 1.5, $xc + $toff + 2.0)}]
                set cblo [expr {$base - $mclear - 1.0}]
                set cbhi [expr {$tracky(CB.t,$top) + 1.0}]
            }
        } else {
            lassign $e name pieces d gn s fingers
            lassign [moscell $name $pieces $flip $fingers] def g
            lassign [mosgeom $g] db strips gates
            lassign [dict get $g ext] ex1 ey1 ex2 ey2
            set ox [expr {$x - $ex1}]
            set oy [expr {$base - ($flip ? [lindex $db 3] : [lindex $db 1])}]
            getcell $def child 0 0 parent [um $ox] [um $oy]
            identify ${rn}_${name}_$i
            set sd [expr {$flip ? "$rn.t" : "$rn.b"}]
            set gh [expr {$flip ? "$rn.b" : "$rn.t"}]
            # strips alternate source, drain, source ...
            set k 0
            foreach st $strips {
                lassign $st sx1 sy1 sx2 sy2
                set net [expr {$k % 2 ? $d : $s}]
                set yy [expr {$flip ? $oy + $sy2 - 0.1 : $oy + $sy1 + 0.1}]
                lappend terms [list $sd $net [expr {$ox + ($sx1 + $sx2) / 2.0}] $yy m1]
                incr k
            }
            # gate pads joined by one metal1 bar, one stub from its middle
            lassign [bbox $gates] gx1 gy1 gx2 gy2
            rect m1 [expr {$ox + $gx1}] [expr {$oy + $gy1}] [expr {$ox + $gx2}] [expr {$oy + $gy2}]
            set gxc [expr {$ox + ($gx1 + $gx2) / 2.0}]
            set yy [expr {$flip ? $oy + $gy1 + 0.05 : $oy + $gy2 - 0.05}]
            lappend terms [list $gh $gn $gxc $yy m1]
            set x [expr {$ox + $ex2 + $devgap}]
        }
    }
    set xend [expr {$x - ($kind eq "mim" ? $capgap : $devgap)}]
    if {$kind ne "mim"} { closeseg $rn $kind $flip $base $segx0 $xend $tapnet }
}

# ---- pass 3: stubs, tracks and spines ---------------------------------------------------------
# One metal3 spine for each net whose tracks lie in more than one half channel. Nets that reach
# the MIM rows get spines in the gap between the two MIM columns, G1 and G2 each between two VSSA
# spines. Every other spine runs over the transistor rows, as near the middle of its terminals
# as a free slot allows, which keeps D1 and OUT1 short.
array set nys {}
array set nxs {}
foreach key [array names tracky] {
    lassign [split $key ,] hc net
    lappend nys([base $net]) $tracky($key)
    if {[string match C* $hc] && $hc ne "CB.t"} { set far([base $net]) 1 }
}
foreach t $terms { lappend nxs([base [lindex $t 1]]) [lindex $t 2] }
set order {}
foreach net [lsort [array names far]] {
    if {[llength $nys($net)] > 1 && $net ni {G1 G2 VSSA PIX RAMP}} { lappend order $net }
}
lappend order PIX VSSA G1 VSSA G2 VSSA RAMP
array set spinex {}
array set slot {}
set k 0
foreach net $order {
    set xv [expr {$xgap + ($k - ([llength $order] - 1) / 2.0) * $spitch}]
    lappend spinex($net) $xv
    # local spines keep one slot clear of these
    set kk [expr {int(round(($xv - $xleft) / $spitch))}]
    foreach k2 [list [expr {$kk - 1}] $kk [expr {$kk + 1}]] { lappend slot($k2) {-1e9 1e9 far} }
    incr k
}

# local spines: longest first, each in the free slot nearest the median of its terminals
set local {}
foreach net [array names nys] {
    if {[info exists far($net)] || [llength $nys($net)] < 2} continue
    set lo [tcl::mathfunc::min {*}$nys($net)]; set hi [tcl::mathfunc::max {*}$nys($net)]
    lappend local [list $net $lo $hi [expr {$hi - $lo}]]
}
foreach l [lsort -real -decreasing -index 3 $local] {
    lassign $l net lo hi
    set xs [lsort -real $nxs($net)]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set xmin $xleft
    # spines that pass the Cband row keep right of its plates and pads
    if {$lo < $cbhi && $hi > $cblo} { set xmin $cbright }
    set best ""
    for {set d 0} {$d < 400} {incr d} {
        foreach sg {1 -1} {
            set kk [expr {int(round(($want - $xleft) / $spitch)) + $sg * $d}]
            set xv [expr {$xleft + $kk * $spitch}]
            if {$best ne "" || $xv < $xmin} continue
            set ok 1
            foreach k2 [list [expr {$kk - 1}] $kk [expr {$kk + 1}]] {
                if {![info exists slot($k2)]} continue
                foreach iv $slot($k2) {
                    lassign $iv ilo ihi inet
                    set near [expr {$k2 == $kk || $net in $sensitive || $inet in $sensitive}]
                    if {$near && $lo < $ihi + 1.0 && $ilo < $hi + 1.0} { set ok 0 }
                }
            }
            if {$ok} { set best $kk }
        }
        if {$best ne ""} break
    }
    if {$best eq ""} { error "no spine slot for $net" }
    lappend slot($best) [list $lo $hi $net]
    set spinex($net) [list [expr {$xleft + $best * $spitch}]]
}

array set tx {}
foreach t $terms {
    lassign $t hc net x y layer
    set ty $tracky($hc,$net)
    set up [expr {$ty > $y ? 1 : -1}]
    set yend [expr {$ty + $up * 0.2}]
    switch $layer {
        m1 {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yend
            rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
            rect m1 [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] [expr {$ty + 0.18}]
            rect m2 [expr {$x - 0.18}] [expr {$ty - 0.13}] [expr {$x + 0.18}] [expr {$ty + 0.13}]
            set x1 $x; set x2 $x
        }
        m3 {
            rect m3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $yend
            rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
            rect m2 [expr {$x - 0.14}] [expr {$ty - 0.19}] [expr {$x + 0.14}] [expr {$ty + 0.19}]
            set x1 $x; set x2 $x
        }
        m4 {
            rect m4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $yend
            rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
            rect m3 [expr {$x - 0.21}] [expr {$ty - 0.19}] [expr {$x + 0.8}] [expr {$ty + 0.19}]
            set xv [expr {$x + 0.6}]
            rect via2 [expr {$xv - 0.14}] [expr {$ty - 0.14}] [expr {$xv + 0.14}] [expr {$ty + 0.14}]
            rect m2 [expr {$xv - 0.14}] [expr {$ty - 0.19}] [expr {$xv + 0.14}] [expr {$ty + 0.19}]
            set x1 $x; set x2 $xv
        }
    }
    set key $hc,$net
    if {![info exists tx($key)]} { set tx($key) [list $x1 $x2] }
    set tx($key) [list [expr {min([lindex $tx($key) 0], $x1)}] [expr {max([lindex $tx($key) 1], $x2)}]]
}

# shield tracks span the floating gates' tracks of their half channel
foreach key [array names tracky] {
    lassign [split $key ,] hc net
    if {[info exists tx($key)]} continue
    set xa 1e9; set xb -1e9
    foreach g {G1 G2 VSSA} {
        if {[info exists tx($hc,$g)]} {
            set xa [expr {min($xa, [lindex $tx($hc,$g) 0])}]; set xb [expr {max($xb, [lindex $tx($hc,$g) 1])}]
        }
    }
    set tx($key) [list $xa $xb]
}

foreach key [array names tracky] {
    lassign [split $key ,] hc net
    set bn [base $net]
    set ty $tracky($key)
    set w [expr {$net in $rails ? $rw : $tw}]
    lassign $tx($key) x1 x2
    if {[info exists spinex($bn)]} {
        set x1 [expr {min($x1, [tcl::mathfunc::min {*}$spinex($bn)])}]
        set x2 [expr {max($x2, [tcl::mathfunc::max {*}$spinex($bn)])}]
    }
    rect m2 [expr {$x1 - 0.3}] [expr {$ty - $w / 2.0}] [expr {$x2 + 0.3}] [expr {$ty + $w / 2.0}]
    if {[info exists spinex($bn)]} {
        foreach xv $spinex($bn) {
            rect via2 [expr {$xv - 0.14}] [expr {$ty - 0.14}] [expr {$xv + 0.14}] [expr {$ty + 0.14}]
            rect m2 [expr {$xv - 0.14}] [expr {$ty - 0.19}] [expr {$xv + 0.14}] [expr {$ty + 0.19}]
        }
    }
}
foreach net [array names spinex] {
    set ys $nys($net)
    if {$net eq "VSSA"} { set ys [concat $nys(VSSA) $nys(G1) $nys(G2)] }
    # The RAMP spine sits two pitches further from G1's than the PIX spine and spans fewer MIM
    # rows, so it runs on past its last tracks by ramp_trim at each end: the two couplings to G1
    # then match, as the code gain needs
    if {$net eq "RAMP"} {
        set ys [list [expr {[tcl::mathfunc::min {*}$ys] - $ramp_trim}] [expr {[tcl::mathfunc::max {*}$ys] + $ramp_trim}]]
    }
    foreach xv $spinex($net) {
        rect m3 [expr {$xv - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$xv + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# ---- labels: the ports and the nets that benches probe, on each net's first track ---------------
foreach net [concat $ports $probes] {
    set hc [lindex [lsort [lmap key [array names tracky *,$net] {lindex [split $key ,] 0}]] 0]
    set ty $tracky($hc,$net)
    set x1 [expr {[lindex $tx($hc,$net) 0] - 0.3}]
    box [um $x1] [um [expr {$ty - 0.1}]] [um [expr {$x1 + 0.2}]] [um [expr {$ty + 0.1}]]
    label $net c metal2
    if {$net in $ports} { port make }
}

select top cell
writeall force
gds write $root/build/gds/comparator.gds
puts "comparator: wrote build/gds/comparator.gds"
quit -noprompt
