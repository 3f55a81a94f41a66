# ==============================================================================
# ota_half.tcl  Magic layout of one half of the OTA
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/ota_half.tcl   writes build/layout/ota_half.mag and ota_half.gds

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# w and l in um. A device is drawn as groups of two fingers of w / fingers
# that share the middle contact, or with fingers 1 as one finger, whose outer
# terminal faces the nearer end of its row. MQA is listed with drain and source
# exchanged, so that it shares mq with MQB in the middle of their row.
#      name  model           w     l    fingers  drain  gate   source  bulk
set devices {
       MF1   nfet_01v8       10    2    2        vdd    inp    g1      vss
       MF2   nfet_01v8       10    2    2        vdd    inn    g2      vss
       MS1   nfet_01v8       3     2    2        g1     nb     vss     vss
       MS2   nfet_01v8       3     2    2        g2     nb     vss     vss
       MT    pfet_01v8       52    2    4        tail   pb     vdd     vdd
       MP1   pfet_01v8_lvt   14    2    2        d1     g1     tail    inn
       MP2   pfet_01v8_lvt   14    2    2        d2     g2     tail    inp
       MD1   nfet_01v8_lvt   24    1    2        d1     d1     r1      vss
       MD2   nfet_01v8_lvt   24    1    2        d2     d2     r2      vss
       MO1   nfet_01v8_lvt   24    1    2        outp   d1     s1      vss
       MO2   nfet_01v8_lvt   24    1    2        outn   d2     s2      vss
       MR1A  nfet_01v8       2.1   1.75 1        r1     vcm    vss     vss
       MR1B  nfet_01v8       2.1   1.75 1        r1     vcm    vss     vss
       MR2A  nfet_01v8       2.1   1.75 1        r2     vcm    vss     vss
       MR2B  nfet_01v8       2.1   1.75 1        r2     vcm    vss     vss
       MC1A  nfet_01v8       2.1   1.75 1        s1     senp   vss     vss
       MC1B  nfet_01v8       2.1   1.75 1        s1     senn   vss     vss
       MC2A  nfet_01v8       2.1   1.75 1        s2     senp   vss     vss
       MC2B  nfet_01v8       2.1   1.75 1        s2     senn   vss     vss
       ML1   pfet_01v8       32.5  2    2        outp   pb     vdd     vdd
       ML2   pfet_01v8       32.5  2    2        outn   pb     vdd     vdd
       MK1   nfet_01v8       1     1    1        outp   z      sk      vss
       MK2   nfet_01v8       1     1    1        outn   z      sk      vss
       MQA   nfet_01v8       0.6   16   1        mq     vcm    pq      vss
       MQB   nfet_01v8       0.6   16   1        mq     vcm    sq      vss
       TA1   nfet_01v8       0.5   16   1        ta     senp   vss     vss
       TA2   nfet_01v8       0.5   16   1        ta     senn   vss     vss
       TB1   nfet_01v8       0.5   16   1        tb     vcm    vss     vss
       TB2   nfet_01v8       0.5   16   1        tb     vcm    vss     vss
       MA    nfet_01v8       6     3    2        na     na     ta      vss
       MB    nfet_01v8       6     3    2        z      na     tb      vss
       MPA   pfet_01v8_lvt   6     20   1        na     pq     vdd     vdd
       MPZ   pfet_01v8_lvt   6     20   1        z      pq     vdd     vdd
       MPQ   pfet_01v8_lvt   6     20   1        pq     pq     vdd     vdd
       MXP   pfet_01v8       1     0.5  1        pb     enb    pbias   vdd
       MXPU  pfet_01v8       1     0.5  1        pb     en     vdd     vdd
       MXIP  pfet_01v8       1     0.15 1        enb    en     vdd     vdd
       MXN   nfet_01v8       1     0.5  1        nbias  en     nb      vss
       MXPN  nfet_01v8       1     0.5  1        pbias  en     pb      vss
       MXNP  pfet_01v8       1     0.5  1        nbias  enb    nb      vdd
       MXND  nfet_01v8       1     0.5  1        nb     enb    vss     vss
       MXQ   nfet_01v8       1     0.5  1        sq     en     vss     vss
       MXK   nfet_01v8       2     0.15 1        sk     en     vss     vss
       MXIN  nfet_01v8       1     0.15 1        enb    en     vss     vss
}

