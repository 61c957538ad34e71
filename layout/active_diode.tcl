# DEVICE TABLE
# One block per subcircuit of cells/active_diode.spice, with its devices as
# in the netlist: name, model (n or p), w, l, nf, drain, gate, source. Bodies
# are GND for n and VBAT for p. Nets not among the ports are local to the
# instance. Redraw from here whenever a netlist size changes.
# Rows fill in table order, so each block lists the turn-off path first: the
# turn-on filter, output gate, decision, second stage and input pair of the
# comparator, and the driver from its output stage down to the mux, which
# then sits next to the comparator's output.
set subcircuits {
    adiode_comparator {AC GN GNX EN FORCE IB OUT VBAT GND} {
        XMNBD  n 1    0.5  1  BODY    RB      GND
        XMPBD  p 6    2    6  BODY    IB      BE
        XMPBE  p 2    0.5  1  BE      GNS     VBAT
        XMNBB  n 1    0.5  1  BODYB   BODY    GND
        XMPBB  p 1    0.5  1  BODYB   BODY    VBAT
        XMNBR  n 1    0.5  1  CHARGE  BODYB   GND
        XMPBR  p 2    0.5  1  CHARGE  BODYB   VBAT
        XMNRR  n 2    0.5  1  RAMP    BODYB   GND
        XMNRE  n 2    0.5  1  RAMP    ENB     GND
        XMNOK  n 1    0.5  1  ONOKB   RAMP    GND
        XMPOK  p 1    0.5  1  ONOKB   RAMP    VBAT
        XMNOB  n 1    0.5  1  OUTB    OUT     GND
        XMPOB  p 1    0.5  1  OUTB    OUT     VBAT
        XMNO5  n 1    0.5  1  OUT     ONOKB   O5
        XMNO6  n 1    0.5  1  O5      OUTB    GND
        XMPO5  p 8    0.5  1  OUT     ONOKB   O4
        XMPO6  p 8    0.5  1  OUT     OUTB    O4
        XMPO4  p 8    0.5  1  O4      ACHI    O3
        XMPO3  p 8    0.5  1  O3      ENB     O2
        XMPO2  p 8    0.5  1  O2      OFFQ    O1
        XMPO1  p 8    0.5  1  O1      T1      VBAT
        XMNO1  n 6    0.5  2  OUT     T1      GND
        XMNO2  n 1    0.5  1  OUT     OFFQ    GND
        XMNO3  n 1    0.5  1  OUT     ENB     GND
        XMNO4  n 1    0.5  1  OUT     ACHI    GND
        XMNT1  n 0.5  1    1  T1      Z       GND
        XMNT2  n 1    0.5  1  T1      MINON   GND
        XMPT1  p 4    0.5  1  T1M     Z       VBAT
        XMPT2  p 4    0.5  1  T1      MINON   T1M
        XMPZH  p 2    0.5  1  Z       MINONB  T
        XMN2A  n 4    1    1  DA      DA      GND
        XMN2B  n 4    1    1  Z       DA      GND
        XMP2A  p 8    0.5  2  DA      RA      T
        XMP2B  p 8    0.5  2  Z       RB      T
        XMPT   p 10   2    5  T       IB      VBAT
        XMPTS  p 2    0.5  1  T       GNB     TB
        XMPTB  p 18   2    9  TB      IB      VBAT
        XMNCA  n 16   0.5  2  RA      VC      CA
        XMNCB  n 16   0.5  2  RB      VC      CB
        XMPDA  p 4    2    2  RA      RA      SA
        XMPDB  p 4    2    2  RB      RB      SB
        XMPSW  p 1    0.5  1  RB      RCCB    OS
        XMPOS  p 6    2    3  OS      IB      VBAT
        XMN1A  n 40   1.25 5  CA      VG      GND
        XMN1B  n 40   1.25 5  CB      VG      AC
        XMPIB  p 4    2    2  IB      IB      VBAT
        XMPVG  p 4    2    2  VGM     IB      VBAT
        XMPVG2 p 16   2    8  VG      IB      VGM
        XMN0   n 16   1.25 2  VG      VG      GND
        XMPVC  p 2    4    1  VC      IB      VBAT
        XMNVC  n 1    4    1  VC      VC      GND
        XMPLA  p 24   2    12 SA      IB      VBAT
        XMPLB  p 24   2    12 SB      IB      VBAT
        XMPAL  p 0.42 2    1  ACLO    AC      VBAT
        XMNAL  n 4    0.5  1  ACLO    AC      GND
        XMPAH  p 2    0.5  1  ACHI    ACLO    VBAT
        XMNAH  n 1    0.5  1  ACHI    ACLO    GND
        XMPS1  p 2    0.5  1  GNB     GN      VBAT
        XMNS1  n 1    0.5  1  GNB     GN      GND
        XMPS2  p 2    0.5  1  GNS     GNB     VBAT
        XMNS2  n 1    0.5  1  GNS     GNB     GND
        XMPS3  p 2    0.5  1  GNXB    GNX     VBAT
        XMNS3  n 1    0.5  1  GNXB    GNX     GND
        XMPD1  p 0.5  12   1  DLY     GNS     VBAT
        XMND1  n 0.5  20   1  DLY     GNS     GND
        XMCD1  n 2    4    1  GND     DLY     GND
        XMPD2  p 1    0.5  1  GNLATE  DLY     VBAT
        XMND2  n 1    0.5  1  GNLATE  DLY     GND
        XMPD3  p 1    0.5  1  GNLATEB GNLATE  VBAT
        XMND3  n 1    0.5  1  GNLATEB GNLATE  GND
        XMPM1  p 2    0.5  1  M1      GNB     VBAT
        XMPM2  p 2    0.5  1  MINON   GNLATE  M1
        XMNM1  n 1    0.5  1  MINON   GNB     GND
        XMNM2  n 1    0.5  1  MINON   GNLATE  GND
        XMPM3  p 2    0.5  1  MINONB  MINON   VBAT
        XMNM3  n 1    0.5  1  MINONB  MINON   GND
        XMPF1  p 2    0.5  1  F1      GNS     VBAT
        XMPF2  p 2    0.5  1  SETOFF  GNLATEB F1
        XMNF1  n 1    0.5  1  SETOFF  GNS     GND
        XMNF2  n 1    0.5  1  SETOFF  GNLATEB GND
        XMCPO  p 4    4    1  VBAT    PO      VBAT
        XMNPO  n 0.5  20   1  PO      VBAT    GND
        XMPPO  p 1    0.5  1  PORB    PO      VBAT
        XMNPO2 n 1    0.5  1  PORB    PO      GND
        XMPE1  p 2    0.5  1  ENB     EN      VBAT
        XMNE1  n 1    0.5  1  ENB     EN      GND
        XMPE2  p 2    0.5  1  FORCEB  FORCE   VBAT
        XMNE2  n 1    0.5  1  FORCEB  FORCE   GND
        XMPC1  p 1    0.5  1  CLR     FORCEB  VBAT
        XMPC2  p 1    0.5  1  CLR     EN      VBAT
        XMPC3  p 1    0.5  1  CLR     PORB    VBAT
        XMNC1  n 2    0.5  1  CLR     FORCEB  C1
        XMNC2  n 2    0.5  1  C1      EN      C2
        XMNC3  n 2    0.5  1  C2      PORB    GND
        XMPC4  p 2    0.5  1  CLRB    CLR     VBAT
        XMNC4  n 1    0.5  1  CLRB    CLR     GND
        XMPAC  p 1    0.5  1  ACLB    AC      VBAT
        XMNAC  n 1    0.5  1  ACLB    AC      GND
        XMPR1  p 1    0.5  1  RST     GNXB    VBAT
        XMPR2  p 1    0.5  1  RST     CLRB    VBAT
        XMPR3  p 1    0.5  1  RST     ACLB    VBAT
        XMNR1  n 3    0.5  1  RST     GNXB    R1
        XMNR2  n 3    0.5  1  R1      CLRB    R2
        XMNR3  n 3    0.5  1  R2      ACLB    GND
        XMPA1  p 2    0.5  1  A1      RST     VBAT
        XMPA2  p 2    0.5  1  RCCQ    RCCB    A1
        XMNA1  n 1    0.5  1  RCCQ    RST     GND
        XMNA2  n 1    0.5  1  RCCQ    RCCB    GND
        XMPA3  p 2    0.5  1  A2      GNS     VBAT
        XMPA4  p 2    0.5  1  RCCB    RCCQ    A2
        XMNA3  n 1    0.5  1  RCCB    GNS     GND
        XMNA4  n 1    0.5  1  RCCB    RCCQ    GND
        XMPB1  p 2    0.5  1  B1      RST     VBAT
        XMPB2  p 2    0.5  1  OFFQ    OFFB    B1
        XMNB1  n 1    0.5  1  OFFQ    RST     GND
        XMNB2  n 1    0.5  1  OFFQ    OFFB    GND
        XMPB3  p 2    0.5  1  B2      SETOFF  VBAT
        XMPB4  p 2    0.5  1  OFFB    OFFQ    B2
        XMNB3  n 1    0.5  1  OFFB    SETOFF  GND
        XMNB4  n 1    0.5  1  OFFB    OFFQ    GND
    }
    lowside_driver {IN PH SEL FORCE GN VBAT GND} {
        XMPO   p 400  0.5  40 GN      P       VBAT
        XMNO   n 200  0.5  20 GN      N       GND
        XMP2   p 80   0.5  8  P       E       VBAT
        XMN2   n 40   0.5  4  N       E       GND
        XMTN   n 12   0.5  1  N       VBAT    P
        XMTP   p 24   0.5  2  N       GND     P
        XMP1   p 16   0.5  2  E       DB      VBAT
        XMN1   n 8    0.5  1  E       DB      GND
        XMPI   p 12   0.5  1  DB      IN      M2
        XMNI   n 3    0.5  1  N2      IN      GND
        XMPSB  p 12   0.5  1  DB      SELB    M2
        XMNSB  n 3    0.5  1  DB      SELB    N2
        XMPP   p 12   0.5  1  M2      PH      M1
        XMNP   n 3    0.5  1  N1      PH      GND
        XMPSA  p 12   0.5  1  M2      SEL     M1
        XMNSA  n 3    0.5  1  DB      SEL     N1
        XMPF   p 12   0.5  1  M1      FORCE   VBAT
        XMNF   n 2    0.5  1  DB      FORCE   GND
        XMPS   p 2    0.5  1  SELB    SEL     VBAT
        XMNS   n 1    0.5  1  SELB    SEL     GND
    }
    power_nmos {AC GN GND} {
        XMN    n 4900 0.5  490 AC     GN      GND
    }
}

