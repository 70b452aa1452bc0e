# =============================================================================
# biquad_hq.tcl : Magic layout of the Q = 1.31 section
# =============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/biquad_hq.tcl
if {[info commands magic::gencell] eq "" || [info commands sg13g2::rppd_draw] eq ""} {
    error "biquad_hq.tcl: the IHP SG13G2 device generators are not loaded; start magic with the kit's ihp-sg13g2.magicrc"
}
units microns
file mkdir build/layout

# -----------------------------------------------------------------------------
# MIM array of C1 and C2
# -----------------------------------------------------------------------------
# One band of columns, mirrored about its middle, so C1 and C2 share one
# centroid.
set mim_unit      27.00            ;# side of one square unit, um
set mim_rows      4                ;# units in each column
set mim_columns   {D C1 C1 C2 C1 C2 C2 C1 C2 C1 C1 D} ;# C1 (Z1), C2 (Z2) or D (dummy, VSS), both mirrored about the middle

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------
# W and L in um. MOS nets are d g s b, resistor nets r1 r2 body, MIM top bottom.
proc device {cell name type nets w l {ng 1}} {
    global dev devices
    set dev($cell.$name) [list $type $nets $w $l $ng]
    lappend devices($cell) $name
}

# bota
device bota XMT    nmos {IT IT VSS VSS}     72   9    4
device bota XMTA   nmos {TA IT VSS VSS}     72   9    4
device bota XMTB   nmos {TB IT VSS VSS}     72   9    4
device bota XM1    nmos {D1 IN TA VSS}      90.4 1.41 4
device bota XM2    nmos {D2 VREF TB VSS}    90.4 1.41 4
device bota XM3    nmos {TA IN TB VSS}      31   1.41 1
device bota XM4    nmos {TA VREF TB VSS}    31   1.41 1
device bota XR1    rppd {VDD S1 VSS}        4    98
device bota XP1    pmos {C1 D1 S1 VDD}      36.7 1.18 2
device bota XP1C   pmos {D1 CP C1 VDD}      40   0.5  4
device bota XR1A   rppd {VDD S1A VSS}       4    98
device bota XP1A   pmos {C1A D1 S1A VDD}    36.7 1.18 2
device bota XP1AC  pmos {XP CP C1A VDD}     40   0.5  4
device bota XR1B   rppd {VDD S1B VSS}       4    98
device bota XP1B   pmos {C1B D1 S1B VDD}    36.7 1.18 2
device bota XP1BC  pmos {GA CP C1B VDD}     40   0.5  4
device bota XR2    rppd {VDD S2 VSS}        4    98
device bota XP2    pmos {C2 D2 S2 VDD}      36.7 1.18 2
device bota XP2C   pmos {D2 CP C2 VDD}      40   0.5  4
device bota XR2A   rppd {VDD S2A VSS}       4    98
device bota XP2A   pmos {C2A D2 S2A VDD}    36.7 1.18 2
device bota XP2AC  pmos {XN CP C2A VDD}     40   0.5  4
device bota XR2B   rppd {VDD S2B VSS}       4    98
device bota XP2B   pmos {C2B D2 S2B VDD}    36.7 1.18 2
device bota XP2BC  pmos {GB CP C2B VDD}     40   0.5  4
device bota XRNA   rppd {SA VSS VSS}        4    90
device bota XNA    nmos {EA GA SA VSS}      27   2.7  2
device bota XNAC   nmos {GA CN EA VSS}      32   0.5  4
device bota XRNAO  rppd {SAO VSS VSS}       4    90
device bota XNAO   nmos {EAO GA SAO VSS}    27   2.7  2
device bota XNAOC  nmos {XN CN EAO VSS}     32   0.5  4
device bota XRNB   rppd {SB VSS VSS}        4    90
device bota XNB    nmos {EB GB SB VSS}      27   2.7  2
device bota XNBC   nmos {GB CN EB VSS}      32   0.5  4
device bota XRNBO  rppd {SBO VSS VSS}       4    90
device bota XNBO   nmos {EBO GB SBO VSS}    27   2.7  2
device bota XNBOC  nmos {XP CN EBO VSS}     32   0.5  4
device bota XMB    nmos {CP IT VSS VSS}     14.52 9    1
device bota XRBP   rppd {VDD SBP VSS}       1    332
device bota XPBP   pmos {CP CP SBP VDD}     8    0.5  1
device bota XMB2   nmos {PG IT VSS VSS}     7.56 9    1
device bota XPD    pmos {PG PG VDD VDD}     4    1    1
device bota XPN    pmos {CN PG VDD VDD}     8    1    2
device bota XNBN   nmos {CN CN SBN VSS}     6.4  0.5  1
device bota XRBN   rppd {SBN VSS VSS}       1    378
device bota XCL1A1 cmim {VDD S1A}         14.3 14.3
device bota XCL1A2 cmim {VDD S1A}         14.3 14.3
device bota XCL1B1 cmim {VDD S1B}         14.3 14.3
device bota XCL1B2 cmim {VDD S1B}         14.3 14.3
device bota XCL2A1 cmim {VDD S2A}         14.3 14.3
device bota XCL2A2 cmim {VDD S2A}         14.3 14.3
device bota XCL2B1 cmim {VDD S2B}         14.3 14.3
device bota XCL2B2 cmim {VDD S2B}         14.3 14.3
device bota XCLAO  cmim {SAO VSS}         14.3 14.3
device bota XCLBO  cmim {SBO VSS}         14.3 14.3
device bota XCLT1  cmim {TA TB}           14.3 14.3
device bota XCLT2  cmim {TB TA}           14.3 14.3
device bota XCLT3  cmim {TA TB}           14.3 14.3
device bota XCLT4  cmim {TB TA}           14.3 14.3
device bota XCLT5  cmim {TA TB}           14.3 14.3
device bota XCLT6  cmim {TB TA}           14.3 14.3
device bota XCLT7  cmim {TA TB}           14.3 14.3
device bota XCLT8  cmim {TB TA}           14.3 14.3
device bota XCLT9  cmim {TA TB}           14.3 14.3
device bota XCLT10 cmim {TB TA}           14.3 14.3