foreach {name model w l fingers drain gate source bulk} $devices {
    set device($name) [dict create model $model w $w l $l fingers $fingers \
        d $drain g $gate s $source b $bulk]
}

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------
set gate_to_contact 0.145
set island_gap      0.40
set track_first     0.90
set track_pitch     0.80
set row_gap         0.80
set well_surround   0.18
set half_width      18.3
set pair_offset     0.85
set pair_center     9.40
set mim_offset      12.25

# The m3 columns that join the rows. Each net of a pair has its mirror image,
# and a single net has a column on each side. The loop's columns start below
# the CMFB rows and reuse the x of columns that end above them. The switch's
# nets take one column each, at x left free by the others over their length.
#      net    x      width
set columns {
       inn   -1.5   0.4
       inp    1.5   0.4
       g1    -2.5   0.4
       g2     2.5   0.4
       d1    -3.5   0.4
       d2     3.5   0.4
       tail  -4.5   0.4
       tail   4.5   0.4
       outp  -5.5   0.4
       outn   5.5   0.4
       r1    -6.5   0.4
       r2     6.5   0.4
       s1    -7.5   0.4
       s2     7.5   0.4
       vdd   -9.0   0.8
       vdd    9.0   0.8
       vss  -10.5   0.8
       vss   10.5   0.8
       vcm   -1.5   0.4
       vcm    1.5   0.4
       senp  -2.5   0.4
       senn   2.5   0.4
       ta    -3.5   0.4
       ta     3.5   0.4
       tb    -4.5   0.4
       tb     4.5   0.4
       na    -6.5   0.4
       na     6.5   0.4
       pq    -7.5   0.4
       pq     7.5   0.4
       z    -11.5   0.4
       z     11.5   0.4
       pb    12.5   0.4
       nb   -12.5   0.4
       pbias -11.5  0.4
       nbias  11.5  0.4
       en    -6.5   0.4
       enb    6.5   0.4
       sq     0.0   0.4
       sk    -4.5   0.4
}

# Miller capacitors, beside the columns on both sides
#      name  top    bottom  size  side
set capacitors {
       CC1   outp   z       6.92  -1
       CC2   outn   z       6.92   1
}

