# sampler_core in Magic, from the kit's device generators; writes build/layout/sampler_core.gds.
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler_core.tcl

snap internal
proc u {v} { expr {int(round($v * 200.0))} }
set S -1                                    ;# -1 draws the P half (left), +1 the N half
proc X {x} { expr {$::S * $x} }

# paint in the half's own coordinates (x outward from the centre line) or in the cell's
proc box_at {x1 y1 x2 y2} {
    set a [u [X $x1]]; set b [u [X $x2]]
    box values [expr {min($a, $b)}] [u [expr {min($y1, $y2)}]] [expr {max($a, $b)}] [u [expr {max($y1, $y2)}]]
}
proc R {layer x1 y1 x2 y2} { box_at $x1 $y1 $x2 $y2; paint $layer }
proc G {layer x1 y1 x2 y2} { set s $::S; set ::S 1; R $layer $x1 $y1 $x2 $y2; set ::S $s }
proc via1 {x y} { box_at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc via2 {x y} { box_at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc mcon {x y} { box_at [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]; sky130::mcon_draw }
proc ptap {x y} { box_at [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]; sky130::subconn_draw }
proc vline {layer x y1 y2 {w 0.23}} { R $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc hline {layer y x1 x2 {w 0.36}} { R $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc label_at {name layer x y} { box_at $x $y $x $y; label $name center $layer }

# device cells, each drawn by the kit's generator at its origin
proc device {cell kind args} {
    load $cell -silent
    set p [sky130::${kind}_defaults]
    foreach {key value} [concat {guard 0} $args] { dict set p $key $value }
    sky130::${kind}_draw $p
}
device sc_replicas sky130_fd_pr__nfet_01v8 w 0.5 nf 30 topc 0 botc 0 min_allc 0  ;# 15 units
device sc_main sky130_fd_pr__nfet_01v8 w 0.5 nf 16 topc 0 botc 0 min_allc 0      ;# 8 units
device sc_nfet sky130_fd_pr__nfet_01v8 w 0.42 topc 1 botc 0
device sc_pfet sky130_fd_pr__pfet_01v8 w 0.42 topc 0 botc 1
# a dummy: every terminal joined in li to a substrate tap on its -x side
device sc_dummy sky130_fd_pr__nfet_01v8 w 0.5 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
set S 1
R li -0.305 0.115 -0.135 0.455
R li 0.135 0.115 0.305 0.455
R li -0.87 -0.24 -0.135 -0.07
ptap -0.785 -0.155

load sampler_core -silent
# place a cell so that its diffusion's centre sits at (x, y) in the half's coordinates
proc place {cell x y dy {orient ""}} {
    set args [list $cell child 0 0 parent [format %.3fum [X $x]] [format %.3fum [expr {$y + $dy}]]]
    if {$orient ne ""} { lappend args $orient }
    getcell {*}$args
}

# geometry, in um, of one half
set s0 5.8                     ;# first replica stripe; stripes every 0.48
set yr 0.75                    ;# row centres at +-yr, bus at 0
set bits {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
array set bus_y {1 2.55 2 3.15 3 3.75 0 4.35}
set y_shield 1.95             ;# shield line nearest each row, then the feed lines
array set column {3 6.5 2 9.5 0 12.5 1 15.5}   ;# selector column of each bit
set x_in 22.9                  ;# where the own line and its mirror turn away from the bus
set x_out 25.1                 ;# where they come in
set y_n 6.85                   ;# selector nfets
set y_p 12.45                  ;# selector pfets
set y_vss 4.95                 ;# vss line
set y_vdda 14.35               ;# vdda line
set y_oppa 5.5                 ;# opposite input below the nfets
set y_feeda 6.05               ;# feed stubs below the nfets
set y_feedc 13.25              ;# feed stubs above the pfets
set y_oppc 13.8                ;# opposite input above the pfets
proc y_trim {b} { expr {7.95 + 0.52 * $b} }
proc y_trimb {b} { expr {10.05 + 0.52 * $b} }
set y_bot -4.4                 ;# own input's route to the centre
set y_top 15.0                 ;# inputs' crossing routes at y_top and y_top + 0.6

foreach S {-1 1} {
    if {$S < 0} {
        lassign {vinp topp gatep} own top gate
        set flip {h ""}
        set vflip {180 v}
    } else {
        lassign {vinn topn gaten} own top gate
        set flip {"" h}
        set vflip {v 180}
    }

    # matched rows, their dummies and the top-plate bus with its comb
    place sc_replicas [expr {$s0 + 7.2}] $yr 0
    place sc_main [expr {$s0 + 7.2}] -$yr 0
    place sc_dummy [expr {$s0 - 0.81}] $yr 0.155 [lindex $flip 0]
    place sc_dummy [expr {$s0 + 14.4 + 0.81}] $yr 0.155 [lindex $flip 1]
    place sc_dummy [expr {$s0 + 3.36 - 0.81}] -$yr -0.155 [lindex $vflip 0]
    place sc_dummy [expr {$s0 + 11.04 + 0.81}] -$yr -0.155 [lindex $vflip 1]
    hline m1 0 [expr {$s0 - 0.115}] 26.0 0.4
    label_at $top m1 25.6 0
    foreach {side first stripes} [list 1 $s0 30 -1 [expr {$s0 + 3.36}] 16] {
        set y [expr {$side * $yr}]
        # poly bar joining the gates on the far side, contacts at the inner top-plate stripes
        R poly [expr {$first + 0.165}] [expr {$y + $side * 0.33}] [expr {$first + 0.48 * $stripes - 0.165}] [expr {$y + $side * 0.83}]
        for {set i 0} {$i <= $stripes} {incr i} {
            set x [expr {$first + 0.48 * $i}]
            if {$i % 2 == 0} {
                vline m1 $x [expr {$side * 0.2}] [expr {$y - $side * 0.25}]
                if {$i > 0 && $i < $stripes} {
                    set yc [expr {$y + $side * 0.605}]
                    R pc [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
                    R li [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
                    mcon $x $yc
                    vline m1 $x $yc [expr {$side > 0 ? $y_vss : -$y_shield}]
                    via1 $x [expr {$side * $y_shield}]
                }
            }
        }
    }
    # shields between each row and its feed lines: vss above the replicas, the main gate below
    hline m2 $y_shield [expr {$s0 - 0.2}] [expr {$s0 + 14.6}]
    hline m2 -$y_shield [expr {$s0 + 3.16}] [expr {$s0 + 11.24}]
    label_at $gate m2 [expr {$s0 + 7.2}] -$y_shield
    # main switch feeds: the own input's line, the mirror of bit 3's
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$s0 + 3.36 + 0.48 * (2 * $k + 1)}]
        vline m1 $x -[expr {$yr + 0.25}] -$bus_y(3)
        via1 $x -$bus_y(3)
    }
    hline m2 -$bus_y(3) [expr {$s0 + 3.84 - 0.13}] [expr {$x_in + 0.13}]
    # replica feeds: each unit's stripe to its bit's line, away from the bus
    foreach b {0 1 2 3} { set lo($b) 99; set hi($b) 0 }
    for {set k 0} {$k < 15} {incr k} {
        set b [lindex $bits $k]
        set x [expr {$s0 + 0.48 * (2 * $k + 1)}]
        vline m1 $x [expr {$yr + 0.25}] $bus_y($b)
        via1 $x $bus_y($b)
        set lo($b) [expr {min($lo($b), $x)}]
        set hi($b) [expr {max($hi($b), $x)}]
    }
    foreach b {1 2 3} { hline m2 $bus_y($b) [expr {$lo($b) - 0.13}] [expr {$hi($b) + 0.13}] }
    # bit 0's single feed rises from its own pad
    R m2 [expr {$column(0) + 0.5 - 0.14}] [expr {$bus_y(0) - 0.18}] [expr {$column(0) + 0.5 + 0.14}] [expr {$bus_y(0) + 0.35}]
    via2 [expr {$column(0) + 0.5}] [expr {$bus_y(0) + 0.25}]

    # own input along the bus below it, the mirror of the opposite input above it
    foreach sign {-1 1} {
        R m1 [expr {$x_in - 0.1}] [expr {$sign * 0.5}] [expr {$x_out + 0.1}] [expr {$sign * 0.7}]
    }
    label_at $own m1 [expr {($x_in + $x_out) / 2}] -0.6
    vline m1 $x_in -0.5 -[expr {$bus_y(3) + 0.05}] 0.2
    via1 $x_in -$bus_y(3)
    vline m1 $x_out -0.5 $y_bot 0.2
    via1 $x_out $y_bot
    hline m2 $y_bot 0.25 [expr {$x_out + 0.13}]
    via2 0.4 $y_bot
    vline m1 $x_in 0.5 $y_oppc 0.2
    via1 $x_in $y_oppa
    via1 $x_in $y_oppc
    set y [expr {$S < 0 ? $y_top + 0.6 : $y_top}]
    vline m1 $x_out 0.5 $y 0.2
    via1 $x_out $y

    # selectors: per bit an nfet to the opposite input, an nfet to vss and a pfet to the opposite input
    hline m2 $y_oppa [expr {$column(3) - 0.4}] [expr {$x_in + 0.13}]
    hline m2 $y_oppc [expr {$column(3) - 0.4}] [expr {$x_in + 0.13}]
    foreach b {0 1 2 3} {
        set x $column($b)
        place sc_nfet $x $y_n 0.155
        place sc_nfet [expr {$x + 1.0}] $y_n 0.155
        place sc_pfet $x $y_p -0.18
        # nfet to the opposite input: opposite, feed, gate trim
        vline m1 [expr {$x - 0.22}] [expr {$y_n - 0.21}] $y_oppa
        via1 [expr {$x - 0.22}] $y_oppa
        vline m1 [expr {$x + 0.22}] [expr {$y_n - 0.21}] $y_feeda
        via1 [expr {$x + 0.22}] $y_feeda
        vline m1 $x [expr {$y_n + 0.4}] [y_trim $b]
        via1 $x [y_trim $b]
        # nfet to vss: feed, vss, gate trimb
        vline m1 [expr {$x + 0.78}] [expr {$y_n - 0.21}] $y_feeda
        via1 [expr {$x + 0.78}] $y_feeda
        vline m1 [expr {$x + 1.22}] [expr {$y_n - 0.21}] $y_vss
        vline m1 [expr {$x + 1.0}] [expr {$y_n + 0.4}] [y_trimb $b]
        via1 [expr {$x + 1.0}] [y_trimb $b]
        # pfet to the opposite input: opposite, feed, gate trimb
        vline m1 [expr {$x - 0.22}] [expr {$y_p + 0.21}] $y_oppc
        via1 [expr {$x - 0.22}] $y_oppc
        vline m1 [expr {$x + 0.22}] [expr {$y_p + 0.21}] $y_feedc
        via1 [expr {$x + 0.22}] $y_feedc
        vline m1 $x [expr {$y_p - 0.44}] [y_trimb $b] 0.29
        via1 $x [y_trimb $b]
        # feed stubs and the riser from the bit's line
        hline m2 $y_feeda [expr {$x + 0.09}] [expr {$x + 0.91}]
        hline m2 $y_feedc [expr {$x + 0.09}] [expr {$x + 0.64}]
        set yb [expr {$bus_y($b) + ($b == 0 ? 0.25 : 0)}]
        if {$b > 0} { via2 [expr {$x + 0.5}] $yb }
        vline m3 [expr {$x + 0.5}] $yb $y_feedc 0.3
        via2 [expr {$x + 0.5}] $y_feeda
        via2 [expr {$x + 0.5}] $y_feedc
    }
    # substrate taps under the vss line
    foreach x {2.6 8.0 14.2 17.6 20.6} {
        ptap $x $y_vss
        mcon $x $y_vss
    }
}

# whole-width lines, trim inverters, the crossing of the inputs
set S 1
G m1 -22.0 [expr {$y_vss - 0.15}] 22.0 [expr {$y_vss + 0.15}]
G m1 -16.5 [expr {$y_vdda - 0.15}] 16.5 [expr {$y_vdda + 0.15}]
G nwell -16.7 [expr {$y_p - 1.35}] 16.7 [expr {$y_vdda + 0.4}]
foreach x {-14.2 -8.0 -2.6 2.6 8.0 14.2} {
    G nsd [expr {$x - 0.205}] [expr {$y_vdda - 0.205}] [expr {$x + 0.205}] [expr {$y_vdda + 0.205}]
    G nsc [expr {$x - 0.085}] [expr {$y_vdda - 0.085}] [expr {$x + 0.085}] [expr {$y_vdda + 0.085}]
    G li [expr {$x - 0.085}] [expr {$y_vdda - 0.165}] [expr {$x + 0.085}] [expr {$y_vdda + 0.165}]
    mcon $x $y_vdda
}
label_at vss m1 0 $y_vss
label_at vdda m1 0 $y_vdda
foreach b {0 1 2 3} {
    G m2 -16.8 [expr {[y_trim $b] - 0.18}] 16.8 [expr {[y_trim $b] + 0.18}]
    G m2 -16.8 [expr {[y_trimb $b] - 0.18}] 16.8 [expr {[y_trimb $b] + 0.18}]
    label_at trim$b m2 0 [y_trim $b]
    set x [lindex {-3.6 -1.6 1.6 3.6} $b]
    place sc_nfet $x $y_n 0.155
    place sc_pfet $x $y_p -0.18
    vline m1 [expr {$x - 0.22}] [expr {$y_n - 0.21}] $y_vss
    vline m1 [expr {$x + 0.22}] [expr {$y_n - 0.21}] $y_feeda
    via1 [expr {$x + 0.22}] $y_feeda
    vline m1 [expr {$x - 0.22}] [expr {$y_p + 0.21}] $y_vdda
    vline m1 [expr {$x + 0.22}] [expr {$y_p + 0.21}] $y_feedc
    via1 [expr {$x + 0.22}] $y_feedc
    vline m1 $x [expr {$y_n + 0.4}] [expr {$y_p - 0.44}]
    via1 $x [y_trim $b]
    hline m2 $y_feeda [expr {$x + 0.09}] [expr {$x + 0.64}]
    hline m2 $y_feedc [expr {$x + 0.09}] [expr {$x + 0.64}]
    vline m3 [expr {$x + 0.5}] $y_feeda $y_feedc 0.3
    via2 [expr {$x + 0.5}] $y_feeda
    via2 [expr {$x + 0.5}] $y_feedc
    via2 [expr {$x + 0.5}] [y_trimb $b]
}
# vinp rises left of the centre and crosses to the N half's mirror line; vinn the other way
G m3 -0.55 $y_bot -0.25 $y_top
via2 -0.4 $y_top
G m2 -0.55 [expr {$y_top - 0.18}] 25.23 [expr {$y_top + 0.18}]
G m3 0.25 $y_bot 0.55 [expr {$y_top + 0.6}]
via2 0.4 [expr {$y_top + 0.6}]
G m2 -25.23 [expr {$y_top + 0.42}] 0.55 [expr {$y_top + 0.78}]

file mkdir build/layout
gds write build/layout/sampler_core.gds
quit -noprompt
