# DEVICE TABLE
# One block per subcircuit of cells/active_diode.spice, with its devices in
# netlist order: name, model (n or p), w, l, nf, drain, gate, source. Bodies
# are GND for n and VBAT for p. A device is drawn once it is also named in
# a row of the floorplan below.
set subcircuits {
    adiode_comparator {AC GN GNX EN FORCE IB OUT VBAT GND} {
        XMPIB  p 4     2    2   IB      IB      VBAT
        XMPVG  p 4     2    2   VGM     IB      VBAT
        XMPVG2 p 16    2    8   VG      IB      VGM
        XMN0   n 16    1.25 2   VG      VG      GND
        XMPVC  p 2     4    1   VC      IB      VBAT
        XMNVC  n 1     4    1   VC      VC      GND
        XMN1A  n 40    1.25 5   CA      VG      GND
        XMN1B  n 40    1.25 5   CB      VG      AC
        XMNCA  n 16    0.5  2   RA      VC      CA
        XMNCB  n 16    0.5  2   RB      VC      CB
        XMPDA  p 4     2    2   RA      RA      SA
        XMPDB  p 4     2    2   RB      RB      SB
        XMPLA  p 24    2    12  SA      IB      VBAT
        XMPLB  p 24    2    12  SB      IB      VBAT
        XMPOS  p 4     2    2   OS      IB      VBAT
        XMPSW  p 1     0.5  1   RB      RCCB    OS
        XMPT   p 10    2    5   T       IB      VBAT
        XMPTB  p 18    2    9   TB      IB      VBAT
        XMPTS  p 2     0.5  1   T       GNB     TB
        XMP2A  p 8     0.5  2   DA      RA      T
        XMP2B  p 8     0.5  2   Z       RB      T
        XMN2A  n 4     1    1   DA      DA      GND
        XMN2B  n 4     1    1   Z       DA      GND
        XMPT1  p 4     0.5  1   T1M     Z       VBAT
        XMPT2  p 4     0.5  1   T1      MINON   T1M
        XMNT1  n 0.5   1    1   T1      Z       GND
        XMNT2  n 1     0.5  1   T1      MINON   GND
        XMPAL  p 0.42  2    1   ACLO    AC      VBAT
        XMNAL  n 4     0.5  1   ACLO    AC      GND
        XMPAH  p 2     0.5  1   ACHI    ACLO    VBAT
        XMNAH  n 1     0.5  1   ACHI    ACLO    GND
        XMPBD  p 6     2    6   BODY    IB      BE
        XMPBE  p 2     0.5  1   BE      GNS     VBAT
        XMNBD  n 1     0.5  1   BODY    RB      GND
        XMPBB  p 1     0.5  1   BODYB   BODY    VBAT
        XMNBB  n 1     0.5  1   BODYB   BODY    GND
        XMPBR  p 2     0.5  1   CHARGE  BODYB   VBAT
        XMNBR  n 1     0.5  1   CHARGE  BODYB   GND
        XMNRR  n 2     0.5  1   RAMP    BODYB   GND
        XMNRE  n 2     0.5  1   RAMP    ENB     GND
        XMPOK  p 1     0.5  1   ONOKB   RAMP    VBAT
        XMNOK  n 1     0.5  1   ONOKB   RAMP    GND
        XMPOB  p 1     0.5  1   OUTB    OUT     VBAT
        XMNOB  n 1     0.5  1   OUTB    OUT     GND
        XMPO1  p 8     0.5  1   O1      T1      VBAT
        XMPO2  p 8     0.5  1   O2      OFFQ    O1
        XMPO3  p 8     0.5  1   O3      ENB     O2
        XMPO4  p 8     0.5  1   O4      ACHI    O3
        XMPO5  p 8     0.5  1   OUT     ONOKB   O4
        XMPO6  p 8     0.5  1   OUT     OUTB    O4
        XMNO1  n 6     0.5  2   OUT     T1      GND
        XMNO2  n 1     0.5  1   OUT     OFFQ    GND
        XMNO3  n 1     0.5  1   OUT     ENB     GND
        XMNO4  n 1     0.5  1   OUT     ACHI    GND
        XMNO5  n 1     0.5  1   OUT     ONOKB   O5
        XMNO6  n 1     0.5  1   O5      OUTB    GND
        XMPS1  p 2     0.5  1   GNB     GN      VBAT
        XMNS1  n 1     0.5  1   GNB     GN      GND
        XMPS2  p 2     0.5  1   GNS     GNB     VBAT
        XMNS2  n 1     0.5  1   GNS     GNB     GND
        XMPS3  p 2     0.5  1   GNXB    GNX     VBAT
        XMNS3  n 1     0.5  1   GNXB    GNX     GND
        XMPD1  p 0.5   12   1   DLY     GNS     VBAT
        XMND1  n 1     0.5  1   DLY     GNS     DM
        XMND4  n 24    1.25 3   DM      VG      GND
        XMCD1  n 2     4    1   GND     DLY     GND
        XMPD2  p 1     0.5  1   GNLATE  DLY     VBAT
        XMND2  n 1     0.5  1   GNLATE  DLY     GND
        XMPD3  p 1     0.5  1   GNLATEB GNLATE  VBAT
        XMND3  n 1     0.5  1   GNLATEB GNLATE  GND
        XMPM1  p 2     0.5  1   M1      GNB     VBAT
        XMPM2  p 2     0.5  1   MINON   GNLATE  M1
        XMNM1  n 1     0.5  1   MINON   GNB     GND
        XMNM2  n 1     0.5  1   MINON   GNLATE  GND
        XMPM3  p 2     0.5  1   MINONB  MINON   VBAT
        XMNM3  n 1     0.5  1   MINONB  MINON   GND
        XMPZH  p 2     0.5  1   Z       MINONB  T
        XMPF1  p 2     0.5  1   F1      GNS     VBAT
        XMPF2  p 2     0.5  1   SETOFF  GNLATEB F1
        XMNF1  n 1     0.5  1   SETOFF  GNS     GND
        XMNF2  n 1     0.5  1   SETOFF  GNLATEB GND
        XMCPO  p 4     4    1   VBAT    PO      VBAT
        XMNPO  n 0.5   20   1   PO      VBAT    GND
        XMPPO  p 1     0.5  1   PORB    PO      VBAT
        XMNPO2 n 1     0.5  1   PORB    PO      GND
        XMPE1  p 2     0.5  1   ENB     EN      VBAT
        XMNE1  n 1     0.5  1   ENB     EN      GND
        XMPE2  p 2     0.5  1   FORCEB  FORCE   VBAT
        XMNE2  n 1     0.5  1   FORCEB  FORCE   GND
        XMPC1  p 1     0.5  1   CLR     FORCEB  VBAT
        XMPC2  p 1     0.5  1   CLR     EN      VBAT
        XMPC3  p 1     0.5  1   CLR     PORB    VBAT
        XMNC1  n 2     0.5  1   CLR     FORCEB  C1
        XMNC2  n 2     0.5  1   C1      EN      C2
        XMNC3  n 2     0.5  1   C2      PORB    GND
        XMPC4  p 2     0.5  1   CLRB    CLR     VBAT
        XMNC4  n 1     0.5  1   CLRB    CLR     GND
        XMPAC  p 1     0.5  1   ACLB    AC      VBAT
        XMNAC  n 1     0.5  1   ACLB    AC      GND
        XMPR1  p 1     0.5  1   RST     GNXB    VBAT
        XMPR2  p 1     0.5  1   RST     CLRB    VBAT
        XMPR3  p 1     0.5  1   RST     ACLB    VBAT
        XMNR1  n 3     0.5  1   RST     GNXB    R1
        XMNR2  n 3     0.5  1   R1      CLRB    R2
        XMNR3  n 3     0.5  1   R2      ACLB    GND
        XMPA1  p 2     0.5  1   A1      RST     VBAT
        XMPA2  p 2     0.5  1   RCCQ    RCCB    A1
        XMNA1  n 1     0.5  1   RCCQ    RST     GND
        XMNA2  n 1     0.5  1   RCCQ    RCCB    GND
        XMPA3  p 2     0.5  1   A2      GNS     VBAT
        XMPA4  p 2     0.5  1   RCCB    RCCQ    A2
        XMNA3  n 1     0.5  1   RCCB    GNS     GND
        XMNA4  n 1     0.5  1   RCCB    RCCQ    GND
        XMPB1  p 2     0.5  1   B1      RST     VBAT
        XMPB2  p 2     0.5  1   OFFQ    OFFB    B1
        XMNB1  n 1     0.5  1   OFFQ    RST     GND
        XMNB2  n 1     0.5  1   OFFQ    OFFB    GND
        XMPB3  p 2     0.5  1   B2      SETOFF  VBAT
        XMPB4  p 2     0.5  1   OFFB    OFFQ    B2
        XMNB3  n 1     0.5  1   OFFB    SETOFF  GND
        XMNB4  n 1     0.5  1   OFFB    OFFQ    GND
    }
    lowside_driver {IN PH SEL FORCE GN VBAT GND} {
        XMPS   p 2     0.5  1   SELB    SEL     VBAT
        XMNS   n 1     0.5  1   SELB    SEL     GND
        XMPF   p 12    0.5  1   M1      FORCE   VBAT
        XMPSA  p 12    0.5  1   M2      SEL     M1
        XMPP   p 12    0.5  1   M2      PH      M1
        XMPSB  p 12    0.5  1   DB      SELB    M2
        XMPI   p 12    0.5  1   DB      IN      M2
        XMNF   n 2     0.5  1   DB      FORCE   GND
        XMNSA  n 3     0.5  1   DB      SEL     N1
        XMNP   n 3     0.5  1   N1      PH      GND
        XMNSB  n 3     0.5  1   DB      SELB    N2
        XMNI   n 3     0.5  1   N2      IN      GND
        XMP1   p 16    0.5  2   E       DB      VBAT
        XMN1   n 8     0.5  1   E       DB      GND
        XMP2   p 80    0.5  8   P       E       VBAT
        XMN2   n 40    0.5  4   N       E       GND
        XMTN   n 12    0.5  1   N       VBAT    P
        XMTP   p 24    0.5  2   N       GND     P
        XMPO   p 400   0.5  40  GN      P       VBAT
        XMNO   n 200   0.5  20  GN      N       GND
    }
    power_nmos {AC GN GND} {
        XMN    n 4900  0.5  490 AC      GN      GND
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

set instances {
    XSW  power_nmos        {AC GN GND}
    XDRV lowside_driver    {OUT PH SEL FORCE GN VBAT GND}
    XCMP adiode_comparator {AC GN GNX EN FORCE IB OUT VBAT GND}
}
set ports {AC GN GNX PH SEL FORCE EN IB VBAT GND}

# FLOORPLAN
# Bands stack upwards from the switch's AC bus. A band is a row whose gates
# face up, a channel of met3 lanes and a row whose gates face down, and it
# shares its outer tap rails with the bands next to it. Rows list devices
# left to right: @x moves to x, A+B interleaves a matched pair A B B A
# between two dummy fingers, and a trailing ~ puts the drain strip first.
# Lanes are numbered upwards from the bottom of the channel.
set bands {
    driver XDRV p {
        @6 XMPI XMPSB XMPP XMPSA XMPF XMPS XMP1 XMTP XMP2 XMPO
    } n {
        @6 XMNI XMNSB XMNP XMNSA XMNF XMNS XMN1 XMTN XMN2 XMNO
    } {
        IN 0  M1 0  FORCE 0  GND 0  M2 1  SEL 1  PH 2  SELB 3  DB 4  N2 5  N1 5  P 5
        E 6  GN 7  N 8  VBAT 9
    }
    output XCMP n {
        @6 XMNOB XMNO6 XMNO5 XMNO4 XMNO3 XMNO2 XMNO1 XMNT2 XMNT1 XMN2A+XMN2B
        @82.75 XMNM3 XMNM2 XMNM1 XMND3 XMND2 XMCD1 XMND1~ XMND4 @124 XMNS2 XMNS1
    } p {
        @6 XMPOB XMPO6 XMPO5 XMPO4 XMPO3 XMPO2 XMPO1 XMPT2 XMPT1 XMPZH XMP2A+XMP2B
        XMPTS XMPT XMPTB XMPM3 XMPM2 XMPM1 XMPD3 XMPD2 XMPD1~ @124 XMPS2 XMPS1
    } {
        O5 0  ACHI 0  T1 0  DA 0  RA 0  RB 0  IB 0  DLY 0  GN 0  OUT 1  MINON 1
        GNLATEB 1  GNS 1  ONOKB 2  O3 2  ENB 2  Z 2  TB 2  GNLATE 2  OUTB 3  O2 3
        OFFQ 3  GNB 3  O4 4  O1 4  T1M 4  MINONB 4  M1 4  T 5  DM 0  VG 7
    }
    input XCMP p {
        @6 XMPOS XMPBB XMPBD XMPSW XMPDA+XMPDB XMPLA+XMPLB XMPBE
    } n {
        @28.6 XMNBB XMNBD XMNCA+XMNCB XMN1A+XMN1B XMN0 XMNVC
    } {
        OS 0  RCCB 0  GNS 0  BODYB 1  SB 1  SA 2  IB 3  BE 4  RA 5  AC 5  RB 6  VG 6
        BODY 7  CB 7  CA 8  VC 9
    }
    logic XCMP n {
        @6 XMNBR XMNRR XMNRE XMNOK XMNAL XMNAH XMNAC XMNE1 XMNE2 XMNC1 XMNC2 XMNC3 XMNC4
        XMNPO XMNPO2 XMNS3 XMNR1 XMNR2 XMNR3 XMNA1 XMNA2 XMNA3 XMNA4
        XMNB1 XMNB2 XMNB3 XMNB4 XMNF1 XMNF2
    } p {
        @6 XMPBR XMPOK XMPAL XMPAH XMPAC XMPE1 XMPE2 XMPC1 XMPC2 XMPC3 XMPC4 XMCPO XMPPO
        XMPIB XMPVG XMPVG2 XMPVC XMPS3 XMPR1 XMPR2 XMPR3 XMPA1 XMPA2 XMPA3 XMPA4
        XMPB1 XMPB2 XMPB3 XMPB4 XMPF1 XMPF2
    } {
        BODYB 0  FORCE 0  C2 0  PO 0  R2 0  OFFB 0  F1 0  ACLO 1  C1 1  R1 1  SETOFF 1
        RAMP 2  VBAT 2  ONOKB 3  ACHI 3  OFFQ 3  ENB 4  RCCB 4  B1 4  B2 4  EN 5
        GNLATEB 5  CHARGE 6  PORB 6  RCCQ 6  AC 7  GNXB 7  A1 7  A2 7  FORCEB 8  VC 8
        GNS 8  CLR 9  GNX 9  ACLB 10  RST 11  CLRB 12  VG 13  VGM 14  IB 15
    }
}

# met4 risers by x, each joining its net's lanes in every band and any
# passive or switch terminal in its path
set risers {
    OUT 4.5  XCMP.ONOKB 11.0  XCMP.RAMP 14.0  XCMP.ACHI 18.0  XCMP.ENB 22.0
    XCMP.BODYB 23.0  FORCE 25.0  XCMP.OFFQ 27.0  XCMP.CHARGE 30.0
    XCMP.RAMP 31.5  XCMP.RCCB 34.0  XCMP.RA 38.0  XCMP.RB 41.0  IB 58.0
    XCMP.VG 62.0  XCMP.VC 66.0  XCMP.GNLATEB 95.0  XCMP.GNS 105.0  GN 128.5
}

# passives by the x of their origin, in a row over the top band
set passive_x {XCON 14.0 XRON 30.0 XCVG 62.0}

set lane_pitch 0.8
set device_gap 0.9
set stripe_width 4.0       ;# power straps on met4 and met5
set stripe_space 1.6
set bus_height 10.0        ;# met5 buses of AC and GND
set power_rows 5
set kelvin_stripe 7        ;# AC stripe under the input pair
set trunk_x {GND 133.0 VBAT 136.0}

# UNITS
units internal
snap internal
set grid_unit [cif scale out]
proc i {um} {
    return [expr {int(round($um / $::grid_unit))}]
}
proc rect {layer x0 y0 x1 y1} {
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
proc via2 {x y} {center_rect via2 $x $y 0.28 0.28}
proc via3 {x y} {center_rect via3 $x $y 0.32 0.32}
proc via_area {layer x0 y0 x1 y1 inset} {
    if {$x1 - $x0 > 2 * $inset && $y1 - $y0 > 2 * $inset} {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}
proc via_stack {x y} {
    via1 $x $y
    center_rect m2 $x $y 0.4 0.4
    via2 $x $y
    center_rect m3 $x $y 0.5 0.5
    via3 $x $y
}

# DEVICE CELLS
# The toolkit names its cells by a hash that collides, so each cell is
# named by its sizes and written once.
proc device_cell {type name params} {
    if {[cellname list exists $name] == 0} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
        popstack
        load $name
        save $name
        if {[cellname list exists active_diode] ne "0"} {load active_diode}
    }
    return $name
}

proc read_shapes {name} {
    set shapes [dict create]
    set file [open $name.mag]
    foreach line [split [read $file] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $::grid_unit}}]
        }
    }
    close $file
    return $shapes
}