# capacitors: name, subcircuit, top plate, bottom plate, w, l
set capacitors {
    XCVG adiode_comparator VG GND 20 20
    XCON adiode_comparator RAMP GND 17 17
}

# resistors, all sky130_fd_pr__res_high_po_0p35: name, subcircuit, ends, body, l
set resistors {
    XRON adiode_comparator CHARGE RAMP GND 25
}

# instances of the top cell as in the netlist, in placement order from the
# switch upwards
set instances {
    XSW  power_nmos        {AC GN GND}
    XDRV lowside_driver    {OUT PH SEL FORCE GN VBAT GND}
    XCMP adiode_comparator {AC GN GNX EN FORCE IB OUT VBAT GND}
}
set ports {AC GN GNX PH SEL FORCE EN IB VBAT GND}

# Matched pairs are interleaved A B B A between one dummy finger at each
# end, two fingers a unit where the finger count is even.
set matched {
    XCMP XMN1A XMN1B
    XCMP XMNCA XMNCB
    XCMP XMPDA XMPDB
    XCMP XMPLA XMPLB
    XCMP XMP2A XMP2B
    XCMP XMN2A XMN2B
}

# power switch: subarrays stacked, each a multi-finger device in a guard ring
set power_device XSW.XMN
set power_rows 5