# cf
device cf XRDIODE   rppd {VDD src_d VSS}                 1    77
device cf XMDIODE   pmos {mid_d pgate src_d VDD}         12   2.25 1
device cf XMDIODEC  pmos {pgate IBC mid_d mid_d}         6    1    1
device cf XRSHIFT   rppd {pgate IBC VSS}                 0.5  105
device cf XRSRCF    rppd {VDD src_f VSS}                 6    77
device cf XMSRCF    pmos {mid_f pgate src_f VDD}         72   2.25 6
device cf XMCASF    pmos {F IBC mid_f mid_f}             36   1    6
device cf XRSRCZ    rppd {VDD src_z VSS}                 6    77
device cf XMSRCZ    pmos {mid_z pgate src_z VDD}         72   2.25 6
device cf XMCASZ    pmos {Z IBC mid_z mid_z}             36   1    6
device cf XRSRCZC   rppd {VDD src_zc VSS}                6    77
device cf XMSRCZC   pmos {mid_zc pgate src_zc VDD}       72   2.25 6
device cf XMCASZC   pmos {ZC IBC mid_zc mid_zc}          36   1    6
device cf XRTAIL    rppd {VDD src_t VSS}                 1    77
device cf XMTAIL    pmos {tail pgate src_t VDD}          12   2.25 1
device cf XMINF     pmos {LA F tail tail}                64   2    8
device cf XMINREF   pmos {load_ea VREF tail tail}        64   2    8
device cf XMLOADD   nmos {load_ea load_ea src_ld VSS}    16   4    2
device cf XRLOADD   rppd {src_ld VSS VSS}                1    115
device cf XMLOADO   nmos {LA load_ea src_lo VSS}         16   4    2
device cf XRLOADO   rppd {src_lo VSS VSS}                1    115
device cf XCCOMP    cmim {LA VSS}                        49.5 49.5
device cf XMCG      pmos {drain_cg LB F F}               160  0.5  8
device cf XMCASND   nmos {drain_cg ncasc mid_md VSS}     60   0.5  4
device cf XMMIRD    nmos {mid_md drain_cg src_md VSS}    100  1    4
device cf XRMIRD    rppd {src_md VSS VSS}                8    117.8
device cf XMCASNZ   nmos {Z ncasc mid_mz VSS}            60   0.5  4
device cf XMMIRZ    nmos {mid_mz drain_cg src_mz VSS}    100  1    4
device cf XRMIRZ    rppd {src_mz VSS VSS}                8    117.95
device cf XMCASNZC  nmos {ZC ncasc mid_mzc VSS}          60   0.5  4
device cf XMMIRZC   nmos {mid_mzc drain_cg src_mzc VSS}  100  1    4
device cf XRMIRZC   rppd {src_mzc VSS VSS}               8    117.8
device cf XRSHIFTN  rppd {VDD src_s VSS}                 1    77
device cf XMSHIFTN  pmos {mid_s pgate src_s VDD}         12   2.25 1
device cf XMSHIFTNC pmos {rep_d IBC mid_s mid_s}         6    1    1
device cf XMREP     nmos {rep_d rep_d rep_s VSS}         6    1    1
device cf XRREP     rppd {rep_s VSS VSS}                 1    80
device cf XRSHIFTB  rppd {VDD src_b VSS}                 1    77
device cf XMSHIFTB  pmos {mid_b pgate src_b VDD}         12   2.25 1
device cf XMSHIFTBC pmos {sbuf IBC mid_b mid_b}          6    1    1
device cf XMBUFP    pmos {sbuf drain_cg VSS sbuf}        40   0.5  1
device cf XRCASC    rppd {sbuf ncasc VSS}                0.5  95
device cf XMSINK    nmos {ncasc rep_d src_k VSS}         3    1    1
device cf XRSINK    rppd {src_k VSS VSS}                 1    160
device cf XCLEADZ   cmim {src_mz VSS}                    27.2 27.2
device cf XCLEADZC  cmim {src_mzc VSS}                   27.2 27.2