# bounding box of the given layers, or of all drawn layers but the well
proc bounds {shapes {layers {}}} {
    set extent {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $shapes {
        if {$layers eq "" ? $layer in {checkpaint properties nwell} : $layer ni $layers} {continue}
        foreach shape $list {
            lassign $shape x0 y0 x1 y1
            lassign $extent ex0 ey0 ex1 ey1
            set extent [list [expr {min($ex0, $x0)}] [expr {min($ey0, $y0)}] [expr {max($ex1, $x1)}] [expr {max($ey1, $y1)}]]
        }
    }
    return $extent
}

# strips: {x y0 y1} of each source and drain contact, left to right
set geometry [dict create]
proc geometry_of {cell} {
    global geometry
    if {![dict exists $geometry $cell]} {
        set shapes [read_shapes $cell]
        set strips {}
        foreach shape [concat {*}[dict values [dict filter $shapes key mv?diffc]]] {
            lassign $shape x0 y0 x1 y1
            lappend strips [list [expr {($x0 + $x1) / 2.0}] $y0 $y1]
        }
        dict set geometry $cell [dict create strips [lsort -real -index 0 $strips] \
            gates [dict get $shapes polycont] extent [bounds $shapes]]
    }
    return [dict get $geometry $cell]
}

# w is the netlist's total width, and the generator takes one finger's
proc mos_cell {kind w l nf side {guard 0}} {
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set finger [expr {$w / double($nf)}]
    set params [dict create w $finger l $l nf $nf guard $guard full_metal 1 \
        topc [expr {$side eq "top" || $guard}] botc [expr {$side eq "bottom" || $guard}]]
    return [device_cell $type [string map {. p} ${kind}mos_w${finger}_l${l}_nf${nf}_${side}_g$guard] $params]
}

# NETLIST
set port_lists [dict create]
set devices [dict create]
foreach {subcircuit ports_of rows} $subcircuits {
    dict set port_lists $subcircuit $ports_of
    foreach {name kind w l nf drain gate source} $rows {
        dict set devices $subcircuit.$name [list $kind $w $l $nf $drain $gate $source]
    }
}
set passives [dict create]
foreach {name subcircuit top bottom w l} $capacitors {
    dict set passives $name [list c $subcircuit $top $bottom $w $l]
}
foreach {name subcircuit first second body l} $resistors {
    dict set passives $name [list r $subcircuit $first $second $body $l]
}
set cell_of [dict create]
set instance_of [dict create]
set connections [dict create]
foreach {instance subcircuit nets} $instances {
    dict set cell_of $instance $subcircuit
    dict set instance_of $subcircuit $instance
    dict set connections $instance $nets
}

proc top_net {instance net} {
    global cell_of port_lists connections
    set index [lsearch -exact [dict get $port_lists [dict get $cell_of $instance]] $net]
    return [expr {$index < 0 ? "$instance.$net" : [lindex [dict get $connections $instance] $index]}]
}

# kind, w, l, nf and the top-level drain, gate and source nets
set drawn [dict create]
proc device {instance name} {
    global devices cell_of drawn
    set key [dict get $cell_of $instance].$name
    if {![dict exists $devices $key]} {error "no device $name in the table of $instance"}
    if {[dict exists $drawn $instance.$name]} {error "$instance.$name is drawn twice"}
    dict set drawn $instance.$name 1
    lassign [dict get $devices $key] kind w l nf drain gate source
    return [list $kind $w $l $nf {*}[lmap net [list $drain $gate $source] {top_net $instance $net}]]
}

# UNITS OF A ROW
# A unit is one generator cell with its nets: {cell strip_nets gate_net}.
# Pairs of an even finger count are drawn two fingers a unit, so that the
# two fingers share one drain strip as in the netlist.
proc row_units {instance kind side items} {
    set body [expr {$kind eq "n" ? "GND" : "VBAT"}]
    set units {}
    foreach item $items {
        if {[string index $item 0] eq "@"} {
            lappend units $item
            continue
        }
        set terminals {}
        set sizes {}
        foreach name [split [string trimright $item ~] +] {
            lassign [device $instance $name] device_kind w l nf drain gate source
            if {$device_kind ne $kind} {error "$instance.$name is in a row of the other kind"}
            lappend terminals [list $drain $gate $source]
            lappend sizes [list $w $l $nf]
        }
        if {[llength $terminals] == 1} {
            if {[string index $item end] eq "~"} {lassign [list $source $drain] drain source}
            set strip_nets {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend strip_nets [expr {$k % 2 == 0 ? $source : $drain}]
            }
            lappend units [list [mos_cell $kind $w $l $nf $side] $strip_nets $gate]
            continue
        }
        if {[lindex $sizes 0] ne [lindex $sizes 1]} {error "$item: the pair differs"}
        set finger [expr {$w / double($nf)}]
        set unit_nf [expr {$nf % 2 == 0 ? 2 : 1}]
        set cell [mos_cell $kind [expr {$finger * $unit_nf}] $l $unit_nf $side]
        set dummy [list [mos_cell $kind $finger $l 1 $side] [list $body $body] $body]
        lappend units $dummy
        for {set k 0} {$k < $nf / $unit_nf} {incr k} {
            foreach which [expr {$k % 2 == 0 ? {0 1} : {1 0}}] {
                lassign [lindex $terminals $which] drain gate source
                lappend units [list $cell [lrange [list $source $drain $source] 0 $unit_nf] $gate]
            }
        }
        lappend units $dummy
    }
    return $units
}

proc row_height {units} {
    set height 0.0
    foreach unit $units {
        if {[string index $unit 0] ne "@"} {
            lassign [dict get [geometry_of [lindex $unit 0]] extent] - y0 - y1
            set height [expr {max($height, $y1 - $y0)}]
        }
    }
    return $height
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [i $x] [i $y]
}

proc tap_strip {kind x0 x1 y} {
    box values [i $x0] [i [expr {$y - 0.085}]] [i $x1] [i [expr {$y + 0.085}]]
    paint [expr {$kind eq "n" ? "mvpsc" : "mvnsc"}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect [expr {$kind eq "n" ? "mvpsd" : "mvnsd"}] [expr {$x0 - 0.12}] [expr {$y - 0.125}] \
        [expr {$x1 + 0.12}] [expr {$y + 0.125}]
    rect mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# ROW
# Devices sit with their gate side on y_near and face the channel, upwards
# for d = 1. Strips and gates on the row's supply drop to the tap rail on
# the far side, and every other terminal leaves a column {net x y}.
proc draw_row {kind d units y_near rail_y} {
    global device_gap trunk_x
    set supply [expr {$kind eq "n" ? "GND" : "VBAT"}]
    set columns {}
    set x 0.0
    set x0 1e9
    foreach unit $units {
        if {[string index $unit 0] eq "@"} {
            set x [string range $unit 1 end]
            continue
        }
        lassign $unit cell strip_nets gate_net
        set g [geometry_of $cell]
        lassign [dict get $g extent] ex0 ey0 ex1 ey1
        set ox [expr {$x - $ex0}]
        set oy [expr {$d > 0 ? $y_near - $ey1 : $y_near - $ey0}]
        place $cell $ox $oy
        set x0 [expr {min($x0, $x)}]

        # sources and drains, with one via at the channel end
        set strips [dict get $g strips]
        foreach strip $strips net $strip_nets {
            lassign $strip sx sy0 sy1
            set cx [expr {$ox + $sx}]
            set y0 [expr {$oy + $sy0}]
            set y1 [expr {$oy + $sy1}]
            if {$net eq $supply} {
                set far [expr {$d > 0 ? $y0 + 0.1 : $y1 - 0.1}]
                rect m1 [expr {$cx - 0.115}] [expr {min($far, $rail_y)}] [expr {$cx + 0.115}] [expr {max($far, $rail_y)}]
                continue
            }
            set length [expr {max(0.26, min(1.0, $y1 - $y0))}]
            set middle [expr {($d > 0 ? $y1 : $y0) - $d * $length / 2.0}]
            via1 $cx $middle $length
            lappend columns [list $net $cx [expr {$middle - $d * ($length / 2.0 + 0.03)}]]
        }

        # gate bar over the gate contacts, and its column over the first
        # gate or, between narrow strips, beside the last strip
        lassign [bounds [dict create polycont [dict get $g gates]] polycont] gx0 gy0 gx1 gy1
        set gx0 [expr {$gx0 - 0.06}]
        set gx1 [expr {$gx1 + 0.06}]
        set right $ex1
        if {[llength $strips] > 2} {
            set column_x [expr {([lindex $strips 0 0] + [lindex $strips 1 0]) / 2.0}]
        } else {
            set column_x [expr {($gx0 + $gx1) / 2.0}]
        }
        if {[lindex $strips 1 0] - [lindex $strips 0 0] < 1.0} {
            set column_x [expr {[lindex $strips end 0] + 0.7}]
            set gx1 [expr {$column_x + 0.18}]
            set right [expr {max($ex1, $gx1)}]
        }
        set cx [expr {$ox + $column_x}]
        set cy [expr {$oy + ($gy0 + $gy1) / 2.0}]
        rect m1 [expr {$ox + $gx0}] [expr {$oy + $gy0 - 0.03}] [expr {$ox + $gx1}] [expr {$oy + $gy1 + 0.03}]
        center_rect m1 $cx $cy 0.36 0.30
        via1 $cx $cy
        if {$gate_net eq $supply} {
            rect m2 [expr {$cx - 0.16}] [expr {min($cy, $rail_y) - 0.2}] [expr {$cx + 0.16}] [expr {max($cy, $rail_y) + 0.2}]
            via1 $cx $rail_y
        } else {
            lappend columns [list $gate_net $cx [expr {$cy - $d * 0.16}]]
        }
        set x [expr {$ox + $right + $device_gap}]
    }

    # tap and rail out to the supply trunk
    tap_strip $kind [expr {$x0 - 0.2}] [expr {$x - 0.3}] $rail_y
    rect m1 [expr {$x0 - 0.4}] [expr {$rail_y - 0.25}] [dict get $trunk_x $supply] [expr {$rail_y + 0.25}]
    via_stack [dict get $trunk_x $supply] $rail_y
    if {$kind eq "p"} {
        set edge [expr {$y_near + $d * 0.6}]
        set far [expr {$rail_y - $d * 0.8}]
        rect nwell [expr {$x0 - 1.0}] [expr {min($edge, $far)}] [expr {$x + 0.5}] [expr {max($edge, $far)}]
    }
    return $columns
}

# BAND
# Draws a band on the tap rail at rail_y and returns the rail at its top.
set lane_y [dict create]
set riser_points [dict create]
set labels [dict create]
proc band {name instance lower_kind lower_items upper_kind upper_items lanes rail_y} {
    global lane_pitch lane_y riser_points risers trunk_x ports labels
    set lane_of [dict create]
    foreach {net index} $lanes {
        dict set lane_of [top_net $instance $net] $index
    }
    set lower [row_units $instance $lower_kind top $lower_items]
    set upper [row_units $instance $upper_kind bottom $upper_items]
    set lower_near [expr {$rail_y + 0.8 + [row_height $lower]}]
    set channel [expr {$lower_near + 0.6}]
    set height [expr {max(3.0, ([tcl::mathfunc::max {*}[dict values $lane_of]] + 1) * $lane_pitch + 0.2)}]
    set upper_near [expr {$channel + $height + 0.6}]
    set upper_rail [expr {$upper_near + [row_height $upper] + 0.8}]
    set columns [concat [lmap column [draw_row $lower_kind 1 $lower $lower_near $rail_y] {list 1 {*}$column}] \
        [lmap column [draw_row $upper_kind -1 $upper $upper_near $upper_rail] {list -1 {*}$column}]]

    # Each lane runs between its outermost columns, risers and trunk, and
    # lanes that share a number must leave the met3 space between them.
    set points [dict create]
    foreach column $columns {
        lassign $column d net x
        if {![dict exists $lane_of $net]} {error "band $name has no lane for $net"}
        dict lappend points $net $x
    }
    set vias {}
    foreach {net x} [concat $risers $trunk_x] {
        if {[dict exists $points $net]} {
            dict lappend points $net $x
            lappend vias $net $x
        }
    }
    set spans {}
    set problems {}
    dict for {net list} $points {
        set index [dict get $lane_of $net]
        set y [expr {$channel + 0.3 + $index * $lane_pitch}]
        dict set lane_y [list $name $net] $y
        set x0 [expr {[tcl::mathfunc::min {*}$list] - 0.2}]
        set x1 [expr {max([tcl::mathfunc::max {*}$list] + 0.2, $x0 + 0.8)}]
        foreach {other other_index a b} $spans {
            if {$other_index == $index && $x0 < $b + 0.3 && $a < $x1 + 0.3} {
                lappend problems "lanes of $net and $other overlap"
            }
        }
        lappend spans $net $index $x0 $x1
        rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        if {$net in $ports && ![dict exists $labels $net]} {
            dict set labels $net [list metal3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.4}] [expr {$y + 0.2}]]
        }
    }

    # A column from below must end on a lower lane than a column from above
    # at the same place, or the two would touch. Columns of one net that
    # nearly meet are bridged, to leave no met2 notch.
    foreach column $columns {
        lassign $column d net x y_end
        set y [dict get $lane_y [list $name $net]]
        rect m2 [expr {$x - 0.16}] [expr {min($y_end, $y - 0.2)}] [expr {$x + 0.16}] [expr {max($y_end, $y + 0.2)}]
        set via 1
        foreach other $columns {
            lassign $other other_d other_net other_x
            if {$other_d == $d || abs($other_x - $x) >= 0.5} {continue}
            if {$other_net eq $net} {
                rect m2 [expr {min($x, $other_x) - 0.16}] [expr {$y - 0.2}] [expr {max($x, $other_x) + 0.16}] [expr {$y + 0.2}]
                set via [expr {$d > 0}]
            } elseif {$d > 0 && [dict get $lane_of $other_net] <= [dict get $lane_of $net]} {
                lappend problems "columns of $net and $other_net cross at x = [format %.2f $x]"
            }
        }
        if {$via} {via2 $x $y}
    }
    if {[llength $problems] > 0} {
        error "band $name:\n[join [lsort -unique $problems] \n]"
    }
    foreach {net x} $vias {
        set y [dict get $lane_y [list $name $net]]
        via3 $x $y
        dict lappend riser_points [list $net $x] $y
    }
    return $upper_rail
}

# TOP CELL
cellname create active_diode
load active_diode

# POWER SWITCH
# Each subarray has alternating GND and AC strips. Every strip carries
# met1 and met2 with via1 along its length. AC strips drop into the upper
# met3 band and GND strips into the lower one, and the met4/met5 stripes
# take each band to its own met5 bus. Straps and via counts carry 0.7 A
# peak (0.5 A RMS) within the kit's RMS current limits at 90 C.
lassign [device XSW XMN] - power_w power_l power_nf
if {$power_nf % $power_rows != 0} {
    error "$power_nf fingers do not divide into $power_rows subarrays"
}
set sub_cell [mos_cell n [expr {$power_w / double($power_rows)}] $power_l [expr {$power_nf / $power_rows}] top 1]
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
lassign $ring rx0 ry0 rx1 ry1
set rx [expr {($rx0 + $rx1) / 2.0 - $px0}]
set array_top 0.0
set array_bottom [expr {-$power_rows * $sub_height}]
set stripe_pitch [expr {$stripe_width + $stripe_space}]
set first_strip [expr {[lindex $strips 0 0] - $px0}]
set last_strip [expr {[lindex $strips end 0] - $px0}]
set stripe_count [expr {int(($last_strip - $first_strip + $stripe_space) / $stripe_pitch)}]
set stripe_x0 [expr {($first_strip + $last_strip - $stripe_count * $stripe_pitch + $stripe_space) / 2.0}]
set rail_x [expr {$px1 - $px0 + 1.0}]
set gate_ys {}
for {set r 0} {$r < $power_rows} {incr r} {
    set oy [expr {-($r + 0.5) * $sub_height - ($py0 + $py1) / 2.0}]
    place $sub_cell [expr {-$px0}] $oy
    lassign [lindex $strips 0] - sy0 sy1
    set y0 [expr {$oy + $sy0}]
    set y1 [expr {$oy + $sy1}]
    set middle [expr {($y0 + $y1) / 2.0}]
    set k 0
    foreach strip $strips {
        set x [expr {[lindex $strip 0] - $px0}]
        rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
        rect m1 [expr {$x - 0.18}] $y0 [expr {$x + 0.18}] $y1
        rect m2 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
        if {[incr k] % 2 == 1} {
            rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.1}] [expr {$x + 0.14}] [expr {$middle - $band_gap - 0.1}]
        } else {
            rect via2 [expr {$x - 0.14}] [expr {$middle + $band_gap + 0.1}] [expr {$x + 0.14}] [expr {$y1 - 0.1}]
        }
    }
    set top [expr {$middle - $band_gap}]
    rect mcon [expr {$rx0 - $px0}] [expr {$oy + $ry0}] [expr {$rx1 - $px0}] [expr {$oy + $ry1}]
    rect m1 [expr {$rx - 0.18}] [expr {$oy + $ry0 - 0.06}] [expr {$rx + 0.18}] [expr {$oy + $ry1 + 0.06}]
    rect via1 [expr {$rx - 0.13}] $y0 [expr {$rx + 0.13}] $top
    rect m2 [expr {$rx - 0.16}] [expr {$y0 - 0.03}] [expr {$rx + 0.16}] [expr {$top + 0.03}]
    rect via2 [expr {$rx - 0.14}] [expr {$y0 + 0.1}] [expr {$rx + 0.14}] [expr {$top - 0.1}]
    rect m3 [expr {$rx - 0.5}] $y0 [expr {$last_strip + 0.5}] [expr {$middle - $band_gap}]
    rect m3 [expr {$first_strip - 0.5}] [expr {$middle + $band_gap}] [expr {$last_strip + 0.5}] $y1
    for {set s 0} {$s < $stripe_count} {incr s} {
        set sx0 [expr {$stripe_x0 + $s * $stripe_pitch}]
        if {$s % 2 == 0} {
            via_area via3 $sx0 $y0 [expr {$sx0 + $stripe_width}] [expr {$middle - $band_gap}] 0.1
        } else {
            via_area via3 $sx0 [expr {$middle + $band_gap}] [expr {$sx0 + $stripe_width}] $y1 0.1
        }
    }

    # gate bars above and below the fingers, out to the rail
    lassign [bounds [dict create polycont [dict get $sub gates]] polycont] gx0 gy0 gx1 gy1
    foreach y [list [expr {$oy + $gy0 + 0.085}] [expr {$oy + $gy1 - 0.085}]] {
        rect m1 [expr {$gx0 - $px0}] [expr {$y - 0.115}] [expr {$rail_x + 0.18}] [expr {$y + 0.115}]
        center_rect m1 $rail_x $y 0.36 0.30
        via1 $rail_x $y
        lappend gate_ys $y
    }
}
set gate_ys [lsort -real $gate_ys]