# FLOORPLAN
set row_width 110.0        ;# longest device row
set track_pitch 1.0
set track_width 0.5
set column_width 0.32
set fast_nets {XCMP.Z XCMP.RB XCMP.RA XCMP.T1 OUT XCMP.BODY XCMP.T XCMP.DA XCMP.CB XCMP.CA}
set device_gap 0.9
set stripe_width 4.0       ;# power straps on met4 and met5
set stripe_space 1.6
set bus_height 10.0        ;# met5 buses of AC and GND

# UNITS
units internal
snap internal
set grid_unit [cif scale out]
proc i {um} {
    global grid_unit
    return [expr {int(round($um / $grid_unit))}]
}

# Rows are laid out once without drawing, to find their columns.
set drawing 1
proc rect {layer x0 y0 x1 y1} {
    if {!$::drawing} {return}
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}
proc center_rect {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# VIAS
proc via1 {x y {height 0.26}} {
    center_rect via1 $x $y 0.26 $height
    center_rect m1 $x $y 0.36 $height
}
proc via2 {x y} {
    center_rect via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    center_rect via3 $x $y 0.32 0.32
}
proc via_area {layer x0 y0 x1 y1 inset} {
    set x0 [expr {$x0 + $inset}]
    set y0 [expr {$y0 + $inset}]
    set x1 [expr {$x1 - $inset}]
    set y1 [expr {$y1 - $inset}]
    if {$x1 > $x0 && $y1 > $y0} {
        rect $layer $x0 $y0 $x1 $y1
    }
}

# DEVICE CELLS
# Each generator cell is written once, then read back from its .mag file
# to find the contact strips and gate contacts that the router lands on.
# The toolkit's own cell names are hashes that collide, so names are
# built from the sizes.
proc device_cell {type name params} {
    set params [dict merge [sky130::${type}_defaults] $params]
    if {[cellname list exists $name] == 0} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        popstack
        load $name
        save $name
        if {[cellname list exists active_diode] ne "0"} {
            load active_diode
        }
    }
    return $name
}

proc read_shapes {name} {
    global grid_unit
    set shapes [dict create]
    set file [open $name.mag]
    set layer ""
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list [expr {$x0 * $grid_unit}] \
                [expr {$y0 * $grid_unit}] [expr {$x1 * $grid_unit}] [expr {$y1 * $grid_unit}]]
        }
    }
    close $file
    return $shapes
}

# strips: {x y0 y1} of each source or drain contact, left to right
# gates: {x0 y0 x1 y1} of the gate contacts' met1
# extent: {x0 y0 x1 y1} of the drawn layers
proc device_geometry {name} {
    set shapes [read_shapes $name]
    set strips {}
    foreach layer {mvndiffc mvpdiffc} {
        if {[dict exists $shapes $layer]} {
            foreach shape [dict get $shapes $layer] {
                lassign $shape x0 y0 x1 y1
                lappend strips [list [expr {($x0 + $x1) / 2.0}] $y0 $y1]
            }
        }
    }
    # met1 over each strip sets its height
    set merged {}
    foreach strip [lsort -real -index 0 $strips] {
        lassign $strip x y0 y1
        foreach shape [dict get $shapes metal1] {
            lassign $shape mx0 my0 mx1 my1
            if {$mx0 <= $x && $mx1 >= $x && $my0 <= $y1 && $my1 >= $y0} {
                set y0 [expr {min($y0, $my0)}]
                set y1 [expr {max($y1, $my1)}]
            }
        }
        lappend merged [list $x $y0 $y1]
    }
    set gates {}
    foreach shape [dict get $shapes polycont] {
        lassign $shape gx0 gy0 gx1 gy1
        foreach metal [dict get $shapes metal1] {
            lassign $metal mx0 my0 mx1 my1
            if {$mx0 < [lindex $shape 2] && $mx1 > [lindex $shape 0] && $my0 < [lindex $shape 3] && $my1 > [lindex $shape 1]} {
                set gx0 [expr {min($gx0, $mx0)}]
                set gy0 [expr {min($gy0, $my0)}]
                set gx1 [expr {max($gx1, $mx1)}]
                set gy1 [expr {max($gy1, $my1)}]
            }
        }
        lappend gates [list $gx0 $gy0 $gx1 $gy1]
    }
    set extent {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $shapes {
        if {$layer in {checkpaint properties}} {continue}
        foreach shape $list {
            lassign $shape x0 y0 x1 y1
            lassign $extent ex0 ey0 ex1 ey1
            set extent [list [expr {min($ex0, $x0)}] [expr {min($ey0, $y0)}] \
                [expr {max($ex1, $x1)}] [expr {max($ey1, $y1)}]]
        }
    }
    return [dict create strips $merged gates [lsort -unique $gates] extent $extent]
}

# w is the total width, as in the netlist; the generator takes one finger's
proc mos_cell {kind w l nf {guard 0}} {
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set finger [expr {$w / double($nf)}]
    set params [dict create w $finger l $l nf $nf guard $guard topc 1 botc $guard full_metal 1]
    set name [string map {. p} ${kind}mos_w${finger}_l${l}_nf${nf}_g${guard}]
    return [device_cell $type $name $params]
}

# NETLIST
# Flatten the instances into one list of placed devices:
# {name kind w l nf drain gate source body}
proc net_name {instance local ports connections} {
    set index [lsearch -exact $ports $local]
    if {$index >= 0} {
        return [lindex $connections $index]
    }
    return $instance.$local
}

set port_lists [dict create]
set device_lists [dict create]
foreach {subcircuit ports_of rows} $subcircuits {
    dict set port_lists $subcircuit $ports_of
    dict set device_lists $subcircuit $rows
}
set flat {}
foreach {instance subcircuit connections} $instances {
    set ports_of [dict get $port_lists $subcircuit]
    set rows [dict get $device_lists $subcircuit]
    foreach {name kind w l nf drain gate source} $rows {
        set body [expr {$kind eq "n" ? "GND" : "VBAT"}]
        set nets {}
        foreach local [list $drain $gate $source] {
            lappend nets [net_name $instance $local $ports_of $connections]
        }
        lappend flat [list $instance.$name $kind $w $l $nf {*}$nets $body]
    }
}
# passives: {name kind size net net}, with the capacitor's top plate or
# the resistor's first end first
set passives {}
foreach {name subcircuit top bottom w l} $capacitors {
    foreach {instance cell connections} $instances {
        if {$cell eq $subcircuit} {
            set ports_of [dict get $port_lists $subcircuit]
            lappend passives [list $instance.$name c [list $w $l] \
                [net_name $instance $top $ports_of $connections] \
                [net_name $instance $bottom $ports_of $connections]]
        }
    }
}
foreach {name subcircuit first second body l} $resistors {
    foreach {instance cell connections} $instances {
        if {$cell eq $subcircuit} {
            set ports_of [dict get $port_lists $subcircuit]
            lappend passives [list $instance.$name r $l \
                [net_name $instance $first $ports_of $connections] \
                [net_name $instance $second $ports_of $connections]]
        }
    }
}

proc find_device {name} {
    global flat
    foreach device $flat {
        if {[lindex $device 0] eq $name} {return $device}
    }
    error "no device $name in the table"
}

# PLACEMENT UNITS
# A unit is one generator cell with its terminal nets: {cell strip_nets
# gate_net kind}. A block is a list of units kept together in one row: one
# device, or a matched pair with its dummies.
set pair_of [dict create]
foreach {instance a b} $matched {
    dict set pair_of $instance.$a $instance.$b
}
set blocks {}
set skip {}
foreach device $flat {
    lassign $device name kind w l nf drain gate source body
    if {$name eq $power_device || $name in $skip} {continue}
    if {[dict exists $pair_of $name]} {
        set other [find_device [dict get $pair_of $name]]
        lappend skip [lindex $other 0]
        if {[lindex $other 4] != $nf || [lindex $other 2] != $w} {
            error "$name and its pair differ"
        }
        set finger [expr {$w / double($nf)}]
        set dummy [mos_cell $kind $finger $l 1]

        # Pairs of an even finger count are drawn two fingers a unit, so
        # that the two fingers share one drain strip as in the netlist.
        set unit_nf [expr {$nf % 2 == 0 ? 2 : 1}]
        set cell [mos_cell $kind [expr {$finger * $unit_nf}] $l $unit_nf]
        set a [list $source $gate $drain]
        set b [list [lindex $other 7] [lindex $other 6] [lindex $other 5]]
        set sequence {}
        for {set k 0} {$k < $nf / $unit_nf} {incr k} {
            if {$k % 2 == 0} {
                lappend sequence $a $b
            } else {
                lappend sequence $b $a
            }
        }
        set block [list [list $dummy [list $body $body] $body $kind]]
        foreach terminals $sequence {
            lassign $terminals s g d
            set strip_nets [list $s $d]
            if {$unit_nf == 2} {lappend strip_nets $s}
            lappend block [list $cell $strip_nets $g $kind]
        }
        lappend block [list $dummy [list $body $body] $body $kind]
        lappend blocks $block
        continue
    }
    set cell [mos_cell $kind $w $l $nf]
    set strip_nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strip_nets [expr {$k % 2 == 0 ? $source : $drain}]
    }
    lappend blocks [list [list $cell $strip_nets $gate $kind]]
}

