# Magic layout of the class AB OTA (cell ota), built from the kit's device generators

# Device sizes
#
# w is the total width and l the length, in um, as in the schematic. The last column is the
# width of one drawn finger, so each device is drawn as w / finger fingers.

set sizes [dict create]
proc size {name type w l finger} {
    dict set ::sizes $name [dict create type $type w $w l $l finger $finger]
}

# N class AB cell (left half)
size MN1       p   120  0.5  10   ;# loop device, common centroid with MN2 in the s_n well
size MN2       p   120  0.5  10   ;# signal device, shares the array and guard rings with MN1
size MNSENSE   n     8  2     4   ;# two fingers beside MNCOPY, so one gate bar joins the mirror
size MNCOPY    n     2  2     2   ;# quarter copy, between its sense device and MNGAIN
size MNREF     p     4  4     4   ;# 3 uA reference, outer end of the tail row, gate on vbp
size RNZERO    r   0.5 10   0.5   ;# below c1 beyond MNSENSE, inner end on w_n to keep w_n short
size CNLOOP    c     7  7     7   ;# beyond the supply risers at the half's foot, nothing under it
size MNGAIN    n     1  1     1   ;# next to the centre line, its gate jumps to MNCOPY's drain
size MNDIODE   p     2  0.5   2   ;# tail mirror input, one gate bar with the tails
size MNTAILA   p     4  0.5   4   ;# the four tails are one four-finger device by the centre
size MNTAILB   p     4  0.5   4   ;# second finger of the tail device
size MNTAILC   p     4  0.5   4   ;# third finger of the tail device
size MNTAILD   p     4  0.5   4   ;# fourth finger of the tail device

# P class AB cell (right half, mirror image of the N cell)
size MP1       p   120  0.5  10   ;# loop device, common centroid with MP2 in the s_p well
size MP2       p   120  0.5  10   ;# signal device on inn, shares the array with MP1
size MPSENSE   n     8  2     4   ;# as MNSENSE
size MPCOPY    n     2  2     2   ;# as MNCOPY
size MPREF     p     4  4     4   ;# as MNREF
size RPZERO    r   0.5 10   0.5   ;# as RNZERO
size CPLOOP    c     7  7     7   ;# as CNLOOP
size MPGAIN    n     1  1     1   ;# as MNGAIN
size MPDIODE   p     2  0.5   2   ;# as MNDIODE
size MPTAILA   p     4  0.5   4   ;# the four tails are one four-finger device by the centre
size MPTAILB   p     4  0.5   4   ;# second finger of the tail device
size MPTAILC   p     4  0.5   4   ;# third finger of the tail device
size MPTAILD   p     4  0.5   4   ;# fourth finger of the tail device

# N fold and NMOS output (left half)
size MNSINK    n   5.6  0.7   2.8   ;# centre pair of the ratio array with MNOUT
size MNOUT     n  33.6  0.7   2.8   ;# ratio array, its pairs on both sides of MNSINK
size MNCAS     n     6  1     6   ;# beside the ratio array, between the fn and gn risers
size MNFEED    p     6  4     6   ;# over the offset sinks, whose stubs stay below gn
size MNDETECT  n     2  1     2   ;# outer end of the fold row, gate on the fn track
size MNBDIODE  p     2  1     2   ;# booster mirror input, one gate bar with MNBOOST
size MNBOOST   p     4  1     4   ;# in the output well, its gate on bn from MNDETECT along c4
size MNOCAS    n    24  1     4     ;# next to the centre for a short out
size CNSHIFT   c    60 60    60   ;# level shifter, left of the refresh column, nothing under it
size MNRFSH    n   0.3 0.45 0.3   ;# refresh switch, at gcn's plate edge in the refresh column
size RNRFSH    r   0.5 10   0.5   ;# refresh resistor, in the refresh column

# P fold, extra mirror and PMOS output (right half)
size MPSINK    n   5.6  0.7   1.4  ;# ratio array with MPMIRROR, ABBA with 1.4 um fingers
size MPMIRROR  n   5.6  0.7   1.4  ;# the B pairs of that array
size MPCAS     n     6  1     6   ;# beside the ratio array, between the fp and gp risers
size MPFEED    p     6  4     6   ;# in the output well, beyond MPODIODE
size MPDETECT  n     2  1     2   ;# outer end of the fold row, gate on the fp track
size MPBDIODE  p     2  1     2   ;# booster mirror input, one gate bar with MPBOOST
size MPBOOST   p     4  1     4   ;# outer end of the output well
size MPMCAS    n    48  0.5   8   ;# beside MPOFF under MPOUT; six fingers keep r4 at 8 um
size MPODIODE  p   8.4  0.7   8.4   ;# next to MPOUT, one gate bar for dp
size MPOUT     p  50.4  0.7   8.4   ;# between MPOCAS and its diode
size MPOCAS    p    50  1     5     ;# next to the centre for a short out
size CPSHIFT   c    60 60    60   ;# level shifter, mirror image of CNSHIFT
size MPRFSH    p   0.3 0.45 0.3   ;# refresh switch in its own small vdd well
size RPRFSH    r   0.5 10   0.5   ;# refresh resistor, mirror image of RNRFSH
size CPFOLD    c    10 10    10   ;# beyond the supply risers level with gp in c4, nothing under it

# Fold offset sinks (centre of r4, reference in the N output well)
size MOFFDIODE n     2  2     2   ;# on the centre line, its own diffusion between the sinks
size MNOFF     n    16  2     2   ;# left of MOFFDIODE, a dummy finger at its outer end
size MPOFF     n    16  2     2   ;# right of MOFFDIODE, mirror image of MNOFF
size MOFFREF   p     2  4     2   ;# inner end of the N output well, gate linked to MNFEED's

# Spacings (um)

set grid 0.005
set gap 1.2          ;# diffusion to diffusion between devices of a row
set centre 3.0       ;# each half starts this far from the centre line
set track_space 0.35 ;# M3 edge to edge between tracks

# Painting

proc snap {v} { expr {round($v / $::grid) * $::grid} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# square pad centred on a point
proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via between metal n and metal n+1, with 0.05 of both metals all round
proc via {n x y} {
    pad m$n $x $y 0.3
    pad m[expr {$n + 1}] $x $y 0.3
    pad via$n $x $y 0.2
}

# TopVia1 from metal5 to TopMetal1, with a via4 stacked under it down to metal4
proc topvia {x y} {
    pad m4 $x $y 0.62
    pad m5 $x $y 1.64
    pad via4 $x $y 0.2
    pad m6 $x $y 1.64
    pad via5 $x $y 0.62
}

# vias from metal "from" up to metal "to" at one point, with minimum-area pads between
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} { pad m$n $x $y 0.45 }
}