# stripes and buses
set bus_top_y0 [expr {$array_top + 0.5}]
set bus_top_y1 [expr {$bus_top_y0 + $bus_height}]
set bus_bottom_y1 [expr {$array_bottom - 0.5}]
set bus_bottom_y0 [expr {$bus_bottom_y1 - $bus_height}]
set bus_x1 [expr {$stripe_x0 + $stripe_count * $stripe_pitch - $stripe_space}]
rect m5 $stripe_x0 $bus_top_y0 $bus_x1 $bus_top_y1
rect m5 $stripe_x0 $bus_bottom_y0 [expr {[dict get $trunk_x GND] + 1.0}] $bus_bottom_y1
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

# The gate rail rises on met2 past the AC bus, and a met3 jog takes it to
# the GN riser.
set gn_y [expr {$bus_top_y1 + 0.6}]
set gn_x [dict get $risers GN]
rect m2 [expr {$rail_x - 0.5}] [expr {[lindex $gate_ys 0] - 0.2}] [expr {$rail_x + 0.5}] [expr {$gn_y + 0.2}]
via2 $rail_x $gn_y
rect m3 [expr {$rail_x - 0.25}] [expr {$gn_y - 0.25}] [expr {$gn_x + 0.25}] [expr {$gn_y + 0.25}]
via3 $gn_x $gn_y
dict lappend riser_points [list GN $gn_x] $gn_y