# TOP CELL
cellname create active_diode
load active_diode
set geometry [dict create]
proc geometry_of {cell} {
    global geometry
    if {![dict exists $geometry $cell]} {
        dict set geometry $cell [device_geometry $cell]
    }
    return [dict get $geometry $cell]
}

proc place {cell x y} {
    if {!$::drawing} {return}
    getcell $cell child 0 0 parent [i $x] [i $y]
}

proc tap_strip {kind x0 x1 y} {
    if {!$::drawing} {return}
    box values [i $x0] [i [expr {$y - 0.085}]] [i $x1] [i [expr {$y + 0.085}]]
    if {$kind eq "n"} {
        paint mvpsc
        set diffusion mvpsd
    } else {
        paint mvnsc
        set diffusion mvnsd
    }
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x0 - 0.12}] [expr {$y - 0.125}] [expr {$x1 + 0.12}] [expr {$y + 0.125}]
    rect mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.06}] [expr {$y - 0.115}] [expr {$x1 + 0.06}] [expr {$y + 0.115}]
}

# Draw the units of one row from x0 with the tap centred on y_tap; returns
# the row's columns and its top.
proc draw_row {kind row x0 y_tap} {
    global column_width device_gap
    set columns {}
    set body [expr {$kind eq "n" ? "GND" : "VBAT"}]
    set x [expr {$x0 + 1.0}]
    set top [expr {$y_tap + 1.0}]
    foreach unit $row {
        lassign $unit cell strip_nets gate_net
        set g [geometry_of $cell]
        lassign [dict get $g extent] ex0 ey0 ex1 ey1
        set origin_x [expr {$x - $ex0}]
        set origin_y [expr {$y_tap + 0.8 - $ey0}]
        place $cell $origin_x $origin_y
        set top [expr {max($top, $origin_y + $ey1)}]
        set strips [dict get $g strips]

        # source and drain columns
        foreach strip $strips net $strip_nets {
            lassign $strip sx sy0 sy1
            set cx [expr {$origin_x + $sx}]
            set y0 [expr {$origin_y + $sy0}]
            set y1 [expr {$origin_y + $sy1}]
            set height [expr {max(0.26, $y1 - $y0)}]
            via1 $cx [expr {($y0 + $y1) / 2.0}] $height
            lappend columns [list $net $cx [expr {($y0 + $y1) / 2.0 - $height / 2.0 - 0.03}]]
        }

        # gate bar over every gate contact, and its column
        set gx0 1e9
        set gx1 -1e9
        foreach gate [dict get $g gates] {
            lassign $gate mx0 my0 mx1 my1
            set gx0 [expr {min($gx0, $mx0)}]
            set gx1 [expr {max($gx1, $mx1)}]
            set gy0 $my0
            set gy1 $my1
        }
        set pitch [expr {[lindex $strips 1 0] - [lindex $strips 0 0]}]
        if {$pitch >= 1.0} {
            set column_x [expr {($gx0 + $gx1) / 2.0}]
            if {[llength $strips] > 2} {
                set column_x [expr {([lindex $strips 0 0] + [lindex $strips 1 0]) / 2.0}]
            }
            set right $ex1
        } else {
            set column_x [expr {[lindex $strips end 0] + 0.7}]
            set gx1 [expr {$column_x + 0.18}]
            set right [expr {max($ex1, $gx1)}]
        }
        set cx [expr {$origin_x + $column_x}]
        set cy [expr {$origin_y + ($gy0 + $gy1) / 2.0}]
        rect m1 [expr {$origin_x + $gx0}] [expr {$origin_y + $gy0}] [expr {$origin_x + $gx1}] [expr {$origin_y + $gy1}]
        center_rect m1 $cx $cy 0.36 0.30
        via1 $cx $cy
        lappend columns [list $gate_net $cx [expr {$cy - 0.16}]]
        set x [expr {$origin_x + $right + $device_gap}]
    }

    # body tap along the row and its column at the left end
    tap_strip $kind [expr {$x0 - 0.2}] [expr {$x - 0.3}] $y_tap
    center_rect m1 $x0 $y_tap 0.36 0.30
    via1 $x0 $y_tap
    lappend columns [list $body $x0 [expr {$y_tap - 0.16}]]
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 1.0}] [expr {$y_tap - 0.8}] [expr {$x + 0.5}] [expr {$top + 0.6}]
    }
    return [list $columns $top $x]
}

