# bias_ref layout: matched pair and mirror on the left, start-up and clamps on the right, R below
drc off
cellname rename (UNNAMED) bias_ref
load bias_ref

# Drawing helpers, all coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

# metal1 at (x, y1) up to metal3 and down again to a metal2 track at y2
proc jog {x y1 y2} {
    via1 $x $y1
    via2 $x $y1
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    via2 $x $y2
}

proc hbar {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

# Tap strip along x: diffusion, contacts, li and metal1
proc tap {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.085}] [expr {$x2 - 0.02}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Devices
# Each generator cell is centred on its origin. With nf 1 the two source/drain strips sit
# at +-(l/2 + 0.145) and span the diffusion, and the gate pad sits 0.16 above the nfet's
# diffusion (topc) or 0.205 below the pfet's (botc). Every nfet is placed with its diffusion
# bottom at ybot and every pfet with its diffusion top at ytop, so the tap strips line up.
set cells [dict create]
set ybot 3.845
set ytop 15.0

proc device {name kind x w l} {
    global cells ybot ytop dev
    if {$kind eq "n"} {
        set params [list w $w l $l nf 1 guard 0 topc 1 botc 0]
        set y [expr {$ybot + $w / 2.0 + 0.155}]
    } else {
        set params [list w $w l $l nf 1 guard 0 topc 0 botc 1]
        set y [expr {$ytop - $w / 2.0 - 0.18}]
    }
    set key "$kind $w $l"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8 {*}$params]
    }
    box 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent ${x}um ${y}um
    identify $name
    set half [expr {$l / 2.0 + 0.145}]
    set bottom [expr {$y - $w / 2.0 + ($kind eq "n" ? -0.155 : 0.18)}]
    set top [expr {$bottom + $w}]
    if {$kind eq "n"} {
        set gate [expr {$top + 0.275}]
    } else {
        set gate [expr {$bottom - 0.32}]
    }
    dict set dev $name [dict create x $x left [expr {$x - $half}] right [expr {$x + $half}] \
        bottom $bottom top $top mid [expr {($bottom + $top) / 2.0}] gate $gate kind $kind]
}

proc pos {name key} {
    global dev
    return [dict get $dev $name $key]
}

# source or dummy strip to its tap strip
proc to_rail {name side} {
    global ptap_y ntap_y
    set x [pos $name $side]
    if {[pos $name kind] eq "n"} {
        rect m1 [expr {$x - 0.115}] $ptap_y [expr {$x + 0.115}] [pos $name top]
    } else {
        rect m1 [expr {$x - 0.115}] [pos $name bottom] [expr {$x + 0.115}] $ntap_y
    }
}

# gate pad stretched sideways to a via at xv, clear of the drain's drop
proc gate_to {name xv} {
    set y [pos $name gate]
    set x [pos $name x]
    rect m1 [expr {min($x, $xv) - 0.18}] [expr {$y - 0.115}] [expr {max($x, $xv) + 0.18}] [expr {$y + 0.115}]
    set shift [expr {[pos $name kind] eq "n" ? 0.02 : -0.02}]
    return [expr {$y + $shift}]
}

# dummy: both strips and the gate tied together and to the rail
proc dummy_tie {name} {
    set x [pos $name x]
    set half [expr {[pos $name right] - $x + 0.115}]
    if {[pos $name kind] eq "n"} {
        rect m1 [expr {$x - $half}] [expr {[pos $name top] - 0.1}] [expr {$x + $half}] [expr {[pos $name gate] + 0.115}]
    } else {
        rect m1 [expr {$x - $half}] [expr {[pos $name gate] - 0.115}] [expr {$x + $half}] [expr {[pos $name bottom] + 0.1}]
    }
    to_rail $name left
    to_rail $name right
}

set ptap_y 3.2
set ntap_y 15.6
set xc 13.0

# Rails and well
tap psd psc 0.0 57.0 $ptap_y
tap nsd nsc 0.0 57.0 $ntap_y
rect nwell -0.4 11.0 57.4 16.1

# Pair row
# M1 in the middle of eight M2 units, a dummy at each end, pitch 2.2.
set pair {DN0 M2a M2b M2c M2d M1 M2e M2f M2g M2h DN1}
set pair_vr 4.4
set pair_vp 5.2
set i 0
foreach name $pair {
    device $name n [expr {$xc + ($i - 5) * 2.2}] 2 1
    incr i
}
dummy_tie DN0
dummy_tie DN1

# sources toward the row's ends, drains toward M1, so the halves mirror
foreach name {M2a M2b M2c M2d} {
    via1 [pos $name left] $pair_vr
    via1 [pos $name right] $pair_vp
}
foreach name {M2e M2f M2g M2h} {
    via1 [pos $name right] $pair_vr
    via1 [pos $name left] $pair_vp
}
hbar m2 0.3 25.7 $pair_vr
hbar m2 0.3 25.7 $pair_vp

# M1 diode and the vn gate strap
to_rail M1 left
set strap_n [pos M1 gate]
rect m1 [expr {[pos M2a x] - 0.48}] [expr {$strap_n - 0.115}] [expr {[pos M2h x] + 0.48}] [expr {$strap_n + 0.115}]
rect m1 [expr {[pos M1 right] - 0.115}] [pos M1 top] [expr {[pos M1 right] + 0.115}] $strap_n