set layer_of {
    nfet_01v8      {ndiff ndc nfet}
    nfet_01v8_lvt  {ndiff ndc nfetlvt}
    pfet_01v8      {pdiff pdc pfet}
    pfet_01v8_lvt  {pdiff pdc pfetlvt}
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# m2 track, or a tap rail under one, noted for the columns
proc track {net y x1 x2 {rail ""}} {
    global tracks
    if {$rail ne ""} {
        set diff [expr {$rail eq "ptap" ? "psd" : "nsd"}]
        set contact [expr {$rail eq "ptap" ? "psc" : "nsc"}]
        rect $diff    $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] \
            [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect li       [expr {$x1 + 0.12}] [expr {$y - 0.165}] \
            [expr {$x2 - 0.12}] [expr {$y + 0.165}]
        rect mcon     [expr {$x1 + 0.20}] [expr {$y - 0.085}] \
            [expr {$x2 - 0.20}] [expr {$y + 0.085}]
        rect m1       [expr {$x1 + 0.14}] [expr {$y - 0.20}] \
            [expr {$x2 - 0.14}] [expr {$y + 0.20}]
    }
    rect m2 $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
    lappend tracks [list $net $y $x1 $x2 [expr {$rail ne ""}]]
}

# poly contact with its stack up to m2, at a gate's end. The poly pad
# encloses the contact where the gate is shorter than it.
proc gate_stack {x y} {
    square poly $x $y 0.33
    square pc   $x $y 0.17
    square li   $x $y 0.33
    square mcon $x $y 0.17
    square m1   $x $y 0.40
    square via1 $x $y 0.26
}

# ------------------------------------------------------------------------------
# Finger row
# ------------------------------------------------------------------------------
# tokens name device groups, or single fingers, from left to right. "dummy" is
# one finger that shares its neighbour's outer contact, and "dummy:NET" a finger
# of its own diffusion. A side lists its m2 tracks outward from the diffusion,
# and a rail of that side's tap follows them. Returns the bottom of the row's
# space.
#
# Magic's netlist gives a device whose source and drain are one node the whole
# node's diffusion area. Every dummy therefore sits on its own bulk net, where
# that junction has no bias, and LVS drops it as shorted. A dummy beside a
# signal net (the pair's tail) is drawn apart on the well net instead.
#
# A row of long gates sets dummy_length, because its dummies only need to give
# the end gates a poly neighbour, and full-length ones would not fit the width.
proc row {tokens top options} {
    global device layer_of gate_to_contact island_gap track_first \
        track_pitch well_surround
    set outer s
    set center 0.0
    set span {-20 20}
    set above {}
    set below {}
    set rail_above ""
    set rail_below ""
    set taps ""
    set dummy_length ""
    dict with options {}

    # one model a row
    set model ""
    foreach token $tokens {
        if {![info exists device($token)]} continue
        if {$model eq ""} {set model [dict get $device($token) model]}
        if {$model ne [dict get $device($token) model]} {error "row $tokens mixes models"}
    }
    lassign [dict get $layer_of $model] diff_layer contact_layer gate_layer
    set tap [expr {[string match p* $model] ? "ntap" : "ptap"}]

    # groups of contacts and fingers, a dummy taking its neighbour's size
    set groups {}
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $tokens $i]
        set name [expr {[string match dummy* $token] ? \
            [lindex $tokens [expr {$i == 0 ? 1 : $i - 1}]] : $token}]
        set spec $device($name)
        set length [dict get $spec l]
        set width [expr {[dict get $spec w] / double([dict get $spec fingers])}]
        if {[string match dummy* $token] && $dummy_length ne ""} {set length $dummy_length}
        if {[regexp {^dummy:(.+)$} $token -> net]} {
            lappend groups [list 1 $width [list $net [list dummy $length $net] $net]]
        } elseif {$token eq "dummy"} {
            set net [dict get $spec $outer]
            lappend groups [list 0 $width [list $net [list dummy $length $net] $net]]
        } else {
            set out [dict get $spec $outer]
            set mid [dict get $spec [expr {$outer eq "s" ? "d" : "s"}]]
            set finger [list $token $length [dict get $spec g]]
            if {[dict get $spec fingers] == 1} {
                set items [expr {2 * $i < $count ? [list $out $finger $mid] : [list $mid $finger $out]}]
            } else {
                set items [list $out $finger $mid $finger $out]
            }
            lappend groups [list 0 $width $items]
        }
    }

    # x of contacts and gates, with a new island where nets or widths differ
    set x 0.0
    set contacts {}
    set gates {}
    set islands {}
    set last_net ""
    set last_island 1
    set last_width 0
    set finger_w 0
    foreach group $groups {
        lassign $group island width items
        set finger_w [expr {max($finger_w, $width)}]
        set first [lindex $items 0]
        if {$last_net ne "" && ($island || $last_island || $first ne $last_net || \
                $width != $last_width)} {
            lappend islands [list $island_start $x $last_width]
            set x [expr {$x + 2 * $gate_to_contact + $island_gap}]
            set last_net ""
        }
        if {$last_net eq ""} {
            set island_start $x
            lappend contacts [list $x $first $width]
        }
        foreach {finger net} [lrange $items 1 end] {
            lassign $finger name length gate
            lappend gates [list [expr {$x + $gate_to_contact}] $length $name $gate $width]
            set x [expr {$x + $length + 2 * $gate_to_contact}]
            lappend contacts [list $x $net $width]
        }
        set last_net [lindex $items end]
        set last_island $island
        set last_width $width
    }
    lappend islands [list $island_start $x $last_width]
    set shift [expr {$center - $x / 2.0}]

    # vertical positions
    set above_items [concat $above [expr {$rail_above eq "" ? {} : [list $rail_above]}]]
    set below_items [concat $below [expr {$rail_below eq "" ? {} : [list $rail_below]}]]
    set n_above [llength $above_items]
    set n_below [llength $below_items]
    set reach_above [expr {$n_above ? $track_first + ($n_above - 1) * $track_pitch + 0.205 : 0.3}]
    set reach_below [expr {$n_below ? $track_first + ($n_below - 1) * $track_pitch + 0.205 : 0.5}]
    set y0 [expr {$top - $reach_above - $finger_w}]
    set y_top [expr {$y0 + $finger_w}]
    set level_above {}
    set level_below {}
    set i 0
    foreach net $above_items {
        dict set level_above $net [expr {$y_top + $track_first + $i * $track_pitch}]
        incr i
    }
    set i 0
    foreach net $below_items {
        dict set level_below $net [expr {$y0 - $track_first - $i * $track_pitch}]
        incr i
    }
    set level [dict merge $level_below $level_above]

    # diffusion
    set x_min [expr {[lindex $islands 0 0] + $shift - $gate_to_contact}]
    set x_max [expr {[lindex $islands end 1] + $shift + $gate_to_contact}]
    foreach island $islands {
        lassign $island start end width
        rect $diff_layer [expr {$start + $shift - $gate_to_contact}] $y0 \
            [expr {$end + $shift + $gate_to_contact}] [expr {$y0 + $width}]
    }

    # source and drain contacts, each on an m1 strip to its track
    # A row with a gate shorter than 0.5 um has contacts as close as 0.44 um,
    # so its strips narrow to 0.23 um to keep the m1 spacing, with a pad of
    # 0.32 um under each via1.
    set strap 0.18
    foreach gate $gates {
        if {[lindex $gate 1] < 0.5} {set strap 0.115}
    }
    set reach {}
    foreach contact $contacts {
        lassign $contact x net width
        set x [expr {$x + $shift}]
        set y1 [expr {$y0 + $width}]
        rect $contact_layer [expr {$x - 0.085}] [expr {$y0 + 0.06}] \
            [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rect li   [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rect m1   [expr {$x - $strap}] $y0 [expr {$x + $strap}] $y1
        if {![dict exists $level $net]} {error "no track for $net in row $tokens"}
        set y [dict get $level $net]
        if {$y > $y1} {
            rect m1 [expr {$x - $strap}] $y1 [expr {$x + $strap}] [expr {$y + 0.2}]
        } else {
            rect m1 [expr {$x - $strap}] [expr {$y - 0.2}] [expr {$x + $strap}] $y0
        }
        if {$net ni [list $rail_above $rail_below]} {
            rect m1 [expr {$x - max($strap, 0.16)}] [expr {$y - 0.2}] \
                [expr {$x + max($strap, 0.16)}] [expr {$y + 0.2}]
            square via1 $x $y 0.26
            dict lappend reach $net $x
        }
    }

    # gates, each to its track, and dummies tied to their outer contact
    foreach gate $gates {
        lassign $gate x length name net width
        set x [expr {$x + $shift}]
        set y1 [expr {$y0 + $width}]
        set mid [expr {$x + $length / 2.0}]
        rect $gate_layer $x $y0 [expr {$x + $length}] $y1
        if {$name eq "dummy"} {
            set pad [expr {$y0 - 0.33}]
            set outside [expr {$mid < $center ? $x - $gate_to_contact : $x + $length + $gate_to_contact}]
            rect poly $x [expr {$pad - 0.165}] [expr {$x + $length}] [expr {$y1 + 0.13}]
            square pc $mid $pad 0.17
            rect li [expr {min($mid, $outside) - 0.165}] [expr {$pad - 0.165}] \
                [expr {max($mid, $outside) + 0.165}] [expr {$pad + 0.165}]
            rect li [expr {$outside - 0.085}] [expr {$pad - 0.165}] \
                [expr {$outside + 0.085}] $y0
            continue
        }
        if {![dict exists $level $net]} {error "no track for gate $net in row $tokens"}
        set y [dict get $level $net]
        if {$y > $y1} {
            rect poly $x [expr {$y0 - 0.13}] [expr {$x + $length}] [expr {$y + 0.165}]
        } else {
            rect poly $x [expr {$y - 0.165}] [expr {$x + $length}] [expr {$y1 + 0.13}]
        }
        gate_stack $mid $y
        dict lappend reach $net $mid
    }

    # well taps at both ends, on m1 to the bulk track
    set well_left $x_min
    set well_right $x_max
    if {$taps ne ""} {
        set y [dict get $level $taps]
        foreach side {-1 1} {
            set x [expr {$side < 0 ? $x_min - $island_gap - 0.205 : $x_max + $island_gap + 0.205}]
            rect nsd  [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y_top
            rect nsc  [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y_top - 0.12}]
            rect li   [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y_top - 0.04}]
            rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y_top - 0.12}]
            rect m1   [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y_top - 0.06}]
            square via1 $x $y 0.26
            dict lappend reach $taps $x
        }
        set well_left  [expr {$x_min - $island_gap - 0.41}]
        set well_right [expr {$x_max + $island_gap + 0.41}]
    }

    # tracks, each as long as its vias and columns need, and rails
    global columns
    lassign $span span_left span_right
    foreach {net x width} $columns {
        if {$x > $span_left + 0.3 && $x < $span_right - 0.3} {dict lappend reach $net $x}
    }
    foreach {items levels rail_net} [list $above_items $level_above $rail_above \
            $below_items $level_below $rail_below] {
        foreach net $items {
            if {$net eq $rail_net} {
                # a row narrower than its rail's columns stretches the rail to them
                set left $x_min
                set right $x_max
                if {[dict exists $reach $net]} {
                    set xs [lsort -real [dict get $reach $net]]
                    set left [expr {min($left, [lindex $xs 0] - 0.35)}]
                    set right [expr {max($right, [lindex $xs end] + 0.35)}]
                }
                track $net [dict get $levels $net] $left $right $tap
                set well_left  [expr {min($well_left, $left)}]
                set well_right [expr {max($well_right, $right)}]
            } else {
                set xs [lsort -real [dict get $reach $net]]
                track $net [dict get $levels $net] [expr {[lindex $xs 0] - 0.35}] \
                    [expr {[lindex $xs end] + 0.35}]
            }
        }
    }

    # n-well over the pMOS, its taps and rails, however far a rail stretches
    if {$tap eq "ntap"} {
        set well_top [expr {$rail_above ne "" ? [dict get $level_above $rail_above] + 0.205 : $y_top}]
        set well_bottom [expr {$rail_below ne "" ? [dict get $level_below $rail_below] - 0.205 : $y0}]
        rect nwell [expr {$well_left - $well_surround}] [expr {$well_bottom - $well_surround}] \
            [expr {$well_right + $well_surround}] [expr {$well_top + $well_surround}]
    }

    return [expr {$y0 - $reach_below}]
}