# ROWS
# Blocks go into bands in table order, each band an NMOS row with the PMOS
# row above it, so that the devices of one function sit close together.
proc block_width {block} {
    set width 0.0
    foreach unit $block {
        set extent [dict get [geometry_of [lindex $unit 0]] extent]
        set width [expr {$width + [lindex $extent 2] - [lindex $extent 0] + 2.0}]
    }
    return $width
}
proc band_rows {blocks width} {
    set rows {}
    set band [dict create n {} p {}]
    set used [dict create n 0.0 p 0.0]
    foreach block $blocks {
        set kind [lindex $block 0 3]
        set size [block_width $block]
        if {[dict get $used $kind] + $size > $width && [llength [dict get $band $kind]] > 0} {
            foreach k {n p} {
                if {[llength [dict get $band $k]] > 0} {lappend rows [list $k [dict get $band $k]]}
            }
            set band [dict create n {} p {}]
            set used [dict create n 0.0 p 0.0]
        }
        dict set band $kind [concat [dict get $band $kind] $block]
        dict set used $kind [expr {[dict get $used $kind] + $size}]
    }
    foreach k {n p} {
        if {[llength [dict get $band $k]] > 0} {lappend rows [list $k [dict get $band $k]]}
    }
    return $rows
}
set rows [band_rows $blocks $row_width]

# POWER SWITCH
# Each subarray has alternating GND and AC strips. Every strip carries
# met1 and met2 with via1 along its length; AC strips drop into the upper
# met3 band and GND strips into the lower one, and the met4/met5 stripes
# take each band to its own met5 bus. Straps and via counts carry 0.7 A
# peak (0.5 A RMS) within the kit's RMS current limits at 90 C.
lassign [find_device $power_device] - - power_w power_l power_nf
if {$power_nf % $power_rows != 0} {
    error "$power_nf fingers do not divide into $power_rows subarrays"
}
set sub_nf [expr {$power_nf / $power_rows}]
set sub_cell [mos_cell n [expr {$power_w / double($power_rows)}] $power_l $sub_nf 1]
set sub [geometry_of $sub_cell]
lassign [dict get $sub extent] px0 py0 px1 py1
set sub_height [expr {$py1 - $py0 + 0.5}]
set strips [dict get $sub strips]
set band_gap 0.3

