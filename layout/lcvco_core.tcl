# ----------------------------------------------------------------------------
# lcvco_core.tcl    cross-coupled PMOS pair of the tank
# ----------------------------------------------------------------------------
# Two rows of 148 fingers of 5 um, A B B A on top and B A A B below, with two
# shorted dummy fingers at each row end. A drains tank_p, B drains tank_n.

load lcvco_core -force
units internal

# Paint a box given in um, shrunk by dx and dy on each side
proc rect {layer x1 y1 x2 y2 {dx 0} {dy 0}} {
    set left [expr {min($x1, $x2) + $dx}]
    set bottom [expr {min($y1, $y2) + $dy}]
    set right [expr {max($x1, $x2) - $dx}]
    set top [expr {max($y1, $y2) - $dy}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc ring {x y w layer} {
    rect $layer -$x -$y [expr {-$x - $w}] [expr {$y + $w}]
    rect $layer $x -$y [expr {$x + $w}] [expr {$y + $w}]
    rect $layer [expr {-$x - $w}] -$y [expr {$x + $w}] [expr {-$y - $w}]
    rect $layer [expr {-$x - $w}] $y [expr {$x + $w}] [expr {$y + $w}]
}

# Geometry (um)
set pitch    0.48
set fingers  148
set row_y    3.75
set strips   38
set m3_pitch 1.85
set m3_half  0.5
set bus      {8.0 12.0}
set ntap     {37.0 7.4}
set ptap     {38.6 9.0}

proc gate_x {j} { expr {($j - 73.5) * $::pitch} }
proc diff_x {i} { expr {($i - 74) * $::pitch} }

# Device rows
# The bottom row is mirrored, so that row offsets below hold for both rows
# with y taken away from the block centre.
proc place {name sign} {
    select cell $name
    set size [box size]
    move to [expr {-[lindex $size 0] / 2}]i [expr {round($sign * $::row_y * 200) - [lindex $size 1] / 2}]i
}
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] [list w 5 l 0.15 nf $fingers guard 0]]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 row_top {*}$parameters
place row_top 1
box values 0 0 0 0
getcell [instance list celldef row_top]
identify row_bottom
upsidedown
place row_bottom -1
select clear

# Row wiring
# Even strips are sources on tail, odd strips drains. Odd gates have their
# contact at the outer end of the row, even gates at the inner end.
set landings {}
foreach row {1 -1} drains {{tank_p tank_n tank_n tank_p} {tank_n tank_p tank_p tank_n}} {
    proc ry {y} [list expr "$row * ($row_y + \$y)"]

    # dummy fingers and their gates on tail
    foreach {i outer inner} {0 1 0 146 147 146} {
        set edge [expr {$i == 0 ? [diff_x 0] - 0.115 : [diff_x 148] + 0.115}]
        rect metal1 $edge [ry -2.5] [expr {$i == 0 ? [diff_x 2] + 0.115 : [diff_x 146] - 0.115}] [ry 2.5]
        rect metal1 $edge [ry 2.5] [expr {[gate_x $outer] + ($i == 0 ? 0.145 : -0.145)}] [ry 2.935]
        rect metal1 $edge [ry -2.5] [expr {[gate_x $inner] + ($i == 0 ? 0.145 : -0.145)}] [ry -2.935]
    }

    # tail rail
    set reach [expr {[lindex $ntap 0] + 0.6}]
    rect metal2 -$reach [ry -0.25] $reach [ry -2.4]
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2 == 0 || $i == 1 || $i == 147} {
            rect via1 [expr {[diff_x $i] - 0.13}] [ry -0.25] [expr {[diff_x $i] + 0.13}] [ry -2.4] 0 0.05
        }
    }
    foreach side {-1 1} {
        rect via1 [expr {$side * [lindex $ntap 0]}] [ry -0.25] [expr {$side * $reach}] [ry -2.4] 0.07 0.05
    }

    # drain rails and gate bars, one of each a device
    foreach net $drains k {0 1 2 3} {
        set first [expr {2 + 36 * $k}]
        set x1 [expr {[diff_x [expr {$first + 1}]] - 0.13}]
        set x2 [expr {[diff_x [expr {$first + 35}]] + 0.13}]
        rect metal2 $x1 [ry 0.25] $x2 [ry 2.4]
        lappend landings $net [ry 0.25] [ry 2.4] $x1 $x2
        for {set i [expr {$first + 1}]} {$i < $first + 36} {incr i 2} {
            rect via1 [expr {[diff_x $i] - 0.13}] [ry 0.25] [expr {[diff_x $i] + 0.13}] [ry 2.4] 0 0.05
        }
        set gate [expr {$net eq "tank_p" ? "tank_n" : "tank_p"}]
        foreach {start sign} [list [expr {$first + 1}] 1 $first -1] {
            set x1 [expr {[gate_x $start] - 0.145}]
            set x2 [expr {[gate_x [expr {$start + 34}]] + 0.145}]
            set y1 [ry [expr {$sign * 2.705}]]
            set y2 [ry [expr {$sign * 3.235}]]
            rect metal1 $x1 $y1 $x2 $y2
            rect metal2 $x1 $y1 $x2 $y2
            rect via1 $x1 $y1 $x2 $y2 0.1 0.135
            lappend landings $gate $y1 $y2 $x1 $x2
        }
    }
}

# Tank strips and buses
# Met3 strips of the two nets alternate over both rows. Each lands on every
# rail and gate bar of its own net that it covers, and on its own bus.
set reach [expr {$row_y + 3.235}]
lassign $bus near far
for {set k 0} {$k < $strips} {incr k} {
    set x1 [expr {($k - ($strips - 1) / 2.0) * $m3_pitch - $m3_half}]
    set x2 [expr {$x1 + 2 * $m3_half}]
    set sign [expr {$k % 2 == 0 ? 1 : -1}]
    set net [expr {$sign > 0 ? "tank_p" : "tank_n"}]
    rect metal3 $x1 [expr {-$sign * $reach}] $x2 [expr {$sign * $far}]
    rect via3 $x1 [expr {$sign * $near}] $x2 [expr {$sign * $far}] 0 0.1
    foreach {name y1 y2 left right} $landings {
        if {$name eq $net && $x1 - 0.045 >= $left && $x2 + 0.045 <= $right} {
            rect via2 $x1 $y1 $x2 $y2 0.05 0.075
        }
    }
}
set span [expr {$strips / 2.0 * $m3_pitch + 0.5}]
foreach {net sign} {tank_p 1 tank_n -1} {
    foreach layer {metal4 metal5} {
        rect $layer -$span [expr {$sign * $near}] $span [expr {$sign * $far}]
    }
    rect via4 -$span [expr {$sign * $near}] $span [expr {$sign * $far}] 0.3 0.3
    label $net c metal5
}

# Well, tail tap ring and substrate guard ring
lassign $ntap x y
rect nwell [expr {-$x - 0.8}] [expr {-$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
foreach {x y type contact net} [list {*}$ntap nsubdiff nsubdiffcont tail {*}$ptap psubdiff psubdiffcont vss] {
    foreach layer [list $type locali metal1] {
        ring $x $y 0.6 $layer
    }
    foreach layer [list $contact viali] {
        ring [expr {$x + 0.215}] [expr {$y + 0.215}] 0.17 $layer
    }
    rect metal1 -$x -1 [expr {-$x - 0.6}] 1
    label $net w metal1
}

select top cell
gds write lcvco_core.gds
quit -noprompt