proc text {name layer x y {port 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Devices
#
# Each device is generated by the kit and placed with its origin on a point. For the MOS
# generators the origin is the centre of the finger row, and the diffusion sits 0.095 um
# towards the side without gate contacts.

set devices [dict create]

proc generate {name generator params x y {orient 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    set def [cellname list self]
    delete
    getcell $def $orient child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# a MOS with its gate contacts on the line yg, on the side given by gate (up or down)
proc mos {name x yg gate {fingers 0}} {
    set s [dict get $::sizes $name]
    set type [dict get $s type]
    set l [dict get $s l]
    set width [dict get $s finger]
    if {$fingers == 0} { set fingers [fingers $name] }
    set sign [expr {$gate eq "up" ? 1 : -1}]
    set y [expr {$yg - $sign * ($width / 2.0 + 0.125)}]
    set params [list w $width l $l nf $fingers guard 0]
    if {$gate eq "up"} { lappend params topc 1 botc 0 } else { lappend params topc 0 botc 1 }
    generate $name sg13_hv_${type}mos $params $x $y
    dict set ::devices $name [dict create x $x y $y w $width l $l nf $fingers \
        p [expr {$l + 0.38}] sign $sign yg $yg]
    # Short gates leave their metal2 pads (0.29 um tall) under the minimum area, so they are
    # lengthened away from the channel, only as far as the area needs: a longer pad comes within
    # the metal2 space of the via2 pads on the nearest track of the channel below r4.
    set padw [expr {$l - 0.22}]
    if {$padw * 0.29 < 0.144} {
        set reach [expr {ceil((0.144 / $padw - 0.145) / 0.01) * 0.01}]
        for {set k 0} {$k < $fingers} {incr k} {
            vwire m2 [gatex $name $k] $yg [expr {$yg + $sign * $reach}] $padw
        }
    }
}

proc fingers {name} {
    set s [dict get $::sizes $name]
    set n [expr {[dict get $s w] / [dict get $s finger]}]
    if {abs($n - round($n)) > 1e-6} {
        error "$name: width [dict get $s w] is no whole number of [dict get $s finger] um fingers"
    }
    return [expr {int(round($n))}]
}

proc dev {name key} { dict get $::devices $name $key }

# rhigh lying along x, centred on (x, y); returns the x of its contacts, the one towards
# the centre line first
proc lying {name side x y} {
    set s [dict get $::sizes $name]
    generate $name rhigh [list w [dict get $s w] l [dict get $s l] bar 0 guard 0] $x $y 90
    set ends [expr {[dict get $s l] / 2.0 + 0.28}]
    set contacts [list [expr {$x - $side * $ends}] [expr {$x + $side * $ends}]]
    foreach xc $contacts { pad m2 $xc $y 0.5 }
    return $contacts
}

# x of source/drain contact k and of gate k, counted from the left
proc sdx {name k} {
    expr {[dev $name x] + ($k - [dev $name nf] / 2.0) * [dev $name p]}
}
proc gatex {name k} {
    expr {[dev $name x] + ($k + 0.5 - [dev $name nf] / 2.0) * [dev $name p]}
}
proc sdy {name} { expr {[dev $name y] - 0.095 * [dev $name sign]} }
proc sdtop {name} { expr {[sdy $name] + [dev $name w] / 2.0} }
proc sdbottom {name} { expr {[sdy $name] - [dev $name w] / 2.0} }
proc halfwidth {name} { expr {[dev $name nf] * [dev $name p] / 2.0 + 0.15} }

# Tracks and stubs
#
# Between rows run channels of horizontal metal3 tracks. Device terminals reach them through
# vertical metal2 stubs, and tracks of one net in different channels are joined by metal4
# risers. A channel lists its slots from the bottom; one slot may hold a net of each half.

set tracks [dict create]
set stubs {}
set risers {}

proc channel {name ybottom slots} {
    set y [expr {$ybottom + $::track_space}]
    foreach slot $slots {
        lassign $slot nets width
        if {$width eq ""} { set width 0.3 }
        set y [expr {$y + $width / 2.0}]
        foreach net $nets {
            dict set ::tracks $name,$net [dict create y $y w $width xs {} vias {}]
        }
        set y [expr {$y + $width / 2.0 + $::track_space}]
    }
    return $y
}

# a track name may carry a suffix after a dot, for a second track of the same net
proc netof {track} { lindex [split $track .] 0 }

proc track {chan net} {
    if {![dict exists $::tracks $chan,$net]} { error "no track for $net in channel $chan" }
    dict get $::tracks $chan,$net y
}

proc reach {chan net x} {
    track $chan $net
    dict with ::tracks $chan,$net { lappend xs $x }
}

# Metal2 stub from (x, y0) to the track of net, with a via2 on the track. A stub from the other
# side may land too close to that via2 for a second one, and then joins it on metal2 instead.
proc stub {chan net x y0 {w 0.2}} {
    set y [track $chan $net]
    vwire m2 $x $y0 $y $w
    set vias [dict get $::tracks $chan,$net vias]
    set near ""
    foreach xv $vias {
        if {abs($xv - $x) < 0.52} { set near $xv }
    }
    if {$near eq ""} {
        via 2 $x $y
        dict set ::tracks $chan,$net vias [lappend vias $x]
    } else {
        pad m2 $x $y 0.3
        hwire m2 $y $near $x 0.3
    }
    reach $chan $net $x
    lappend ::stubs [list $chan $net $x [expr {min($y0, $y)}] [expr {max($y0, $y)}] $w]
}

# metal4 riser joining the tracks of a net in two channels
proc riser {net x chan1 chan2 {w 0.3}} {
    set y1 [track $chan1 $net]
    set y2 [track $chan2 $net]
    vwire m4 $x $y1 $y2 $w
    via 3 $x $y1
    via 3 $x $y2
    reach $chan1 $net $x
    reach $chan2 $net $x
    lappend ::risers [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $w]
}

# source/drain contacts: nets listed from the inner contact (next to the centre line) outwards
proc sd {name side chan nets {w 0.2}} {
    set n [dev $name nf]
    if {[llength $nets] != $n + 1} { error "$name: [expr {$n + 1}] contacts, [llength $nets] nets" }
    for {set k 0} {$k <= $n} {incr k} {
        set net [lindex $nets [expr {$side > 0 ? $k : $n - $k}]]
        set y0 [expr {[dev $name sign] > 0 ? [sdtop $name] - 0.2 : [sdbottom $name] + 0.2}]
        stub $chan $net [sdx $name $k] $y0 $w
    }
}

# index of the contact or gate that is i-th from the inner end
proc inner {name side i {gate 0}} {
    set last [expr {[dev $name nf] - $gate}]
    expr {$side > 0 ? $i : $last - $i}
}

proc gatestub {name k chan net} {
    stub $chan $net [gatex $name $k] [dev $name yg]
}

# metal1 bar along the gate contacts k1..k2
proc gatebar {name k1 k2} {
    hwire m1 [dev $name yg] [expr {[gatex $name $k1] - 0.2}] [expr {[gatex $name $k2] + 0.2}] 0.21
}

# metal1 bar from a gate of one device to a gate of the next, on a shared gate line
proc gatelink {name1 k1 name2 k2} {
    hwire m1 [dev $name1 yg] [gatex $name1 $k1] [gatex $name2 $k2] 0.21
}

# metal3 jumper from a gate contact to the middle of a source/drain stripe
proc jumper {name gate other contact} {
    set gx [gatex $name $gate]
    set gy [dev $name yg]
    set cx [sdx $other $contact]
    set cy [sdy $other]
    box values [snap [expr {$gx - 0.1}]]um [snap [expr {$gy - 0.1}]]um \
        [snap [expr {$gx + 0.1}]]um [snap [expr {$gy + 0.1}]]um
    paint via2
    pad m3 $gx $gy 0.3
    via 2 $cx $cy
    hwire m3 $gy $gx $cx 0.3
    vwire m3 $cx $gy $cy 0.3
}

# tie strip of contacts on p+ (substrate) or n+ (well) diffusion
proc tie {kind x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$kind eq "p"} { set diff hvpsd; set cont hvpsc } else { set diff hvnsd; set cont hvnsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# via stack from a tie strip to a track, at x
proc tiestub {chan net x ytie} {
    via 1 $x $ytie
    stub $chan $net $x $ytie
}

# ring of 0.3 um tie strips around a box given by its inner edges
proc ring {kind x1 y1 x2 y2} {
    set sides [list \
        [list [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] $y1] \
        [list [expr {$x1 - 0.3}] $y2 [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]] \
        [list [expr {$x1 - 0.3}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + 0.3}] $y2]]
    foreach side $sides { tie $kind {*}$side }
    # one metal1 piece, so the corners leave no notch
    foreach side $sides { rect m1 {*}$side }
}

# Arrays
#
# A matched array is one finger row on a common diffusion. Fingers come in pairs that share a
# drain contact between two source contacts, so each device is a whole number of pairs. The
# order of the pairs is a palindrome, which puts every device's centroid on the array's centre,
# and a dummy pair closes each end.

proc palindrome {counts} {
    set odd {}
    set total 0
    foreach {name n} $counts {
        incr total $n
        if {$n % 2} { lappend odd $name }
    }
    if {[llength $odd] > 1} { error "no symmetric order for $counts" }
    # the device with most pairs fills the half, the others are spread through it
    set sorted [lsort -stride 2 -index 1 -integer -decreasing $counts]
    set half [expr {$total / 2}]
    set seq [lrepeat $half [lindex $sorted 0]]
    foreach {name n} [lrange $sorted 2 end] {
        set k [expr {$n / 2}]
        for {set i 0} {$i < $k} {incr i} {
            set pos [expr {int(($i + 0.5) * $half / $k)}]
            while {[lindex $seq $pos] ne [lindex $sorted 0]} { incr pos }
            lset seq $pos $name
        }
    }
    set middle {}
    if {[llength $odd]} { set middle [lindex $odd 0] }
    return [concat $seq $middle [lreverse $seq]]
}

proc pairs {name} {
    set n [fingers $name]
    if {$n % 2} { error "$name: [fingers $name] fingers do not make whole pairs" }
    expr {$n / 2}
}

# the array's pair order, dummies included, from the inner end
proc pairorder {members} {
    set counts {}
    set width {}
    foreach name $members {
        lappend counts $name [pairs $name]
        set f [dict get $::sizes $name finger]
        if {$width ne "" && $f != $width} { error "$members: fingers differ" }
        set width $f
    }
    return [concat dummy [palindrome $counts] dummy]
}


# half the width of an array before it is placed
proc arrayhalf {members} {
    set first [lindex $members 0]
    planned $first [expr {2 * [llength [pairorder $members]]}]
}

# dummy pair at an array end: gates, middle contact and end contact joined on metal1
proc dummytie {name end middle gate1 gate2} {
    set yg [dev $name yg]
    set ystripe [expr {[dev $name sign] > 0 ? [sdtop $name] - 0.3 : [sdbottom $name] + 0.3}]
    set xs [list [sdx $name $end] [sdx $name $middle] [gatex $name $gate1] [gatex $name $gate2]]
    hwire m1 $yg [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] 0.21
    vwire m1 [sdx $name $end] $yg $ystripe 0.3
    vwire m1 [sdx $name $middle] $yg $ystripe 0.3
}

# A matched array centred at x. Members share the source net; drains and gates map each member
# to its net. With a shared gate net the real gates are joined by one metal1 bar.
proc matched {name side x yg gate members drains gates source sdchan gatechan {w 0.2}} {
    set order [pairorder $members]
    set first [lindex $members 0]
    set width [dict get $::sizes $first finger]
    dict set ::sizes $name [dict create type [dict get $::sizes $first type] \
        w [expr {2 * [llength $order] * $width}] l [dict get $::sizes $first l] finger $width]
    mos $name $x $yg $gate
    set n [dev $name nf]
    set shared [expr {[llength [lsort -unique [dict values $gates]]] == 1}]

    for {set i 0} {$i < [llength $order]} {incr i} {
        set member [lindex $order $i]
        set c0 [inner $name $side [expr {2 * $i}]]
        set c1 [inner $name $side [expr {2 * $i + 1}]]
        set c2 [inner $name $side [expr {2 * $i + 2}]]
        set g0 [inner $name $side [expr {2 * $i}] 1]
        set g1 [inner $name $side [expr {2 * $i + 1}] 1]
        if {$member eq "dummy"} {
            if {$i == 0} { dummytie $name $c0 $c1 $g0 $g1 } else { dummytie $name $c2 $c1 $g0 $g1 }
            continue
        }
        set y0 [expr {[dev $name sign] > 0 ? [sdtop $name] - 0.2 : [sdbottom $name] + 0.2}]
        stub $sdchan [dict get $drains $member] [sdx $name $c1] $y0 $w
        if {!$shared} {
            gatestub $name $g0 $gatechan [dict get $gates $member]
            gatestub $name $g1 $gatechan [dict get $gates $member]
        }
    }
    # sources, every even contact
    for {set c 0} {$c <= $n} {incr c 2} {
        set y0 [expr {[dev $name sign] > 0 ? [sdtop $name] - 0.2 : [sdbottom $name] + 0.2}]
        stub $sdchan $source [sdx $name $c] $y0 $w
    }
    if {$shared} {
        gatebar $name 2 [expr {$n - 3}]
        gatestub $name [expr {$n / 2}] $gatechan [lindex [dict values $gates] 0]
    }
    return $order
}

# Rows
#
# A row's devices are placed outwards from the centre line, all with their gates on one line.

# half the width of a MOS before it is placed
proc planned {name {fingers 0}} {
    if {$fingers == 0} { set fingers [fingers $name] }
    expr {$fingers * ([dict get $::sizes $name l] + 0.38) / 2.0 + 0.15}
}

# position of an item of width 2 hw whose inner edge is d from the centre line
proc at {side d hw} { expr {$side * ($d + $hw)} }

# place a device of a row at distance d from the centre line and return the next free distance
proc next {name side d yg gate nets gatenet chan gatechan {w 0.2} {fingers 0}} {
    if {$fingers == 0} { set fingers [fingers $name] }
    set hw [planned $name $fingers]
    mos $name [at $side $d $hw] $yg $gate $fingers
    sd $name $side $chan $nets $w
    if {$gatenet ne ""} {
        if {$fingers > 1} { gatebar $name 0 [expr {$fingers - 1}] }
        gatestub $name [expr {$fingers / 2}] $gatechan $gatenet
    }
    expr {$d + 2 * $hw + $::gap}
}

# alternating nets on the contacts of a multi-finger device, from the inner end
proc alternate {name a b} {
    set nets {}
    for {set k 0} {$k <= [fingers $name]} {incr k} { lappend nets [expr {$k % 2 ? $b : $a}] }
    return $nets
}

# widest finger of the devices on a row, over both halves
proc tallest {names} {
    set w 0
    foreach name $names { set w [expr {max($w, [dict get $::sizes $name finger])}] }
    return $w
}

# Start

drc off
random seed 1
load ota -force
tech unlock *

# Rows and channels, from the bottom

# r1: NMOS of the class AB cells, gates down, sources and drains up into c1
set yg1 0.5
set top1 [expr {$yg1 + [tallest {MNSENSE MNCOPY MNGAIN}] + 0.22}]
set tie1 [expr {$top1 + 0.5}]
set c1 [expr {$tie1 + 0.3}]
set c1top [channel c1 $c1 {
    {vss 0.5} {{x_n x_p}} {{w_n w_p}} {{v_n v_p}} {{s_n s_p}} {vdd 0.5}
}]

# r2: PMOS of the class AB cells in the vdd well, gates up into c2
set tie2 [expr {$c1top + 0.3}]
set yg2 [expr {$tie2 + 0.3 + 0.6 + [tallest {MNTAILA MNDIODE MNREF}] + 0.22}]
set well2 [list [expr {$tie2 - 0.7}] [expr {$yg2 + 0.4}]]
set c2 [lindex $well2 1]
set c2top [channel c2 $c2 {
    {vbp} {vss.below} {inn} {vss.above} {inp} {vss}
}]

# r3: input arrays with their guard rings, gates down into c2
set pring3 [expr {$c2top + 0.3}]
set yg3 [expr {$pring3 + 2.0 + 1.0 + 0.15}]
set top3 [expr {$yg3 + [tallest {MN1}] + 0.22}]
set c3 [expr {$top3 + 1.0 + 2.0 + 0.3}]
set c3top [channel c3 $c3 {
    {{s_n s_p}} {{x_n x_p}} {{fn fp}} {vcn} {{gn gp}}
}]

# Class AB cell: side -1 draws the N cell left of the centre line, +1 the P cell right of it

proc classab {side} {
    global yg1 yg2 yg3 tie1 tie2 well2 pring3 top3 centre gap
    if {$side < 0} {
        set D MN; set C CN; set R RN; set s n; set fold fn; set loopgate inn; set signalgate inp
    } else {
        set D MP; set C CP; set R RP; set s p; set fold fp; set loopgate inp; set signalgate inn
    }

    # r1: gain, copy, sense, zero resistor
    set d [next ${D}GAIN $side $centre $yg1 down [list vss v_$s] "" c1 c1]
    set d [next ${D}COPY $side $d $yg1 down [list w_$s vss] "" c1 c1]
    set d [next ${D}SENSE $side $d $yg1 down [list vss x_$s vss] "" c1 c1]
    # the gain device's gate reads the copy's drain; the copy's gate joins the sense gates
    jumper ${D}GAIN 0 ${D}COPY [inner ${D}COPY $side 0]
    gatelink ${D}COPY 0 ${D}SENSE [inner ${D}SENSE $side 0 1]
    gatebar ${D}SENSE 0 1
    jumper ${D}SENSE [inner ${D}SENSE $side 0 1] ${D}SENSE 1
    # The zero resistor lies below c1 with w at its inner end. Its outer end climbs to TopMetal1,
    # where the strap to the loop capacitor beyond the supply risers passes over nothing.
    set half [expr {[dict get $::sizes ${R}ZERO l] / 2.0 + 0.61}]
    set y [expr {$yg1 + 3.0}]
    lassign [lying ${R}ZERO $side [at $side $d $half] $y] inner outer
    stub c1 w_$s $inner $y
    stack $outer $y 2 4
    topvia $outer $y
    text w_${s}z m3 $outer $y
    dict set ::caps ${C}LOOP [list $outer $y]
    set r1end [expr {$d + 2 * $half}]

    # r2: tails, tail diode, reference
    foreach tail {B C D} {
        if {[dict get $::sizes ${D}TAIL$tail] ne [dict get $::sizes ${D}TAILA]} {
            error "${D}TAIL$tail differs from ${D}TAILA, which the four-finger tail assumes"
        }
    }
    set d [next ${D}TAILA $side $centre $yg2 up [list vdd s_$s vdd s_$s vdd] "" c1 c2 0.2 4]
    gatebar ${D}TAILA 0 3
    set d [next ${D}DIODE $side $d $yg2 up [list v_$s vdd] "" c1 c2]
    gatelink ${D}TAILA [inner ${D}TAILA $side 3 1] ${D}DIODE 0
    jumper ${D}DIODE 0 ${D}DIODE [inner ${D}DIODE $side 0]
    set d [next ${D}REF $side $d $yg2 up [list w_$s vdd] vbp c1 c2]
    set r2end [expr {$d - $gap}]

    # r3: input array in its own well at s, inside an n+ ring on s and a p+ ring on vss
    set hw [arrayhalf [list ${D}1 ${D}2]]
    set ring 1.0
    set x [at $side [expr {$centre + 2.0 + $ring}] $hw]
    matched ${D}IN $side $x $yg3 down [list ${D}1 ${D}2] \
        [list ${D}1 x_$s ${D}2 $fold] [list ${D}1 $loopgate ${D}2 $signalgate] s_$s c3 c2
    set x1 [expr {$x - $hw - $ring}]
    set x2 [expr {$x + $hw + $ring}]
    set y1 [expr {$yg3 - 0.15 - $ring}]
    set y2 [expr {$top3 + $ring}]
    ring n $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    ring p [expr {$x1 - 1.7}] [expr {$y1 - 1.7}] [expr {$x2 + 1.7}] [expr {$y2 + 1.7}]
    # ring ties beyond the array ends, clear of the finger stubs
    foreach xr [list [expr {$x1 - 0.15}] [expr {$x2 + 0.15}]] {
        tiestub c3 s_$s $xr [expr {$y2 + 0.15}]
    }
    foreach xr [list [expr {$x1 - 1.85}] [expr {$x2 + 1.85}]] {
        tiestub c2 vss $xr [expr {$y1 - 1.85}]
    }
    set r3end [expr {abs($x) + $hw + $ring + 2.0}]

    # tie strips of r1 and r2, well of r2
    set inner [expr {$side * $centre}]
    tie p $inner $tie1 [expr {[dev ${D}SENSE x] + $side * [halfwidth ${D}SENSE]}] [expr {$tie1 + 0.3}]
    set outer2 [expr {$side * $r2end}]
    tie n $inner $tie2 $outer2 [expr {$tie2 + 0.3}]
    rect nwell [expr {$inner - $side * 0.7}] [lindex $well2 0] [expr {$outer2 + $side * 0.7}] [lindex $well2 1]
    foreach name [list ${D}GAIN ${D}COPY ${D}SENSE] {
        tiestub c1 vss [expr {[dev $name x] + $side * ([halfwidth $name] + $gap / 2.0)}] [expr {$tie1 + 0.15}]
    }
    foreach name [list ${D}TAILA ${D}DIODE] {
        tiestub c1 vdd [expr {[dev $name x] + $side * ([halfwidth $name] + $gap / 2.0)}] [expr {$tie2 + 0.15}]
    }
    tiestub c1 vdd [expr {$inner + $side * 0.3}] [expr {$tie2 + 0.15}]

    return [list $r1end $r2end $r3end]
}

set caps [dict create]
set extent(n) [classab -1]
set extent(p) [classab 1]

# r4: fold sinks and their mirrors, gates down into c3, sources and drains up into c4
set yg4 [expr {$c3top + 0.45}]
set top4 [expr {$yg4 + [tallest {MNOFF MNSINK MNCAS MNDETECT MPSINK MPCAS MPDETECT MPMCAS}] + 0.22}]
set tie4 [expr {$top4 + 0.5}]
set c4 [expr {$tie4 + 0.6}]
set c4top [channel c4 $c4 {
    {voff} {vss 0.8} {{fn fp}} {mp} {{bn bp}} {{gn gp}} {dp} {{onc opc} 0.6} {out 1.0} {vdd 0.8}
}]

# r5: output devices, feeds and boosters, gates up into c5
set tie5 [expr {$c4top + 0.3}]
set yg5 [expr {$tie5 + 0.3 + 0.6 + [tallest {MNOCAS MNFEED MOFFREF MPOCAS MPOUT MPODIODE MPFEED}] + 0.22}]
set bottom5 [expr {$yg5 - [tallest {MNOCAS MPOCAS}] - 0.22}]
set c5 [expr {$yg5 + 0.7}]
set c5top [channel c5 $c5 {
    {vss 0.5} {vbp} {{gcn gcp}} {vdd 0.5}
}]

# r4 centre: MOFFDIODE on the centre line, MNOFF left and MPOFF right of it, with one metal1 bar
# on all their gates. The sinks' drains rise straight to fn and fp in c4, and voff runs under the
# vss track there, which keeps it off fn.

proc offsets {} {
    global gap yg4 tie4
    mos MOFFDIODE 0 $yg4 down
    sd MOFFDIODE -1 c4 {vss voff}
    jumper MOFFDIODE 0 MOFFDIODE 0
    set d [expr {[halfwidth MOFFDIODE] + $gap}]

    foreach side {-1 1} name {MNOFF MPOFF} drain {fn fp} {
        set n [expr {[fingers $name] + 1}]
        set hw [planned $name $n]
        mos $name [at $side $d $hw] $yg4 down $n
        set nets {}
        for {set i 0} {$i < $n} {incr i} { lappend nets [expr {$i % 2 ? $drain : "vss"}] }
        sd $name $side c4 [lappend nets vss]
        # the dummy finger's gate joins its outer contact only, away from the real gates
        set end [inner $name $side $n]
        set gate [inner $name $side [expr {$n - 1}] 1]
        dummytie $name $end $end $gate $gate
        set last($side) [inner $name $side [expr {$n - 2}] 1]
        tiestub c4 vss [expr {[dev $name x] + $side * ([halfwidth $name] + $gap / 2.0)}] [expr {$tie4 + 0.15}]
    }
    gatelink MNOFF $last(-1) MPOFF $last(1)
    set edge [expr {$d + 2 * $hw}]
    tie p [expr {-$edge}] $tie4 $edge [expr {$tie4 + 0.3}]
    return [expr {$edge + $gap}]
}

set foldstart [offsets]

proc fold_n {} {
    global centre gap yg4 yg5 tie4 tie5 bottom5 foldstart
    set side -1

    # r4: ratio array of sink and NMOS output, cascode, detector
    set members {MNSINK MNOUT}
    set hw [arrayhalf $members]
    matched MNFOLD $side [at $side $foldstart $hw] $yg4 down $members \
        {MNSINK fn MNOUT onc} {MNSINK gn MNOUT gn} vss c4 c3 0.3
    set d [expr {$foldstart + 2 * $hw + $gap}]
    set ::riserx(gn) [expr {$d - $gap / 2.0}]
    riser gn [expr {$side * $::riserx(gn)}] c3 c4
    riser fn [expr {$side * ($::riserx(gn) + 1.0)}] c3 c4
    set d [next MNCAS $side $d $yg4 down {fn gn} vcn c4 c3]
    set d [next MNDETECT $side $d $yg4 down {bn vss} fn c4 c3]
    set r4end [expr {$d - $gap}]
    tie p [expr {$side * $centre}] $tie4 [expr {$side * $r4end}] [expr {$tie4 + 0.3}]
    foreach name {MNFOLD MNCAS MNDETECT} {
        tiestub c4 vss [expr {[dev $name x] + $side * ([halfwidth $name] + $gap / 2.0)}] [expr {$tie4 + 0.15}]
    }

    # r5: output cascode by the centre line, then offset reference, feed and booster in one well
    set d [next MNOCAS $side $centre $yg5 up [alternate MNOCAS onc out] gcn c4 c5 0.3]
    set x1 [expr {[dev MNOCAS x] - [halfwidth MNOCAS] - 0.9}]
    set x2 [expr {[dev MNOCAS x] + [halfwidth MNOCAS] + 0.6}]
    foreach x [list $x1 $x2] {
        tie p $x $bottom5 [expr {$x + 0.3}] [expr {$yg5 - 0.3}]
        tiestub c5 vss [expr {$x + 0.15}] [expr {$yg5 - 0.45}]
    }

    # the well starts a gap further out, clear of the tie beside MNOCAS
    set d [expr {$d + $gap}]
    set start $d
    # voff on the outer contact, which falls between two fn stubs of MNOFF below
    set d [next MOFFREF $side $d $yg5 up {vdd voff} "" c4 c5]
    set d [next MNFEED $side $d $yg5 up {gn vdd} vbp c4 c5]
    gatelink MOFFREF 0 MNFEED 0
    set d [next MNBOOST $side $d $yg5 up {gn vdd} "" c4 c5]
    # bn on the outer contact, where it falls between two onc stubs of the ratio array below
    set d [next MNBDIODE $side $d $yg5 up {vdd bn} "" c4 c5]
    gatelink MNBOOST 0 MNBDIODE 0
    jumper MNBDIODE 0 MNBDIODE [inner MNBDIODE $side 1]
    set r5end [expr {$d - $gap}]
    tie n [expr {$side * $start}] $tie5 [expr {$side * $r5end}] [expr {$tie5 + 0.3}]
    rect nwell [expr {$side * ($start - 0.7)}] [expr {$tie5 - 0.7}] \
        [expr {$side * ($r5end + 0.7)}] [expr {$yg5 + 0.4}]
    foreach name {MOFFREF MNFEED MNBOOST} {
        tiestub c4 vdd [expr {[dev $name x] + $side * ([halfwidth $name] + $gap / 2.0)}] [expr {$tie5 + 0.15}]
    }
    return [expr {max($r4end, $r5end)}]
}

proc fold_p {} {
    global centre gap yg4 yg5 tie4 tie5 foldstart
    set side 1

    # r4: mirror cascode beside the offset sinks, ratio array of sink and mirror, cascode, detector
    set d [next MPMCAS $side $foldstart $yg4 down [alternate MPMCAS mp dp] vcn c4 c3]
    set members {MPSINK MPMIRROR}
    set hw [arrayhalf $members]
    matched MPFOLD $side [at $side $d $hw] $yg4 down $members \
        {MPSINK fp MPMIRROR mp} {MPSINK gp MPMIRROR gp} vss c4 c3
    set d [expr {$d + 2 * $hw + $gap}]
    riser gp [expr {$side * ($d - $gap / 2.0)}] c3 c4
    riser fp [expr {$side * ($d - $gap / 2.0 + 1.0)}] c3 c4
    set d [next MPCAS $side $d $yg4 down {fp gp} vcn c4 c3]
    set d [next MPDETECT $side $d $yg4 down {bp vss} fp c4 c3]
    set r4end [expr {$d - $gap}]
    tie p [expr {$side * $centre}] $tie4 [expr {$side * $r4end}] [expr {$tie4 + 0.3}]
    foreach name {MPMCAS MPFOLD MPCAS MPDETECT} {
        tiestub c4 vss [expr {[dev $name x] + $side * ([halfwidth $name] + $gap / 2.0)}] [expr {$tie4 + 0.15}]
    }

    # r5: output cascode, output device and its diode, feed and booster, all in one vdd well
    set d [next MPOCAS $side $centre $yg5 up [alternate MPOCAS opc out] gcp c4 c5 0.3]
    set d [next MPOUT $side $d $yg5 up [alternate MPOUT vdd opc] "" c4 c5 0.3]
    gatebar MPOUT 0 [expr {[fingers MPOUT] - 1}]
    set d [next MPODIODE $side $d $yg5 up {dp vdd} "" c4 c5]
    gatelink MPOUT [inner MPOUT $side [expr {[fingers MPOUT] - 1}] 1] MPODIODE 0
    jumper MPODIODE 0 MPODIODE [inner MPODIODE $side 0]
    set ::riserx(dp) [expr {abs([dev MPODIODE x])}]
    set d [next MPFEED $side $d $yg5 up {gp vdd} vbp c4 c5]
    set d [next MPBOOST $side $d $yg5 up {gp vdd} "" c4 c5]
    set d [next MPBDIODE $side $d $yg5 up {bp vdd} "" c4 c5]
    gatelink MPBOOST 0 MPBDIODE 0
    jumper MPBDIODE 0 MPBDIODE [inner MPBDIODE $side 0]
    set r5end [expr {$d - $gap}]
    tie n [expr {$side * $centre}] $tie5 [expr {$side * $r5end}] [expr {$tie5 + 0.3}]
    rect nwell [expr {$side * ($centre - 0.7)}] [expr {$tie5 - 0.7}] \
        [expr {$side * ($r5end + 0.7)}] [expr {$yg5 + 0.4}]
    foreach name {MPOCAS MPOUT MPODIODE MPFEED MPBOOST} {
        tiestub c4 vdd [expr {[dev $name x] + $side * ([halfwidth $name] + $gap / 2.0)}] [expr {$tie5 + 0.15}]
    }
    return [expr {max($r4end, $r5end)}]
}

set extent(fn) [fold_n]
set extent(fp) [fold_p]

# Shifters and the refresh column
#
# The shifters sit above c5 with nothing drawn under them. Their bottom plates (metal5) reach
# down through tabs outside the plate, and their top plates (TopMetal1) through a strap to a
# TopVia1 beside the plate, from where a metal4 riser goes down to the track.

set capgap 3.5
set capinner 6.0
set plate [expr {[dict get $sizes CNSHIFT w] / 2.0 + 0.6}]
set capy [expr {$c5top + $capgap + $plate}]
set captop [expr {$capy + $plate}]

proc capacitor {name x y} {
    set s [dict get $::sizes $name]
    set w [dict get $s w]
    set l [dict get $s l]
    generate $name cap_cmim [list w $w l $l wmax $w lmax $l] $x $y
}

# TopMetal1 strap from a top plate to a TopVia1 landing at (x, y)
proc strap {xc yc x y} {
    vwire m6 $x $yc $y 1.64
    hwire m6 $yc $xc $x 1.64
    topvia $x $y
}

# metal5 tab from a bottom plate to (x, y), with vias down to metal n there
proc tab {x y1 y2 n} {
    vwire m5 $x $y1 $y2 1.0
    stack $x $y2 $n 5
}

foreach side {-1 1} name {CNSHIFT CPSHIFT} top {gn dp} bottom {gcn gcp} rise {gn dp} {
    set x [expr {$side * ($capinner + $plate)}]
    capacitor $name $x $capy
    set bottomedge [expr {$capy - $plate}]

    # bottom plate down to the track that the output cascode's gates use
    set xt [expr {$side * ($capinner + 3.0)}]
    tab $xt [expr {$bottomedge + 1.0}] [track c5 $bottom] 3
    reach c5 $bottom $xt

    # top plate to a landing below the plate, and a riser down to the driver's gate track
    set xr [expr {$side * $riserx($rise)}]
    set yl [expr {$bottomedge - 1.5}]
    strap $x [expr {$bottomedge + 2.0}] $xr $yl
    set yt [track c4 $top]
    vwire m4 $xr $yt $yl 0.3
    via 3 $xr $yt
    reach c4 $top $xr
    lappend risers [list $top $xr $yt $yl 0.3]
}

# Refresh switches and resistors between the shifters. Each switch joins its shifter's bottom
# plate (drain) to the resistor (source); the resistor's far end and the switch gate run up to
# the top edge as ports.

set ysw [expr {$c5top + 2.0}]

# The kit's gate contact on a 0.3 um wide device lands 0.17 um from the drain metal, so the
# refresh switches are drawn without it and get a poly contact 0.5 um above the channel.
proc switchgate {name x y} {
    set s [dict get $::sizes $name]
    set w [dict get $s w]
    set l [dict get $s l]
    generate $name sg13_hv_[dict get $s type]mos [list w $w l $l nf 1 guard 0 topc 0 botc 0] $x $y
    set yg [expr {$y + $w / 2.0 + 0.5}]
    rect poly [expr {$x - $l / 2.0}] [expr {$y + $w / 2.0}] [expr {$x + $l / 2.0}] [expr {$yg + 0.15}]
    pad pc $x $yg 0.16
    pad m1 $x $yg 0.32
    dict set ::devices $name [dict create x $x y $y w $w l $l nf 1 p [expr {$l + 0.38}] sign 0 yg $yg]
}
foreach side {-1 1} switch {MNRFSH MPRFSH} res {RNRFSH RPRFSH} node {rfn rfp} \
        ref {vcnr vcpr} gate {rfsh rfsh_b} kind {p n} rail {vss vdd} {
    set xs [expr {$side * 3.3}]
    switchgate $switch $xs $ysw
    set outer [sdx $switch [expr {$side > 0 ? 1 : 0}]]
    set inner [sdx $switch [expr {$side > 0 ? 0 : 1}]]
    # the contacts are too small for a via2 beside the gate, so they drop below the device first
    set ys [expr {[sdy $switch] - 0.7}]
    foreach x [list $outer $inner] {
        vwire m1 $x [sdy $switch] [expr {[sdy $switch] - 0.35}] 0.3
        vwire m2 $x [sdy $switch] $ys 0.2
    }

    # drain to the bottom plate through a metal5 tab off the plate's inner edge
    set xt [expr {$side * ($capinner - 0.8)}]
    via 2 $outer $ys
    hwire m3 $ys $outer $xt 0.3
    stack $xt $ys 3 5
    vwire m5 $xt $ys [expr {$capy - $plate + 2.0}] 1.0
    hwire m5 [expr {$capy - $plate + 1.5}] $xt [expr {$side * ($capinner + 1.0)}] 1.0

    # source to the resistor's lower contact
    set xr [expr {$side * 1.0}]
    set yr [expr {$ysw + 1.8 + 5.43}]
    generate $res rhigh [list w [dict get $sizes $res w] l [dict get $sizes $res l] bar 0 guard 0] $xr $yr
    set ylow [expr {$yr - 5.28}]
    set yhigh [expr {$yr + 5.28}]
    pad m2 $xr $ylow 0.5
    via 2 $inner $ys
    vwire m3 $inner $ys $ylow 0.3
    hwire m3 $ylow $inner $xr 0.3
    via 2 $xr $ylow
    text $node m3 $inner $ys

    # ports at the top edge
    vwire m2 $xr $yhigh $captop 0.3
    vwire m2 $xs [dev $switch yg] $captop 0.3
    via 1 $xs [dev $switch yg]
    text $ref m2 $xr [expr {$captop - 0.2}] 1
    text $gate m2 $xs [expr {$captop - 0.2}] 1

    # body tie under the switch
    set yt [expr {$ys - 0.6}]
    tie $kind [expr {$xs - 1.0}] [expr {$yt - 0.15}] [expr {$xs + 1.0}] [expr {$yt + 0.15}]
    tiestub c5 $rail [expr {$xs + $side * 0.7}] $yt
    if {$kind eq "n"} {
        rect nwell [expr {$xs - 1.7}] [expr {$yt - 0.85}] [expr {$xs + 1.7}] [expr {$ysw + 0.7}]
    }
}

# Risers between channels, outside the input arrays and their guard rings

set rowend [tcl::mathfunc::max {*}$extent(n) {*}$extent(p) $extent(fn) $extent(fp)]
foreach side {-1 1} s {n p} {
    set r3end [lindex $extent($s) 2]
    riser x_$s [expr {$side * ($r3end + 0.6)}] c1 c3
    riser s_$s [expr {$side * ($r3end + 1.5)}] c1 c3
    riser vbp [expr {$side * ($r3end + 2.4)}] c2 c5
}

# Supplies: a vss and a vdd riser at each outer edge join every supply track
set xvss [expr {$rowend + 2.0}]
set xvdd [expr {$rowend + 3.0}]
foreach side {-1 1} {
    riser vss [expr {$side * $xvss}] c1 c5 0.6
    foreach chan {c2 c4} { stack [expr {$side * $xvss}] [track $chan vss] 3 4; reach $chan vss [expr {$side * $xvss}] }
    foreach track {vss.below vss.above} {
        stack [expr {$side * $xvss}] [track c2 $track] 3 4
        reach c2 $track [expr {$side * $xvss}]
    }
    riser vdd [expr {$side * $xvdd}] c1 c5 0.6
    stack [expr {$side * $xvdd}] [track c4 vdd] 3 4
    reach c4 vdd [expr {$side * $xvdd}]
}

# inn between vss tracks, with a metal4 shield above it tied to both
set inn [dict get $tracks c2,inn xs]
set x1 [expr {[tcl::mathfunc::min {*}$inn] - 0.5}]
set x2 [expr {[tcl::mathfunc::max {*}$inn] + 0.5}]
set ylow [track c2 vss.below]
set yhigh [track c2 vss.above]
rect m4 $x1 [expr {$ylow - 0.15}] $x2 [expr {$yhigh + 0.15}]
for {set x $x1} {$x <= $x2} {set x [expr {$x + 4.0}]} {
    via 3 [expr {$x + 0.15}] $ylow
    via 3 [expr {$x + 0.15}] $yhigh
}
lappend risers [list shield [expr {($x1 + $x2) / 2.0}] $ylow $yhigh [expr {$x2 - $x1}]]

# Capacitors beyond the supply risers
#
# The loop capacitors sit at the foot of each half and CPFOLD on the P side level with gp in c4,
# with nothing drawn under any of them. Each bottom plate reaches the vss riser through a metal5
# tab, and each top plate its landing through a straight TopMetal1 strap.

set outside [expr {$xvdd + 1.0}]

# metal5 tab from the vss riser at height y into the bottom plate of a capacitor centred at x
proc vsstab {x y half} {
    set side [expr {$x < 0 ? -1 : 1}]
    set xr [expr {$side * $::xvss}]
    stack $xr $y 3 5
    hwire m5 $y $xr [expr {$x - $side * ($half - 0.5)}] 1.0
}

# loop capacitors, level with the zero resistors' outer ends
dict for {name landing} $caps {
    lassign $landing xl y
    set side [expr {$xl < 0 ? -1 : 1}]
    set half [expr {[dict get $sizes $name w] / 2.0 + 0.6}]
    set x [expr {$side * ($outside + $half)}]
    capacitor $name $x $y
    hwire m6 $y $xl $x 1.64
    vsstab $x [track c1 vss] $half
}

# CPFOLD, its gp landing just inside the vss riser so that the c4 track stays short
set half [expr {[dict get $sizes CPFOLD w] / 2.0 + 0.6}]
set x [expr {$outside + $half}]
set y [track c4 gp]
capacitor CPFOLD $x $y
set xl [expr {$xvss - 1.5}]
topvia $xl $y
via 3 $xl $y
reach c4 gp $xl
hwire m6 $y $xl $x 1.64
vsstab $x [track c4 vss] $half

# Checks, tracks, labels, GDS

proc overlaps {a1 a2 b1 b2 clearance} { expr {$a1 < $b2 + $clearance && $b1 < $a2 + $clearance} }

# The slot order of a channel keeps stubs of different nets apart, except where the rows on
# both sides reach shared slots. This catches a crossing there, and one between risers.
proc checkstubs {} {
    set n [llength $::stubs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::stubs $i] chan1 net1 x1 ya1 yb1 w1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::stubs $j] chan2 net2 x2 ya2 yb2 w2
            if {$chan1 ne $chan2 || [netof $net1] eq [netof $net2]} continue
            if {abs($x1 - $x2) < 0.3 + 0.21 && [overlaps $ya1 $yb1 $ya2 $yb2 0.36]} {
                error "stubs of $net1 and $net2 cross in $chan1 at x $x1, $x2"
            }
        }
    }
    set n [llength $::risers]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::risers $i] net1 x1 ya1 yb1 w1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::risers $j] net2 x2 ya2 yb2 w2
            if {$net1 eq $net2} continue
            if {abs($x1 - $x2) < ($w1 + $w2) / 2.0 + 0.3 && [overlaps $ya1 $yb1 $ya2 $yb2 0.36]} {
                error "risers of $net1 and $net2 cross at x $x1, $x2"
            }
        }
    }
}