# left side of the guard ring, tied to the ground band by metal
set ring {1e9 0 0 0}
foreach shape [dict get [read_shapes $sub_cell] mvpsubdiffcont] {
    lassign $shape x0 y0 x1 y1
    if {$y1 - $y0 > $x1 - $x0 && $x0 < [lindex $ring 0]} {set ring $shape}
}
set array_x0 [expr {-$px0}]
set array_top 0.0
set stripe_pitch [expr {$stripe_width + $stripe_space}]
set first_strip [expr {$array_x0 + [lindex $strips 0 0]}]
set last_strip [expr {$array_x0 + [lindex $strips end 0]}]
set stripe_count [expr {int(($last_strip - $first_strip + $stripe_space) / $stripe_pitch)}]
set stripe_x0 [expr {($first_strip + $last_strip) / 2.0 - ($stripe_count * $stripe_pitch - $stripe_space) / 2.0}]
set rail_x [expr {$array_x0 + $px1 + 1.0}]
set array_bottom [expr {-$power_rows * $sub_height}]
set gate_ys {}
for {set r 0} {$r < $power_rows} {incr r} {
    set oy [expr {-($r + 0.5) * $sub_height - ($py0 + $py1) / 2.0}]
    place $sub_cell $array_x0 $oy
    set k 0
    foreach strip $strips {
        lassign $strip sx sy0 sy1
        set x [expr {$array_x0 + $sx}]
        set y0 [expr {$oy + $sy0}]
        set y1 [expr {$oy + $sy1}]
        set middle [expr {($y0 + $y1) / 2.0}]
        rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
        rect m1 [expr {$x - 0.18}] $y0 [expr {$x + 0.18}] $y1
        rect m2 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
        if {$k % 2 == 0} {
            rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.1}] [expr {$x + 0.14}] [expr {$middle - $band_gap - 0.1}]
        } else {
            rect via2 [expr {$x - 0.14}] [expr {$middle + $band_gap + 0.1}] [expr {$x + 0.14}] [expr {$y1 - 0.1}]
        }
        incr k
    }
    lassign [lindex $strips 0] - sy0 sy1
    set y0 [expr {$oy + $sy0}]
    set y1 [expr {$oy + $sy1}]
    set middle [expr {($y0 + $y1) / 2.0}]
    set bx0 [expr {$first_strip - 0.5}]
    set bx1 [expr {$last_strip + 0.5}]
    lassign $ring rx0 ry0 rx1 ry1
    set rx [expr {$array_x0 + ($rx0 + $rx1) / 2.0}]
    rect mcon [expr {$array_x0 + $rx0}] [expr {$oy + $ry0}] [expr {$array_x0 + $rx1}] [expr {$oy + $ry1}]
    rect m1 [expr {$rx - 0.18}] [expr {$oy + $ry0 - 0.06}] [expr {$rx + 0.18}] [expr {$oy + $ry1 + 0.06}]
    rect via1 [expr {$rx - 0.13}] $y0 [expr {$rx + 0.13}] [expr {$middle - $band_gap}]
    rect m2 [expr {$rx - 0.16}] [expr {$y0 - 0.03}] [expr {$rx + 0.16}] [expr {$middle - $band_gap + 0.03}]
    rect via2 [expr {$rx - 0.14}] [expr {$y0 + 0.1}] [expr {$rx + 0.14}] [expr {$middle - $band_gap - 0.1}]
    rect m3 [expr {$rx - 0.5}] $y0 $bx1 [expr {$middle - $band_gap}]
    rect m3 $bx0 [expr {$middle + $band_gap}] $bx1 $y1
    for {set s 0} {$s < $stripe_count} {incr s} {
        set sx0 [expr {$stripe_x0 + $s * $stripe_pitch}]
        set sx1 [expr {$sx0 + $stripe_width}]
        if {$s % 2 == 0} {
            via_area via3 $sx0 $y0 $sx1 [expr {$middle - $band_gap}] 0.1
        } else {
            via_area via3 $sx0 [expr {$middle + $band_gap}] $sx1 $y1 0.1
        }
    }

    # gate bars above and below the fingers, out to the rail
    set bar_x0 1e9
    set bar_ys {}
    foreach gate [dict get $sub gates] {
        lassign $gate gx0 gy0 - gy1
        set bar_x0 [expr {min($bar_x0, $array_x0 + $gx0)}]
        lappend bar_ys [expr {$oy + ($gy0 + $gy1) / 2.0}]
    }
    foreach y [lsort -unique -real $bar_ys] {
        rect m1 $bar_x0 [expr {$y - 0.115}] [expr {$rail_x + 0.18}] [expr {$y + 0.115}]
        center_rect m1 $rail_x $y 0.36 0.30
        via1 $rail_x $y
        lappend gate_ys $y
    }
}
set gate_ys [lsort -unique -real $gate_ys]

# stripes and buses
set bus_top_y0 [expr {$array_top + 0.5}]
set bus_top_y1 [expr {$bus_top_y0 + $bus_height}]
set bus_bottom_y1 [expr {$array_bottom - 0.5}]
set bus_bottom_y0 [expr {$bus_bottom_y1 - $bus_height}]
set bus_x0 $stripe_x0
set bus_x1 [expr {$stripe_x0 + $stripe_count * $stripe_pitch - $stripe_space}]
rect m5 $bus_x0 $bus_top_y0 $bus_x1 $bus_top_y1
rect m5 $bus_x0 $bus_bottom_y0 $bus_x1 $bus_bottom_y1
for {set s 0} {$s < $stripe_count} {incr s} {
    set sx0 [expr {$stripe_x0 + $s * $stripe_pitch}]
    set sx1 [expr {$sx0 + $stripe_width}]
    rect m4 $sx0 $array_bottom $sx1 $array_top
    if {$s % 2 == 0} {
        set end [expr {$bus_top_y0 - $stripe_space}]
        rect m5 $sx0 $bus_bottom_y0 $sx1 $end
        via_area via4 $sx0 $array_bottom $sx1 [expr {min($end, $array_top)}] 0.15
    } else {
        set end [expr {$bus_bottom_y1 + $stripe_space}]
        rect m5 $sx0 $end $sx1 $bus_top_y1
        via_area via4 $sx0 [expr {max($end, $array_bottom)}] $sx1 $array_top 0.15
    }
}

# CHANNELS
# Channel 0 lies over the switch and takes GN from the gate rail and AC and
# GND from one stripe each. Each further channel lies over its row. Rows are
# first laid out without drawing: their columns fix the trunks and tracks,
# and the tracks fix the height of each channel.
set ac_x [expr {$stripe_x0 + $stripe_pitch + $stripe_width / 2.0}]
set gnd_x [expr {$stripe_x0 + $stripe_width / 2.0}]
set channel_columns [list [list [list GN $rail_x [expr {[lindex $gate_ys 0] - 0.16}] m2] \
    [list AC $ac_x $array_top m4] [list GND $gnd_x $array_top m4]]]
set drawing 0
set row_tops {}
set x_end $rail_x
foreach row $rows {
    lassign $row kind units
    lassign [draw_row $kind $units 0.0 0.0] columns top x_row
    lappend channel_columns $columns
    lappend row_tops $top
    set x_end [expr {max($x_end, $x_row)}]
}
set drawing 1

# nets that appear in more than one channel get a met4 trunk
set passive_nets {}
foreach passive $passives {
    lappend passive_nets {*}[lrange $passive 3 4]
}
set passive_nets [lsort -unique $passive_nets]
set trunk_nets [lsort -unique [concat $ports $passive_nets]]
set reach [dict create]
set channel 0
foreach columns $channel_columns {
    foreach column $columns {
        lassign $column net cx
        dict lappend reach $net [list $channel $cx]
    }
    incr channel
}
dict for {net list} $reach {
    if {[llength [lsort -unique [lmap item $list {lindex $item 0}]]] > 1} {lappend trunk_nets $net}
}
set trunk_nets [lsort -unique $trunk_nets]