# Mirror row
# M3, M4 and M5 as two 3 um fingers each, M3 M4 M5 M5 M4 M3, dummies at the ends, pitch 2.6.
set mirror {DP0 M3a M4a M5a M5b M4b M3b DP1}
set mirror_vp 12.4
set mirror_vn 13.0
set mirror_iref 13.6
set j 0
foreach name $mirror {
    device $name p [expr {$xc + ($j - 3.5) * 2.6}] 3 1.5
    incr j
}
dummy_tie DP0
dummy_tie DP1
foreach {name bus} {M3a mirror_vp M4a mirror_vn M5a mirror_iref} {
    to_rail $name left
    via1 [pos $name right] [set $bus]
}
foreach {name bus} {M5b mirror_iref M4b mirror_vn M3b mirror_vp} {
    to_rail $name right
    via1 [pos $name left] [set $bus]
}
hbar m2 0.3 25.7 $mirror_vp
hbar m2 0.3 25.7 $mirror_vn
hbar m2 0.3 25.7 $mirror_iref

# vp gate strap, tied to the vp bus in the middle
set strap_p [pos M3a gate]
rect m1 [expr {[pos M3a x] - 0.73}] [expr {$strap_p - 0.115}] [expr {[pos M3b x] + 0.73}] [expr {$strap_p + 0.115}]
via1 $xc $strap_p
rect m2 [expr {$xc - 0.15}] $strap_p [expr {$xc + 0.15}] $mirror_vp

# Risers between the rows
# vn rises from the middle of the nmos strap, vp from both ends of the pair's bus.
jog $xc $strap_n $mirror_vn
via2 0.5 $pair_vp
rect m3 0.35 $pair_vp 0.65 $mirror_vp
via2 0.5 $mirror_vp
via2 25.5 $pair_vp
rect m3 25.35 $pair_vp 25.65 $mirror_vp
via2 25.5 $mirror_vp

# Channel tracks to the start-up and power-down devices
set track_vn 7.2
set track_vp 7.8
set track_st 8.4
set track_en 9.0
set track_enb 9.6
via2 $xc $track_vn
hbar m2 [expr {$xc - 0.2}] 36.9 $track_vn
via2 25.5 $track_vp
hbar m2 25.3 49.9 $track_vp
hbar m2 28.4 47.9 $track_st
hbar m2 34.4 57.0 $track_en
hbar m2 37.7 52.9 $track_enb

# Start-up and power-down nfets
device XS3 n 28.0 2 1
device XS1 n 31.0 1 1
device XS1en n 33.5 1 1
device XPdn n 37.0 1 0.5
device Xinvn n 40.0 0.5 0.5

to_rail XS3 left
jog [pos XS3 right] [pos XS3 mid] $track_st
jog 26.8 [gate_to XS3 26.8] $track_vn

jog [pos XS1 left] [pos XS1 mid] $track_vp
jog 32.2 [gate_to XS1 32.2] $track_st
rect m1 [expr {[pos XS1 right] - 0.115}] 4.2 [expr {[pos XS1en left] + 0.115}] 4.5

to_rail XS1en right
jog 34.7 [gate_to XS1en 34.7] $track_en

to_rail XPdn right
jog [pos XPdn left] [pos XPdn mid] $track_vn
jog 38.0 [gate_to XPdn 38.0] $track_enb

to_rail Xinvn right
jog [pos Xinvn left] [pos Xinvn mid] $track_enb
jog 41.0 [gate_to Xinvn 41.0] $track_en

# Start-up and power-down pfets
device XS2 p 37.5 0.42 20
device XPup p 50.0 1 0.5
device Xinvp p 53.0 1 0.5

# XS2's gate drops straight to the vss tap strip
to_rail XS2 left
jog [pos XS2 right] [pos XS2 mid] $track_st
set gate_s2 [gate_to XS2 43.0]
via1 43.0 $gate_s2
via2 43.0 $gate_s2
rect m3 42.85 $ptap_y 43.15 $gate_s2
via2 43.0 $ptap_y
via1 43.0 $ptap_y

to_rail XPup right
jog [pos XPup left] [pos XPup mid] $track_vp
jog 51.0 [gate_to XPup 51.0] $track_en

to_rail Xinvp right
jog [pos Xinvp left] [pos Xinvp mid] $track_enb
jog 54.0 [gate_to Xinvp 54.0] $track_en

# Current-setting resistor, lying along the bottom
# Its left end meets the pair's source bus under M1, so both halves of the pair see the
# same wire to vr. The right end goes to the vss strip.
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 52 guard 0]
box 0 0 0 0
getcell $res 90 child 0 0 parent 28.5um 1.2um
identify XR
via1 1.5 1.2
via2 1.5 1.2
rect m3 1.35 1.2 1.65 2.55
rect m3 1.35 2.25 [expr {$xc + 0.15}] 2.55
rect m3 [expr {$xc - 0.15}] 2.25 [expr {$xc + 0.15}] $pair_vr
via2 $xc $pair_vr
rect m1 55.0 1.2 56.0 $ptap_y

# Ports
proc pin {name layer x y number} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $number
}
pin en metal2 56.6 $track_en 1
pin iref metal2 0.6 $mirror_iref 2
pin vdda metal1 0.1 $ntap_y 3
pin vss metal1 0.1 $ptap_y 4

gds write build/layout/bias_ref.gds
quit -noprompt