proc painttracks {} {
    dict for {key t} $::tracks {
        set xs [dict get $t xs]
        if {![llength $xs]} continue
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        hwire m3 [dict get $t y] $x1 $x2 [dict get $t w]
    }
}

checkstubs
painttracks

# Labels
#
# Ports sit on their tracks at the centre line where the track crosses it. The inner nets are
# labelled too, for benches that probe or break them by name in the extracted netlist.

proc tracklabel {chan net {port 0}} {
    set t [dict get $::tracks $chan,$net]
    set xs [dict get $t xs]
    if {![llength $xs]} { error "no $net on $chan to label" }
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    if {$port && [tcl::mathfunc::min {*}$xs] < 0 && [tcl::mathfunc::max {*}$xs] > 0} { set x 0 }
    text [netof $net] m3 $x [dict get $t y] $port
}

foreach {chan net} {c4 vdd c4 vss c2 inp c2 inn c4 out c2 vbp c3 vcn c3 fn c3 fp} {
    tracklabel $chan $net 1
}
foreach {chan net} {c1 x_n c1 w_n c1 v_n c1 s_n c1 x_p c1 w_p c1 v_p c1 s_p
                    c4 gn c4 gp c5 gcn c5 gcp c4 dp c4 mp c4 onc c4 opc c4 bn c4 bp c4 voff} {
    tracklabel $chan $net
}

select top cell
puts "ota: [box values]"
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