# PASSIVE ROW
# The capacitors and then the resistor sit in a row above the last channel
# at the left, and their nets reach them on trunks to their right.
proc shape_extent {shapes layers} {
    set extent {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $shapes {
        if {$layer ni $layers} {continue}
        foreach shape $list {
            lassign $shape x0 y0 x1 y1
            lassign $extent ex0 ey0 ex1 ey1
            set extent [list [expr {min($ex0, $x0)}] [expr {min($ey0, $y0)}] \
                [expr {max($ex1, $x1)}] [expr {max($ey1, $y1)}]]
        }
    }
    return $extent
}
set passive_cells {}
set passive_x 1.0
foreach passive $passives {
    lassign $passive name kind size
    if {$kind eq "c"} {
        lassign $size w l
        set cell [device_cell sky130_fd_pr__cap_mim_m3_1 mim_${w}x${l} [dict create w $w l $l]]
        set extent [shape_extent [read_shapes $cell] metal3]
    } else {
        set cell [device_cell sky130_fd_pr__res_high_po_0p35 [string map {. p} res_high_po_0p35_l$size] [dict create l $size]]
        set extent [shape_extent [read_shapes $cell] {psubdiff pwell ppolyres xpolycontact metal1}]
    }
    lassign $extent ex0 ey0 ex1 ey1
    lappend passive_cells [list $cell [expr {$passive_x - $ex0}] $extent]
    set passive_x [expr {$passive_x + $ex1 - $ex0 + 2.0}]
}
set passive_height 0.0
foreach item $passive_cells {
    lassign [lindex $item 2] - ey0 - ey1
    set passive_height [expr {max($passive_height, $ey1 - $ey0)}]
}
set cap_channel [llength $channel_columns]

# A top plate leaves its capacitor upwards on met4 and runs right at its own
# level to the trunk. The leftmost plate runs highest and its trunk lies
# furthest right, so that no plate run crosses another's riser or trunk.
set top_nets {}
foreach passive [lreverse $passives] {
    if {[lindex $passive 1] eq "c"} {lappend top_nets [lindex $passive 3]}
}
set passive_order {}
foreach net $passive_nets {
    if {$net ni $top_nets} {lappend passive_order $net}
}
set passive_order [concat $passive_order $top_nets]

# TRUNKS
# Each trunk lies near the middle of its net's columns, at the nearest free
# place: trunks closer than the pitch must not share a channel.
proc trunk_free {taken x low high pitch} {
    foreach other $taken {
        lassign $other ox olow ohigh
        if {abs($ox - $x) < $pitch && !($ohigh < $low || $high < $olow)} {
            return 0
        }
    }
    return 1
}

set taken [list [list $ac_x 0 0] [list $gnd_x 0 0]]
set trunk_x [dict create]
set candidate [expr {$passive_x + 0.5}]
foreach net $passive_order {
    set low [tcl::mathfunc::min {*}[lmap item [dict get $reach $net] {lindex $item 0}]]
    while {![trunk_free $taken $candidate $low $cap_channel $track_pitch]} {
        set candidate [expr {$candidate + 0.5}]
    }
    dict set trunk_x $net $candidate
    lappend taken [list $candidate $low $cap_channel]
    set candidate [expr {$candidate + $track_pitch}]
}
set wanted {}
foreach net $trunk_nets {
    if {$net in $passive_nets} {continue}
    set places [lsort -real [lmap item [dict get $reach $net] {lindex $item 1}]]
    set channels [lmap item [dict get $reach $net] {lindex $item 0}]
    set low [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    set left -1e9
    lappend wanted [list $net [lindex $places [expr {[llength $places] / 2}]] $low $high $left]
}
foreach item [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])}}}} $wanted] {
    lassign $item net x low high left
    set x [expr {max($x, $left)}]
    for {set k 0} {1} {incr k} {
        set candidate [expr {$x + ($k % 2 == 0 ? 1 : -1) * (($k + 1) / 2) * 0.5}]
        if {$candidate < $left} {continue}
        if {[trunk_free $taken $candidate $low $high $track_pitch]} {break}
    }
    dict set trunk_x $net $candidate
    lappend taken [list $candidate $low $high]
}

# Tracks are given by left edge, so that nets which do not overlap share a
# track. The turn-off path's nets take the lowest tracks first, which keeps
# their risers short.
proc assign_tracks {columns} {
    global trunk_x track_pitch track_width fast_nets
    set spans [dict create]
    foreach column $columns {
        lassign $column net cx
        if {![dict exists $spans $net]} {
            set start $cx
            if {[dict exists $trunk_x $net]} {set start [dict get $trunk_x $net]}
            dict set spans $net [list $start $start]
        }
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $cx)}] [expr {max($b, $cx)}]]
    }
    set order {}
    dict for {net span} $spans {
        lassign $span a b
        lappend order [list $net [expr {$a - 0.3}] [expr {$b + 0.3}]]
    }
    set order [lsort -real -index 1 $order]
    set first [lmap item $order {expr {[lindex $item 0] in $fast_nets ? $item : [continue]}}]
    set rest [lmap item $order {expr {[lindex $item 0] ni $fast_nets ? $item : [continue]}}]
    set used {}
    set tracks [dict create]
    foreach item [concat $first $rest] {
        lassign $item net a b
        set t 0
        while {$t < [llength $used]} {
            set free 1
            foreach span [lindex $used $t] {
                lassign $span ua ub
                if {$ua < $b + $track_width + 0.5 && $a < $ub + $track_width + 0.5} {
                    set free 0
                    break
                }
            }
            if {$free} {break}
            incr t
        }
        if {$t == [llength $used]} {lappend used {}}
        lset used $t [concat [lindex $used $t] [list [list $a $b]]]
        dict set tracks $net [list $t $a $b]
    }
    return [list $tracks [llength $used]]
}