# ------------------------------------------------------------------------------
# Floorplan, top to bottom
# ------------------------------------------------------------------------------
drc off
snap internal
load ota_half -silent
select top cell
erase *
set tracks {}

set y 0.0

# output loads and tail in the vdd well
set y [row {dummy ML1 MT MT ML2 dummy} $y [dict create \
    span [list -$half_width $half_width] above {tail outn outp} rail_above vdd \
    below {pb} rail_below vdd]]
set y [expr {$y - $row_gap}]

# input pair, one n-well each, mirrored
row {dummy:inn MP1 dummy:inn} $y [dict create \
    center -$pair_center span [list -$half_width -$pair_offset] \
    above {tail} below {d1 g1 inn} taps inn]
set pair_bottom [row {dummy:inp MP2 dummy:inp} $y [dict create \
    center $pair_center span [list $pair_offset $half_width] \
    above {tail} below {d2 g2 inp} taps inp]]
set y [expr {$pair_bottom - $row_gap}]

# level-shift followers and their sinks
set y [row {dummy:vss MF1 MF2 dummy:vss} $y [dict create \
    outer d span [list -$half_width $half_width] above {inp inn} below {vdd g1 g2} \
    rail_below vss]]
set y [expr {$y - $row_gap}]
set y [row {dummy MS1 MS2 dummy} $y [dict create \
    span [list -$half_width $half_width] above {nb} below {g1 g2} rail_below vss]]