# Kelvin sense: one AC stripe rises on met4 past the bus, and a via3 and a
# met3 jog hand it to the comparator's AC riser.
set kelvin_x [expr {$stripe_x0 + $kelvin_stripe * $stripe_pitch + $stripe_width / 2.0}]
set kelvin_y $gn_y
set sense_x [expr {$kelvin_x + 1.5}]
rect m4 [expr {$kelvin_x - 0.5}] [expr {$array_top - 1.0}] [expr {$kelvin_x + 0.5}] [expr {$kelvin_y + 0.3}]
via3 $kelvin_x $kelvin_y
rect m3 [expr {$kelvin_x - 0.25}] [expr {$kelvin_y - 0.25}] [expr {$sense_x + 0.25}] [expr {$kelvin_y + 0.25}]
via3 $sense_x $kelvin_y
lappend risers AC $sense_x
dict lappend riser_points [list AC $sense_x] $kelvin_y

# BANDS
set rails [list [expr {$gn_y + 1.2}]]
dict set labels AC [list metal5 $stripe_x0 $bus_top_y0 $bus_x1 $bus_top_y1]
dict set labels GND [list metal5 $stripe_x0 $bus_bottom_y0 $bus_x1 $bus_bottom_y1]
dict set labels GN [list metal2 [expr {$rail_x - 0.5}] [lindex $gate_ys 0] [expr {$rail_x + 0.5}] $gn_y]
foreach {name instance lower_kind lower_items upper_kind upper_items lanes} $bands {
    lappend rails [band $name $instance $lower_kind $lower_items $upper_kind $upper_items $lanes [lindex $rails end]]
}
foreach {instance subcircuit -} $instances {
    if {$instance eq "XSW"} {continue}
    foreach key [dict keys $devices $subcircuit.*] {
        if {![dict exists $drawn $instance.[lindex [split $key .] 1]]} {error "$instance $key is in no row"}
    }
}