# DRAWN ROWS AND TRACKS
set trunk_low [dict create]
set trunk_high [dict create]
set stripe_track [dict create]
set y0 [expr {$array_top + 1.0}]
set channel 0
foreach columns $channel_columns {
    if {$channel > 0} {
        set y_tap [expr {$y0 + 0.6}]
        lassign [lindex $rows [expr {$channel - 1}]] kind units
        lassign [draw_row $kind $units 0.0 $y_tap] columns top
        set y0 [expr {$top + 0.8}]
    }
    lassign [assign_tracks $columns] tracks count
    dict for {net track} $tracks {
        lassign $track t a b
        set ty [expr {$y0 + 0.5 + $t * $track_pitch}]
        rect m3 $a [expr {$ty - $track_width / 2.0}] $b [expr {$ty + $track_width / 2.0}]
        if {[dict exists $trunk_x $net]} {
            via3 [dict get $trunk_x $net] $ty
            if {![dict exists $trunk_low $net]} {dict set trunk_low $net $ty}
            dict set trunk_high $net $ty
        }
    }
    foreach column $columns {
        lassign $column net cx cy
        set ty [expr {$y0 + 0.5 + [lindex [dict get $tracks $net] 0] * $track_pitch}]
        if {$channel > 0 || $net eq "GN"} {
            rect m2 [expr {$cx - $column_width / 2.0}] $cy [expr {$cx + $column_width / 2.0}] [expr {$ty + 0.25}]
            via2 $cx $ty
        } else {
            rect m4 [expr {$cx - $track_width / 2.0}] $cy [expr {$cx + $track_width / 2.0}] [expr {$ty + 0.3}]
            dict set stripe_track $net $ty
        }
    }
    set y0 [expr {$y0 + $count * $track_pitch + 1.0}]
    incr channel
}
set y $y0

# Kelvin sense and ground taps on the switch's stripes
via3 $ac_x [dict get $stripe_track AC]
via3 $gnd_x [dict get $stripe_track GND]

# PASSIVES
# A bottom plate reaches its trunk on met3 at its middle. A resistor end
# reaches its trunk on met2 and steps up to met4 there.
set passive_y [expr {$y + 1.0}]
set level [expr {$passive_y + $passive_height + 1.5 + 2.0 * ([llength $top_nets] - 1)}]
foreach passive $passives item $passive_cells {
    lassign $passive name kind size first second
    lassign $item cell px extent
    lassign $extent ex0 ey0 ex1 ey1
    set py [expr {$passive_y - $ey0}]
    place $cell $px $py
    set shapes [read_shapes $cell]
    if {$kind eq "c"} {
        set bottom_y [expr {$py + ($ey0 + $ey1) / 2.0}]
        set bottom_x [dict get $trunk_x $second]
        rect m3 [expr {$px + $ex1 - 0.5}] [expr {$bottom_y - 0.5}] [expr {$bottom_x + 0.3}] [expr {$bottom_y + 0.5}]
        via3 $bottom_x $bottom_y
        if {![dict exists $trunk_high $second] || [dict get $trunk_high $second] < $bottom_y} {
            dict set trunk_high $second $bottom_y
        }
        set top_x [dict get $trunk_x $first]
        set plate [lindex [dict get $shapes mimcapcontact] 0]
        set plate_x [expr {$px + ([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
        rect m4 [expr {$plate_x - 0.5}] [expr {$py + [lindex $plate 3] - 1.0}] [expr {$plate_x + 0.5}] [expr {$level + 0.5}]
        rect m4 [expr {$plate_x - 0.5}] [expr {$level - 0.5}] [expr {$top_x + 0.25}] [expr {$level + 0.5}]
        dict set trunk_high $first $level
        set level [expr {$level - 2.0}]
        continue
    }

    # resistor ends, the upper one first
    set upper [shape_extent [dict create metal1 [lmap shape [dict get $shapes metal1] {
        expr {[lindex $shape 1] > 0 ? $shape : [continue]}}]] metal1]
    set lower [shape_extent [dict create metal1 [lmap shape [dict get $shapes metal1] {
        expr {[lindex $shape 3] < 0 ? $shape : [continue]}}]] metal1]
    foreach extent_of_end [list $upper $lower] net [list $first $second] {
        set end_y [expr {([lindex $extent_of_end 1] + [lindex $extent_of_end 3]) / 2.0}]
        set ry [expr {$py + $end_y}]
        set tx [dict get $trunk_x $net]
        rect m1 [expr {$px - 0.2}] [expr {$ry - 0.6}] [expr {$px + 0.2}] [expr {$ry + 0.6}]
        center_rect via1 $px $ry 0.26 0.8
        rect m2 [expr {$px - 0.25}] [expr {$ry - 0.5}] [expr {$tx + 0.3}] [expr {$ry + 0.5}]
        via2 $tx $ry
        center_rect m3 $tx $ry 0.6 0.6
        via3 $tx $ry
        if {![dict exists $trunk_high $net] || [dict get $trunk_high $net] < $ry} {
            dict set trunk_high $net $ry
        }
    }
}

# TRUNKS AND PORTS
dict for {net tx} $trunk_x {
    set low [dict get $trunk_low $net]
    set high [dict get $trunk_high $net]
    rect m4 [expr {$tx - $track_width / 2.0}] [expr {$low - 0.3}] [expr {$tx + $track_width / 2.0}] [expr {$high + 0.3}]
}
proc port_label {name layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
}
foreach net $ports {
    if {$net eq "AC"} {
        port_label AC metal5 $bus_x0 $bus_top_y0 $bus_x1 $bus_top_y1
    } elseif {$net eq "GND"} {
        port_label GND metal5 $bus_x0 $bus_bottom_y0 $bus_x1 $bus_bottom_y1
    } else {
        set tx [dict get $trunk_x $net]
        set high [dict get $trunk_high $net]
        port_label $net metal4 [expr {$tx - 0.25}] [expr {$high - 0.3}] [expr {$tx + 0.25}] [expr {$high + 0.3}]
    }
}

# OUTPUT
select top cell
save active_diode
gds write active_diode.gds
quit -noprompt