set y [expr {$y - $row_gap}]

# switch of the half, pMOS in a vdd well of its own
set y [row {MXIP MXPU MXP MXNP} $y [dict create \
    span [list -$half_width $half_width] above {pb pbias nbias nb} rail_above vdd \
    below {enb en}]]
set y [expr {$y - $row_gap}]
set y [row {MXIN MXND MXN MXPN MXQ MXK} $y [dict create \
    span [list -$half_width $half_width] above {nbias nb pbias pb sq sk} rail_above vss \
    below {enb en}]]
set y [expr {$y - $row_gap}]

# mirrors, mirrored about the axis
set y [row {dummy:vss MO1 MD1 MD2 MO2 dummy:vss} $y [dict create \
    span [list -$half_width $half_width] above {d1 d2 outp outn} rail_above vss \
    below {r1 r2 s1 s2} rail_below vss]]
set y [expr {$y - $row_gap}]

# CMFB reference and sense triodes
set y [row {dummy MR1A MR2B MR2A MR1B dummy} $y [dict create \
    span [list -$half_width $half_width] above {vcm} below {r1 r2} rail_below vss]]
set y [expr {$y - $row_gap}]
set y [row {dummy MC1A MC2B MC2A MC1B dummy} $y [dict create \
    span [list -$half_width $half_width] above {senp senn} below {s1 s2} rail_below vss]]