# PASSIVES
# The passives sit in a row over the top band. Each top plate or resistor
# end meets its riser, and the bottom plates lie on a met3 bar to the GND
# trunk.
set passive_y [expr {[lindex $rails end] + 2.5}]
set ground_x0 1e9
foreach {name x} $passive_x {
    lassign [dict get $passives $name] kind subcircuit first second size_a size_b
    set first [top_net [dict get $instance_of $subcircuit] $first]
    set second [top_net [dict get $instance_of $subcircuit] $second]
    if {$kind eq "c"} {
        set cell [device_cell sky130_fd_pr__cap_mim_m3_1 mim_${size_a}x$size_b [dict create w $size_a l $size_b]]
    } else {
        set cell [device_cell sky130_fd_pr__res_high_po_0p35 [string map {. p} res_high_po_0p35_l$size_b] \
            [dict create l $size_b]]
    }
    set shapes [read_shapes $cell]
    lassign [bounds $shapes] ex0 ey0 ex1 ey1
    set oy [expr {$passive_y + 0.5 - $ey0}]
    place $cell $x $oy
    if {$kind eq "c"} {
        set ground_x0 [expr {min($ground_x0, $x + $ex0)}]
        lassign [lindex [dict get $shapes mimcapcontact] 0] tx0 ty0 tx1 ty1
        foreach {net riser} $risers {
            if {$net eq $first && $riser > $x + $tx0 + 0.5 && $riser < $x + $tx1 - 0.5} {
                dict lappend riser_points [list $net $riser] [expr {$oy + ($ty0 + $ty1) / 2.0}]
            }
        }
        continue
    }

    # The lower end meets a riser at the body and the upper end one 1.5 um
    # to its right.
    foreach end [lsort -real -index 1 [dict get $shapes xpolycontact]] net [list $first $second] \
            riser [list $x [expr {$x + 1.5}]] {
        set y [expr {$oy + ([lindex $end 1] + [lindex $end 3]) / 2.0}]
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y + 0.6}]
        via1 $x $y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$riser + 0.2}] [expr {$y + 0.2}]
        via2 $riser $y
        center_rect m3 $riser $y 0.5 0.5
        via3 $riser $y
        dict lappend riser_points [list $net $riser] $y
    }
}
rect m3 $ground_x0 $passive_y [expr {[dict get $trunk_x GND] + 0.5}] [expr {$passive_y + 1.0}]
via3 [dict get $trunk_x GND] [expr {$passive_y + 0.5}]