# VREF filter of biquad_hq
device vref_filter XRV  rppd {VREF VRL VSS}           1    38
device vref_filter XCV1 cmim {VRL VSS}                57.68 57.68
device vref_filter XCV2 cmim {VRL VSS}                57.68 57.68

# -----------------------------------------------------------------------------
# Grid, paint and vias
# -----------------------------------------------------------------------------
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc lmin {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc lmax {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Cuts are drawn 0.2 um square with 0.05 um of metal round them.
array set via_metals {
    via1 {m1 m2}
    via2 {m2 m3}
    via3 {m3 m4}
    via4 {m4 m5}
}

proc via {type x y} {
    global via_metals
    if {$type eq "via5"} {
        rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    foreach metal $via_metals($type) {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

proc label_port {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make
}

# Place a generated cell with its bounding box at x y; gives the new box.
proc place {instance x y} {
    select cell $instance
    move to [g $x]um [g $y]um
    select cell $instance
    set bbox [box values]
    select clear
    return $bbox
}

# -----------------------------------------------------------------------------
# EXTBlock markers
# -----------------------------------------------------------------------------
# Magic writes rppd without its EXTBlock (111/0), and no Magic layer maps to
# it. Each resistor size gets a one-rectangle GDS cell, written here and read
# back with 'gds readonly true' so that 'gds write' copies it unchanged.
proc gds_record {type data} {
    return [binary format S [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

proc marker_gds {path cell layer datatype width height} {
    set x [expr {5 * int(ceil($width * 100.0 - 1e-6))}]
    set y [expr {5 * int(ceil($height * 100.0 - 1e-6))}]
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set units [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]
    set stream [gds_record 0002 [binary format S 600]]
    append stream [gds_record 0102 $date] [gds_record 0206 [gds_string markers]] [gds_record 0305 $units]
    append stream [gds_record 0502 $date] [gds_record 0606 [gds_string $cell]]
    append stream [gds_record 0800 ""] [gds_record 0D02 [binary format S $layer]] [gds_record 0E02 [binary format S $datatype]]
    append stream [gds_record 1003 [binary format I10 [list -$x -$y $x -$y $x $y -$x $y -$x -$y]]]
    append stream [gds_record 1100 ""] [gds_record 0700 ""] [gds_record 0400 ""]
    set file [open $path wb]
    puts -nonewline $file $stream
    close $file
}

proc extblock {cell x y w l} {
    set name [string map {. p} [format "extblock_%g_%g" $w $l]]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set path build/layout/$name.gds
        marker_gds $path $name 111 0 [expr {$w + 0.4}] [expr {$l + 1.26}]
        gds readonly true
        gds read $path
        load $cell
    }
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $name
}

# -----------------------------------------------------------------------------
# Rows of devices
# -----------------------------------------------------------------------------
# A row is a list of islands, each with its body net and its pieces:
#   NAME      every finger (MOS) or the whole resistor
#   NAME:k    k fingers of a MOS
#   NAME:sK   a resistor in K series segments, NAME:pK in K parallel units,
#             NAME:uK one of K parallel units (uKsJ: in J segments)
#   -NAME     a one-finger or one-segment dummy, every terminal on the body net
# Each terminal leaves upward on a Metal2 stub to its net's track above the row.

set piece_gap   1.0
set res_gap     1.4
set island_gap  4.0
set tap_margin  1.5

proc mos_piece {cell name count dummy body x y} {
    global dev pins fingers
    lassign $dev($cell.$name) type nets w l ng
    set finger [expr {double($w) / $ng}]
    set instance [format "%s_%s%d" $name [expr {$dummy ? "d" : "u"}] [incr ::serial]]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_hv_$type $instance w $finger l $l nf $count viagate 0 botc 0
    lassign [place $instance $x $y] x1 y1 x2 y2
    if {!$dummy} {
        incr fingers($cell.$name) $count
    }
    lassign $nets drain gate source
    if {$dummy} {
        lassign [list $body $body $body] drain gate source
    }

    # fingers alternate drain and source, drain first
    set cx [expr {($x1 + $x2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set top [expr {$y2 - ($type eq "pmos" ? 0.62 : 0.37)}]
    for {set column 0} {$column <= $count} {incr column} {
        set xc [expr {$cx + ($column - $count / 2.0) * $pitch}]
        set net [expr {$column % 2 ? $source : $drain}]
        lappend pins [list $net $xc [expr {$top - 0.1}] m2]
    }

    # gate bar over the top contacts, via at the left end
    set x0 [expr {$cx - $count / 2.0 * $pitch}]
    set xg [expr {$x0 - 0.6}]
    rect m1 [expr {$xg - 0.15}] [expr {$top + 0.115}] [expr {$x0 + $count * $pitch - 0.21}] [expr {$top + 0.325}]
    via via1 $xg [expr {$top + 0.22}]
    lappend pins [list $gate $xg [expr {$top + 0.22}] m2]
    return [list $x1 $y1 $x2 $y2]
}

proc res_piece {cell name w l dummy ends x y} {
    global pins
    set instance [format "%s_%s%d" $name [expr {$dummy ? "d" : "u"}] [incr ::serial]]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $instance w $w l $l bar 0
    lassign [place $instance $x $y] x1 y1 x2 y2
    lassign $ends top bottom
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set ytop [expr {$cy + $l / 2.0 + 0.24}]
    set ybottom [expr {$cy - $l / 2.0 - 0.24}]
    extblock $cell $cx $cy $w $l
    lappend pins [list $top $cx $ytop m2]

    # the lower end leaves sideways over the guard ring
    set xr [expr {$cx + $w / 2.0 + 1.1}]
    wire m2 $cx $ybottom $xr $ybottom
    lappend pins [list $bottom $xr [expr {$ybottom - 0.1}] m2]
    return [list $x1 $y1 $x2 $y2]
}

proc tap_strip {kind net x1 x2 y} {
    global pins
    if {$kind eq "pmos"} {
        set diff hvnsd
        set contact hvnsc
    } else {
        set diff hvpsd
        set contact hvpsc
    }
    rect $diff $x1 $y [expr {$x2}] [expr {$y + 1.0}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y + 0.42}] [expr {$x2 - 0.15}] [expr {$y + 0.58}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y + 0.35}] [expr {$x2 - 0.1}] [expr {$y + 0.65}]
    via via1 [expr {$x1 + 0.4}] [expr {$y + 0.5}]
    lappend pins [list $net [expr {$x1 + 0.4}] [expr {$y + 0.5}] m2]
}

# joins the strips under and over a tall island
proc tap_column {kind x y1 y2} {
    if {$kind eq "pmos"} {
        set diff hvnsd
        set contact hvnsc
    } else {
        set diff hvpsd
        set contact hvpsc
    }
    rect $diff $x $y1 [expr {$x + 1.0}] $y2
    rect $contact [expr {$x + 0.42}] [expr {$y1 + 0.15}] [expr {$x + 0.58}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x + 0.35}] [expr {$y1 + 0.1}] [expr {$x + 0.65}] [expr {$y2 - 0.1}]
}

# substrate ring, its net reached from the top left corner
proc tap_ring {net x1 y1 x2 y2} {
    global pins
    rect hvpsd $x1 [expr {$y2 - 1.0}] $x2 $y2
    rect hvpsd $x1 $y1 $x2 [expr {$y1 + 1.0}]
    rect hvpsd $x1 $y1 [expr {$x1 + 1.0}] $y2
    rect hvpsd [expr {$x2 - 1.0}] $y1 $x2 $y2
    foreach {a b c d} [list $x1 [expr {$y2 - 1.0}] $x2 $y2  $x1 $y1 $x2 [expr {$y1 + 1.0}] \
            $x1 $y1 [expr {$x1 + 1.0}] $y2  [expr {$x2 - 1.0}] $y1 $x2 $y2] {
        rect hvpsc [expr {$a + 0.42}] [expr {$b + 0.42}] [expr {$c - 0.42}] [expr {$d - 0.42}]
        rect m1 [expr {$a + 0.35}] [expr {$b + 0.35}] [expr {$c - 0.35}] [expr {$d - 0.35}]
    }
    via via1 [expr {$x1 + 0.5}] [expr {$y2 - 0.5}]
    lappend pins [list $net [expr {$x1 + 0.5}] [expr {$y2 - 0.5}] m2]
}

# Each MIM leaves upward on Metal4: the top plate through a TopMetal1 tab and
# TopVia1, the bottom plate through a Metal5 tab.
proc cap_piece {cell name w l dummy ends x y {rows 1}} {
    global pins
    set instance [format "%s_%s%d" $name [expr {$dummy ? "d" : "u"}] [incr ::serial]]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $instance w $w l $l ny $rows wmax 75 lmax 75
    lassign [place $instance $x $y] x1 y1 x2 y2
    lassign $ends top bottom
    set cx [expr {($x1 + $x2) / 2.0}]
    set plate [expr {$y2}]
    set ylanding [expr {$plate + 1.5 + 0.41}]
    rect m6 [expr {$cx - 0.82}] [expr {$plate - 2.0}] [expr {$cx + 0.82}] $ylanding
    via via5 $cx $ylanding
    via via4 $cx $ylanding
    lappend pins [list $top $cx $ylanding m4]
    set xb [expr {$x2 - 1.0}]
    rect m5 [expr {$xb - 0.3}] [expr {$plate - 0.3}] [expr {$xb + 0.3}] [expr {$plate + 0.8}]
    via via4 $xb [expr {$plate + 0.5}]
    lappend pins [list $bottom $xb [expr {$plate + 0.5}] m4]
    return [list $x1 $y1 $x2 [expr {$ylanding + 0.82}]]
}

proc row {cell kind y args} {
    global dev pins piece_gap res_gap island_gap tap_margin cursor fingers
    set pins {}
    set x $cursor($cell)
    set boxes {}
    foreach island $args {
        set body [lindex $island 0]
        set start $x
        set x [expr {$x + $tap_margin}]
        set island_boxes {}
        foreach token [lrange $island 1 end] {
            set dummy [string match -* $token]
            set token [string trimleft $token -]
            lassign [split $token :] name split
            if {![info exists dev($cell.$name)]} {
                error "row of $cell: no device $name in the size table"
            }
            lassign $dev($cell.$name) type nets w l ng
            if {$kind eq "res"} {
                # sK series segments, pK all K parallel units, uK one unit of K
                set segments 1
                set units 1
                set placed 1
                regexp {s(\d+)} $split -> segments
                if {[regexp {p(\d+)} $split -> units]} {set placed $units}
                regexp {u(\d+)} $split -> units
                set lseg [expr {round(200.0 * $l / $segments) / 200.0}]
                set wunit [expr {double($w) / $units}]
                if {$dummy} {
                    set segments 1
                    set placed 1
                } else {
                    if {![info exists fingers($cell.$name)]} {set fingers($cell.$name) 0}
                    set fingers($cell.$name) [expr {$fingers($cell.$name) + double($placed) / $units}]
                }
                lassign $nets r1 r2
                for {set unit 0} {$unit < $placed} {incr unit} {
                    for {set segment 0} {$segment < $segments} {incr segment} {
                        set upper [expr {$segment == 0 ? $r1 : "${name}_$segment"}]
                        set lower [expr {$segment == $segments - 1 ? $r2 : "${name}_[expr {$segment + 1}]"}]
                        if {$dummy} {
                            set upper $body
                            set lower $body
                        }
                        set bbox [res_piece $cell $name $wunit $lseg $dummy [list $upper $lower] $x $y]
                        lappend island_boxes $bbox
                        set x [expr {[lindex $bbox 2] + $res_gap}]
                    }
                }
            } elseif {$kind eq "cap"} {
                set fingers($cell.$name) 1
                set bbox [cap_piece $cell $name $w $l $dummy $nets $x $y]
                lappend island_boxes $bbox
                set x [expr {[lindex $bbox 2] + 2.0}]
            } else {
                set count [expr {$split eq "" ? $ng : $split}]
                if {$dummy} {set count 1}
                set bbox [mos_piece $cell $name $count $dummy $body [expr {$x + 0.6}] $y]
                lappend island_boxes $bbox
                set x [expr {[lindex $bbox 2] + $piece_gap}]
            }
        }

        # body ties under the island, and over it for tall devices
        set bottom [lmin [lmap b $island_boxes {lindex $b 1}]]
        set top [lmax [lmap b $island_boxes {lindex $b 3}]]
        set right [lmax [lmap b $island_boxes {lindex $b 2}]]
        if {$kind eq "nmos" || $kind eq "pmos"} {
            tap_strip $kind $body $start $right [expr {$bottom - 1.6}]
            if {$top - $bottom > 18.0} {
                tap_strip $kind $body $start $right [expr {$top + 0.9}]
                # The middle of a finger over 36 um is beyond LU.a's 20 um of both strips.
                if {$top - $bottom > 36.0} {
                    tap_column $kind $start [expr {$bottom - 1.6}] [expr {$top + 1.9}]
                }
                set top [expr {$top + 1.9}]
            }
            if {$kind eq "pmos"} {
                rect nwell [expr {$start - 0.8}] [expr {$bottom - 2.4}] [expr {$right + 0.8}] [expr {$top + 0.8}]
            }
        }
        lappend boxes [list $start [expr {$bottom - 1.6}] $right $top]
        set x [expr {$right + $island_gap}]
    }
    set top [lmax [lmap b $boxes {lindex $b 3}]]
    set right [lmax [lmap b $boxes {lindex $b 2}]]
    channel $cell $top $right
}

# -----------------------------------------------------------------------------
# Channels and trunks
# -----------------------------------------------------------------------------
# A channel holds one Metal3 track per net of the row below it. Nets that
# reach more than one channel, and the ports, get a Metal4 trunk at the
# cell's right side, which ends at the top edge for a port.

set track_pitch 0.6

proc channel {cell ytop xright} {
    global pins tracks track_pitch extent
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set nets [lsort -dictionary $nets]
    set base [expr {$ytop + 1.2}]
    foreach net $nets {
        set y [expr {$base + [lsearch -exact $nets $net] * $track_pitch}]
        set xs {}
        foreach pin $pins {
            lassign $pin name x ystart layer
            if {$name ne $net} continue
            if {$layer eq "m2"} {
                wire m2 $x $ystart $x $y
                via via2 $x $y
            } else {
                wire m4 $x $ystart $x $y
                via via3 $x $y
            }
            lappend xs $x
        }
        lappend tracks($cell) [list $net $y [lmin $xs] [lmax $xs]]
    }
    set top [expr {$base + [llength $nets] * $track_pitch + 0.6}]
    set extent($cell) [list [expr {max([lindex $extent($cell) 0], $xright)}] $top]
}

proc trunks {cell ports} {
    global tracks extent cellpins
    lassign $extent($cell) xright ytop
    set count {}
    foreach track $tracks($cell) {
        dict incr count [lindex $track 0]
    }
    set trunk_nets $ports
    foreach net [lsort -dictionary [dict keys $count]] {
        if {[dict get $count $net] > 1 && [lsearch -exact $trunk_nets $net] < 0} {
            lappend trunk_nets $net
        }
    }
    set x [expr {$xright + 1.5}]
    set cellpins($cell) {}
    foreach net $trunk_nets {
        set ys {}
        foreach track $tracks($cell) {
            lassign $track name y x1 x2
            if {$name ne $net} continue
            wire m3 $x1 $y $x $y
            via via3 $x $y
            lappend ys $y
        }
        if {[llength $ys] == 0} {error "$cell: port $net reaches no track"}
        set ylow [lmin $ys]
        set yhigh [lmax $ys]
        if {[lsearch -exact $ports $net] >= 0} {
            set yhigh $ytop
            label_port $net m4 $x [expr {$ytop - 0.2}]
            lappend cellpins($cell) [list $net $x $ytop]
        }
        wire m4 $x $ylow $x $yhigh
        set x [expr {$x + 0.8}]
    }
    set extent($cell) [list [expr {$x + 0.7}] $ytop]
    foreach track $tracks($cell) {
        lassign $track name y x1 x2
        if {$x1 == $x2} continue
        if {![dict exists $count $name] || [lsearch -exact $trunk_nets $name] < 0} {
            wire m3 $x1 $y $x2 $y
        }
    }
}

proc check_fingers {cell} {
    global dev devices fingers
    foreach name $devices($cell) {
        lassign $dev($cell.$name) type nets w l ng
        set want [expr {$type eq "nmos" || $type eq "pmos" ? $ng : 1}]
        set have [expr {[info exists fingers($cell.$name)] ? $fingers($cell.$name) : 0}]
        if {abs($have - $want) > 1e-6} {
            error "$cell: $name is placed $have times of $want"
        }
    }
}

proc start_cell {cell} {
    global cursor extent tracks
    load $cell -force
    set cursor($cell) 0.0
    set extent($cell) {0.0 0.0}
    set tracks($cell) {}
}

proc next_y {cell {gap 2.0}} {
    global extent
    return [expr {[lindex $extent($cell) 1] + $gap}]
}

# -----------------------------------------------------------------------------
# Rows of cells
# -----------------------------------------------------------------------------
# A child's ports leave its top edge on Metal4 and reach the channel above.
proc cell_row {cell y children} {
    global pins cursor cellpins bounds
    set pins {}
    set x $cursor($cell)
    set top $y
    foreach child $children {
        lassign $child master instance connections
        box [g $x]um [g $y]um [g $x]um [g $y]um
        getcell $master
        identify $instance
        lassign [place $instance $x $y] x1 y1 x2 y2
        lassign $bounds($master) bx1 by1
        set dx [expr {$x1 - $bx1}]
        set dy [expr {$y1 - $by1}]
        foreach pin $cellpins($master) {
            lassign $pin port px py
            if {![dict exists $connections $port]} {
                error "$cell: port $port of $instance is not connected"
            }
            lappend pins [list [dict get $connections $port] [expr {$px + $dx}] [expr {$py + $dy - 0.3}] m4]
        }
        set x [expr {$x2 + 8.0}]
        set top [expr {max($top, $y2)}]
    }
    channel $cell $top $x
}

proc finish_cell {cell} {
    global bounds
    select top cell
    set bounds($cell) [box values]
    select clear
}

# -----------------------------------------------------------------------------
# bota
# -----------------------------------------------------------------------------
set serial 0
start_cell bota

row bota res 0.0 {VSS -XRNA:s2 XRNA:s2 XRNB:s2 XRNAO:s2 XRNBO:s2 -XRNA:s2 XRBN:s9}

# NMOS copy leads over their resistors, pair lead alternating in direction
row bota cap [next_y bota 4.0] {VSS XCLAO XCLBO} {VSS XCLT1 XCLT2 XCLT3 XCLT4 XCLT5 XCLT6 XCLT7 XCLT8 XCLT9 XCLT10}

row bota nmos [next_y bota 4.0] {VSS -XMT XMTA:1 XMTB:1 XMT:1 XMT:1 XMTB:1 XMTA:1 \
        XMTA:1 XMTB:1 XMT:1 XMT:1 XMTB:1 XMTA:1 -XMT XMB XMB2}
row bota nmos [next_y bota 4.0] {VSS -XM1 XM1:1 XM2:1 XM2:1 XM1:1 XM3 XM4 \
        XM1:1 XM2:1 XM2:1 XM1:1 -XM1}
row bota nmos [next_y bota 4.0] {VSS -XNA XNA:1 XNB:1 XNAO:1 XNBO:1 XNBO:1 XNAO:1 XNB:1 XNA:1 -XNA}
row bota nmos [next_y bota 4.0] {VSS -XNAC XNAC:2 XNBC:2 XNAOC:2 XNBOC:2 XNBOC:2 XNAOC:2 XNBC:2 XNAC:2 -XNAC XNBN}
row bota pmos [next_y bota 4.0] {VDD -XP1C XP1C:2 XP2C:2 XP1AC:2 XP2AC:2 XP1BC:2 XP2BC:2 \
        XP2BC:2 XP1BC:2 XP2AC:2 XP1AC:2 XP2C:2 XP1C:2 -XP1C}
row bota pmos [next_y bota 4.0] {VDD -XP1 XP1:1 XP2:1 XP1A:1 XP2A:1 XP1B:1 XP2B:1 \
        XP2B:1 XP1B:1 XP2A:1 XP1A:1 XP2:1 XP1:1 -XP1 XPBP XPD XPN}
row bota res [next_y bota 4.0] {VSS -XR1:s2 XR1:s2 XR2:s2 XR1A:s2 XR2A:s2 XR1B:s2 XR2B:s2 -XR1:s2 XRBP:s7}

# PMOS copy leads, mirrored about the copies' centre
row bota cap [next_y bota 4.0] {VDD XCL1A1 XCL2A1 XCL1B1 XCL2B1 XCL2B2 XCL1B2 XCL2A2 XCL1A2}
check_fingers bota
trunks bota {IN XP XN VREF IT VDD VSS}

finish_cell bota

# -----------------------------------------------------------------------------
# cf
# -----------------------------------------------------------------------------
start_cell cf

row cf res 0.0 {VSS -XRLOADD:s3 XRLOADD:s3 XRLOADO:s3 -XRLOADD:s3 \
        -XRMIRD:u4s2 XRMIRD:u4s2 XRMIRZ:u4s2 XRMIRZC:u4s2 XRMIRD:u4s2 XRMIRZ:u4s2 XRMIRZC:u4s2 \
        XRMIRZC:u4s2 XRMIRZ:u4s2 XRMIRD:u4s2 XRMIRZC:u4s2 XRMIRZ:u4s2 XRMIRD:u4s2 -XRMIRD:u4s2 \
        XRCASC:s2 XRSHIFT:s3 XRREP:s2 XRSINK:s3}
row cf nmos [next_y cf 4.0] {VSS -XMLOADD XMLOADD:1 XMLOADO:1 XMLOADO:1 XMLOADD:1 -XMLOADD}
row cf nmos [next_y cf 4.0] {VSS -XMMIRD XMMIRD:1 XMMIRZ:1 XMMIRZC:1 XMMIRZC:1 XMMIRZ:1 XMMIRD:1 \
        XMMIRD:1 XMMIRZ:1 XMMIRZC:1 XMMIRZC:1 XMMIRZ:1 XMMIRD:1 -XMMIRD XMREP XMSINK}
row cf nmos [next_y cf 4.0] {VSS -XMCASND XMCASND:1 XMCASNZ:1 XMCASNZC:1 XMCASNZC:1 XMCASNZ:1 XMCASND:1 \
        XMCASND:1 XMCASNZ:1 XMCASNZC:1 XMCASNZC:1 XMCASNZ:1 XMCASND:1 -XMCASND}
row cf pmos [next_y cf 4.0] {tail -XMINF XMINF:2 XMINREF:2 XMINREF:2 XMINF:2 \
        XMINF:2 XMINREF:2 XMINREF:2 XMINF:2 -XMINF} {F XMCG} {sbuf XMBUFP}
row cf pmos [next_y cf 4.0] {VDD -XMSRCZ XMSRCZ:1 XMSRCZC:1 XMSRCF:1 XMSRCZ:1 XMSRCZC:1 XMSRCF:1 \
        XMSRCZ:1 XMSRCZC:1 XMSRCF:1 XMTAIL XMDIODE XMSHIFTN XMSHIFTB XMSRCF:1 XMSRCZC:1 XMSRCZ:1 \
        XMSRCF:1 XMSRCZC:1 XMSRCZ:1 XMSRCF:1 XMSRCZC:1 XMSRCZ:1 -XMSRCZ}
row cf pmos [next_y cf 4.0] {mid_f XMCASF} {mid_z XMCASZ} {mid_zc XMCASZC} {mid_d XMDIODEC} \
        {mid_s XMSHIFTNC} {mid_b XMSHIFTBC}
row cf res [next_y cf 4.0] {VSS -XRSRCZ:u6 XRSRCZ:u6 XRSRCZC:u6 XRSRCF:u6 XRSRCZ:u6 XRSRCZC:u6 XRSRCF:u6 \
        XRSRCZ:u6 XRSRCZC:u6 XRSRCF:u6 XRTAIL XRDIODE XRSHIFTN XRSHIFTB XRSRCF:u6 XRSRCZC:u6 XRSRCZ:u6 \
        XRSRCF:u6 XRSRCZC:u6 XRSRCZ:u6 XRSRCF:u6 XRSRCZC:u6 XRSRCZ:u6 -XRSRCZ:u6}
row cf cap [next_y cf 4.0] {VSS XCCOMP XCLEADZ XCLEADZC}
check_fingers cf
trunks cf {F Z ZC LA LB VREF IBC VDD VSS}
finish_cell cf

# -----------------------------------------------------------------------------
# zc_cfta
# -----------------------------------------------------------------------------
start_cell zc_cfta
cell_row zc_cfta 0.0 [list \
    [list cf XCF {F F Z Z ZC ZC LA LOOP LB LOOP VREF VREF IBC IBC VDD VDD VSS VSS}] \
    [list bota XOTA {IN Z XP XP XN XN VREF VREF IT IT VDD VDD VSS VSS}]]
trunks zc_cfta {F Z ZC XP XN VREF IT IBC VDD VSS}
finish_cell zc_cfta

# -----------------------------------------------------------------------------
# MIM array
# -----------------------------------------------------------------------------
# Columns of equal units in one band, 6 of C1 and 4 of C2 mirrored about the
# middle. The bottom plates join a Metal5 plane on VSS, and a substrate
# ring on VSS runs round the array.
start_cell mim_array
set y 0.0
set bands [list $mim_columns]
set last [expr {[llength $bands] - 1}]
for {set band 0} {$band <= $last} {incr band} {
    set columns [lindex $bands $band]
    set pins {}
    set x 0.0
    set band_top $y
    foreach column $columns {
        set net [dict get {C1 Z1 C2 Z2 D VSS} $column]
        lassign [cap_piece mim_array $column $mim_unit $mim_unit [expr {$column eq "D"}] [list $net VSS] $x $y $mim_rows] x1 y1 x2 y2
        set x [expr {$x2 + 1.2}]
        set band_top [expr {max($band_top, $y2)}]
    }
    rect m5 0 $y [expr {$x - 1.2}] [expr {$band_top - 3.55}]
    if {$band == $last} {
        tap_ring VSS -4.0 -4.0 [expr {$x + 2.8}] [expr {$band_top + 1.5}]
        channel mim_array [expr {$band_top + 1.5}] [expr {$x + 2.8}]
    } else {
        channel mim_array $band_top [expr {$x + 2.8}]
        set y [next_y mim_array 2.0]
    }
}
trunks mim_array {Z1 Z2 VSS}
finish_cell mim_array

# -----------------------------------------------------------------------------
# VREF filter
# -----------------------------------------------------------------------------
start_cell vref_filter
row vref_filter res 0.0 {VSS XRV}
row vref_filter cap [next_y vref_filter 4.0] {VSS XCV1 XCV2}
check_fingers vref_filter
trunks vref_filter {VREF VRL VSS}
finish_cell vref_filter

# -----------------------------------------------------------------------------
# biquad_hq
# -----------------------------------------------------------------------------
start_cell biquad_hq
cell_row biquad_hq 0.0 [list \
    [list zc_cfta XA {F IN Z Z1 ZC HP XP IN XN F2 VREF VRL IT IT1 IBC IC1 VDD VDD VSS VSS}] \
    [list zc_cfta XB {F F2 Z Z2 ZC BP XP IN XN OUT VREF VRL IT IT2 IBC IC2 VDD VDD VSS VSS}] \
    [list mim_array XMIM {Z1 Z1 Z2 Z2 VSS VSS}] \
    [list vref_filter XVREF {VREF VREF VRL VRL VSS VSS}]]
trunks biquad_hq {IN OUT HP BP VREF IT1 IT2 IC1 IC2 VDD VSS}
finish_cell biquad_hq

# -----------------------------------------------------------------------------
# GDS
# -----------------------------------------------------------------------------
# Only one 'gds write' per session: a second write of a cell loses the pSD
# that Magic grows over each rppd body. Another top (bota, cf, zc_cfta) can be
# chosen by setting 'top' before this script is sourced.
if {![info exists top]} {set top biquad_hq}
load $top
gds write build/layout/$top.gds
quit -noprompt