set y [expr {$y - $row_gap}]

# CM sinks, mirrored, and the detector's current source, MQA and MQB in series
set y [row {dummy:vss MK1 MQA MQB MK2 dummy:vss} $y [dict create \
    span [list -$half_width $half_width] above {z vcm} below {mq outp outn pq sq sk} \
    rail_below vss]]
set cap_level [lindex [lsearch -all -inline -index 0 $tracks z] end 1]
set y [expr {$y - $row_gap}]

# detector triodes, A and B pairs crossed over two rows
set y [row {dummy TA1 TB1 dummy} $y [dict create dummy_length 1 \
    span [list -$half_width $half_width] above {senp vcm} below {ta tb} rail_below vss]]
set y [expr {$y - $row_gap}]
set y [row {dummy TB2 TA2 dummy} $y [dict create dummy_length 1 \
    span [list -$half_width $half_width] above {vcm senn} below {ta tb} rail_below vss]]
set y [expr {$y - $row_gap}]

# detector diode and its mirror
set y [row {dummy:vss MA MB dummy:vss} $y [dict create \
    span [list -$half_width $half_width] above {ta tb} below {na z} rail_below vss]]
set y [expr {$y - $row_gap}]

# pq mirror in the vdd well, MPQ split about the axis
set y [row {dummy MPA MPZ dummy} $y [dict create dummy_length 1 \
    span [list -$half_width $half_width] above {na z} below {pq} rail_below vdd]]
set y [expr {$y - $row_gap}]
set y [row {dummy MPQ dummy} $y [dict create dummy_length 1 \
    span [list -$half_width $half_width] above {pq} rail_below vdd]]