# RISERS
set drawn_risers {}
foreach {net x} $risers {
    set ys [expr {[dict exists $riser_points [list $net $x]] ? [dict get $riser_points [list $net $x]] : {}}]
    if {[llength $ys] < 2} {
        puts "riser of $net at $x joins nothing and is left out"
        continue
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach {other other_x other_y0 other_y1} $drawn_risers {
        if {abs($other_x - $x) < 0.8 && $y0 < $other_y1 + 0.3 && $other_y0 < $y1 + 0.3} {
            error "risers of $net and $other overlap"
        }
    }
    lappend drawn_risers $net $x $y0 $y1
    rect m4 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
}

# SUPPLY TRUNKS
set gnd_x [dict get $trunk_x GND]
set vbat_x [dict get $trunk_x VBAT]
rect m4 [expr {$gnd_x - 1.0}] $bus_bottom_y0 [expr {$gnd_x + 1.0}] [expr {$passive_y + 1.0}]
via_area via4 [expr {$gnd_x - 1.0}] $bus_bottom_y0 [expr {$gnd_x + 1.0}] $bus_bottom_y1 0.15
rect m4 [expr {$vbat_x - 1.0}] [expr {[lindex $rails 0] - 0.5}] [expr {$vbat_x + 1.0}] [expr {[lindex $rails end] + 0.5}]
dict set labels VBAT [list metal4 [expr {$vbat_x - 1.0}] [lindex $rails 0] [expr {$vbat_x + 1.0}] [lindex $rails 1]]

# PORTS
foreach net $ports {
    lassign [dict get $labels $net] layer x0 y0 x1 y1
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $net c $layer
}

# OUTPUT
select top cell
save active_diode
gds write active_diode.gds
quit -noprompt