# ------------------------------------------------------------------------------
# Columns on m3
# ------------------------------------------------------------------------------
foreach {net x width} $columns {
    set levels {}
    foreach entry $tracks {
        lassign $entry track_net y left right rail
        if {$track_net ne $net || $x < $left + 0.3 || $x > $right - 0.3} continue
        lappend levels $y
        if {$rail} {square via1 $x $y 0.26}
        square via2 $x $y 0.28
    }
    if {[llength $levels] < 2} {error "column $net at $x joins [llength $levels] tracks"}
    set levels [lsort -real $levels]
    rect m3 [expr {$x - $width / 2.0}] [expr {[lindex $levels 0] - 0.3}] \
        [expr {$x + $width / 2.0}] [expr {[lindex $levels end] + 0.3}]
    set column_top($net) [list $x [lindex $levels end]]
}

# ------------------------------------------------------------------------------
# Miller capacitors
# ------------------------------------------------------------------------------
# Each capacitor is centred on the z track of the sink row, where
# its output column ends and the z column starts. The m3 bottom plate runs into
# the z column, and an m4 strip takes the top plate to the output column.
# mim_offset keeps the capm 1.35 um from the vss column, because Magic asks
# 1.34 um to unrelated m3 (capm.11).
set level $cap_level
foreach {name top bottom size side} $capacitors {
    foreach {net x width} $columns {
        if {$net eq $top} {set top_x $x}
        if {$net eq $bottom && $x * $side > 0} {set bottom_x $x}
    }
    set near [expr {$side * $mim_offset}]
    set far  [expr {$side * ($mim_offset + $size)}]
    set left  [expr {min($near, $far)}]
    set right [expr {max($near, $far)}]
    set y1 [expr {$level - $size / 2.0}]
    set y2 [expr {$level + $size / 2.0}]

    # bottom plate, joined to the z column
    rect m3 [expr {min($left - 0.14, $bottom_x)}] [expr {$y1 - 0.14}] \
        [expr {max($right + 0.14, $bottom_x)}] [expr {$y2 + 0.14}]

    # capm, its contact and the top plate
    rect mimcap $left $y1 $right $y2
    rect mimcc  [expr {$left + 0.5}] [expr {$y1 + 0.5}] [expr {$right - 0.5}] [expr {$y2 - 0.5}]
    rect m4     [expr {$left + 0.3}] [expr {$y1 + 0.3}] [expr {$right - 0.3}] [expr {$y2 - 0.3}]

    # top plate to the output column
    set reach [expr {$near + $side}]
    rect m4 [expr {min($reach, $top_x) - 0.2}] [expr {$level - 0.4}] \
        [expr {max($reach, $top_x) + 0.2}] [expr {$level + 0.4}]
    square via3 $top_x $level 0.32
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Nets with a column are labelled on m3 at its top, the others on their m2
# track at the left end.
set index 0
foreach net {inp inn outp outn senp senn vcm pbias nbias en z vdd vss} {
    incr index
    if {[info exists column_top($net)]} {
        lassign $column_top($net) x y
        square m3 $x $y 0.4
        label $net c metal3
    } else {
        foreach entry $tracks {
            lassign $entry track_net y left
            if {$track_net eq $net} break
        }
        rect m2 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
        label $net c metal2
    }
    port make $index
}

# inner nets, labelled but not ports
# The extracted netlist then keeps the schematic's names, so a bench can probe
# a node such as tail on the layout as it does on the schematic.
foreach net {tail g1 g2 d1 d2 r1 r2 s1 s2 pq na ta tb pb nb enb sq sk} {
    lassign $column_top($net) x y
    square m3 $x $y 0.4
    label $net c metal3
}

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------
select top cell
set bbox [box values]
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts [format "ota_half: %.2f x %.2f um, %d Magic DRC errors" \
    [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}] $errors]
# The GDS is written first because saving under a path renames the cell to it.
file mkdir build/layout
gds write build/layout/ota_half.gds
save build/layout/ota_half.mag

# Magic exits 0 after a script error, so only a clean run reaches quit.
if {$errors > 0} {
    puts [drc listall why]
    exit 1
}
quit -noprompt
