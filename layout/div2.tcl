set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
file delete -force div2.mag div2.gds
drc off
snap internal
load div2 -silent
tech unlock *

proc um {v} { return [expr {round($v*200)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
}

# devices: one gate contact, toward the channel
# each generated device is flattened into the cell, so that wires and vias may overlap its contacts
proc device {name type w x y} {
    if {[string match *pfet* $type]} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set cell [magic::gencell_makecell sky130::$type w $w l 0.15 nf 1 m 1 guard 0 {*}$contacts]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x]i [um $y]i
    identify $name
    flatten -doinplace $name
    cellname delete $cell
}

# rows: nfet gate pads start at y 0, pfet gate pads end at ypad
set ypad 2.85
set x1 1.2
array set col [list A $x1 B [expr {$x1+1.0}] C [expr {$x1+2.0}] D [expr {$x1+3.0}] \
    E [expr {$x1+4.0}] F [expr {$x1+5.0}] G [expr {$x1+6.1}] H [expr {$x1+7.2}]]
set right [expr {$col(H)+0.9}]

proc pdev {name w c} {
    global ypad col
    device $name sky130_fd_pr__pfet_01v8 $w $col($c) [expr {$ypad+0.025+$w/2.0}]
}
proc ndev {name w c} {
    global col
    device $name sky130_fd_pr__nfet_01v8_lvt $w $col($c) [expr {-0.005-$w/2.0}]
}

# first stage: q_n and clk over q_n
pdev xmp1 2.5 A
pdev xmp2 2.5 B
ndev xmn1 0.6 B
# second stage: clk over first and clk
pdev xmp3 2.5 D
ndev xmn3 2 C
ndev xmn2 2 D
# third stage: second over clk and second
pdev xmp4 4.2 F
ndev xmn5 1.5 E
ndev xmn4 1.5 F
# output buffer
pdev xmb1p 1.1 G
ndev xmb1n 0.7 G
pdev xmb2p 4.2 H
ndev xmb2n 1.8 H

# rails and taps
set ptop [expr {$ypad+0.205+4.2}]
set nbot [expr {-0.16-2.0}]
set vreg_lo [expr {$ptop+0.25}]
set vreg_hi [expr {$vreg_lo+0.6}]
set vss_hi [expr {$nbot-0.25}]
set vss_lo [expr {$vss_hi-0.6}]
set vreg_mid [expr {($vreg_lo+$vreg_hi)/2.0}]
set vss_mid [expr {($vss_lo+$vss_hi)/2.0}]

rect nwell 0 [expr {$ypad-0.3}] $right [expr {$vreg_hi+0.25}]
rect m1 0 $vreg_lo $right $vreg_hi
rect nsd 0.2 [expr {$vreg_mid-0.205}] [expr {$right-0.2}] [expr {$vreg_mid+0.205}]
rect nsc 0.32 [expr {$vreg_mid-0.085}] [expr {$right-0.32}] [expr {$vreg_mid+0.085}]
rect li 0.24 [expr {$vreg_mid-0.165}] [expr {$right-0.24}] [expr {$vreg_mid+0.165}]
rect mcon 0.32 [expr {$vreg_mid-0.085}] [expr {$right-0.32}] [expr {$vreg_mid+0.085}]

rect m1 0 $vss_lo $right $vss_hi
rect psd 0.2 [expr {$vss_mid-0.205}] [expr {$right-0.2}] [expr {$vss_mid+0.205}]
rect psc 0.32 [expr {$vss_mid-0.085}] [expr {$right-0.32}] [expr {$vss_mid+0.085}]
rect li 0.24 [expr {$vss_mid-0.165}] [expr {$right-0.24}] [expr {$vss_mid+0.165}]
rect mcon 0.32 [expr {$vss_mid-0.085}] [expr {$right-0.32}] [expr {$vss_mid+0.085}]

# sources to the rails (left strip of each device)
proc to_vreg {c w} {
    global col ypad vreg_lo
    rect m1 [expr {$col($c)-0.335}] [expr {$ypad+0.2+$w}] [expr {$col($c)-0.105}] [expr {$vreg_lo+0.1}]
}
proc to_vss {c w} {
    global col vss_hi
    rect m1 [expr {$col($c)-0.335}] [expr {$vss_hi-0.1}] [expr {$col($c)-0.105}] [expr {-0.15-$w}]
}
to_vreg A 2.5
to_vreg D 2.5
to_vreg F 4.2
to_vreg G 1.1
to_vreg H 4.2
to_vss B 0.6
to_vss C 2
to_vss E 1.5
to_vss G 0.7
to_vss H 1.8

# series stacks: stack1, stack2, stack3
rect m1 [expr {$col(A)+0.105}] [expr {$ypad+0.205}] [expr {$col(B)-0.105}] [expr {$ypad+0.205+2.5}]
rect m1 [expr {$col(C)+0.105}] -2.16 [expr {$col(D)-0.105}] -0.16
rect m1 [expr {$col(E)+0.105}] -1.66 [expr {$col(F)-0.105}] -0.16

# channel tracks on metal2, top to bottom: second, clk, q_n, first and buffer
set track(1) [expr {$ypad-0.55}]
set track(2) [expr {$ypad-1.11}]
set track(3) [expr {$ypad-1.67}]
set track(4) [expr {$ypad-2.23}]
proc track {k x1 x2} {
    global track
    rect m2 $x1 [expr {$track($k)-0.15}] $x2 [expr {$track($k)+0.15}]
}

# gate pads to their tracks
proc pgate {c k} {
    global col ypad track
    set x $col($c)
    rect m1 [expr {$x-0.15}] [expr {$track($k)-0.18}] [expr {$x+0.15}] [expr {$ypad-0.1}]
    via1 $x $track($k)
}
proc ngate {c k} {
    global col track
    set x $col($c)
    rect m1 [expr {$x-0.15}] 0.1 [expr {$x+0.15}] [expr {$track($k)+0.18}]
    via1 $x $track($k)
}
proc both_gates {c k} {
    global col ypad
    set x $col($c)
    rect m1 [expr {$x-0.15}] 0.1 [expr {$x+0.15}] [expr {$ypad-0.1}]
    via1 $x $::track($k)
}

# drain outputs: pfet and nfet drains joined on metal3 over the channel
proc output {c k wp wn} {
    global col ypad track
    set x [expr {$col($c)+0.22}]
    set yp [expr {$ypad+0.205+min($wp/2.0, 0.35)}]
    set yn [expr {-0.16-min($wn/2.0, 0.35)}]
    foreach y [list $yp $yn] {
        via1 $x $y
        rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
        via2 $x $y
    }
    rect m3 [expr {$x-0.19}] [expr {$yn-0.19}] [expr {$x+0.19}] [expr {$yp+0.19}]
    if {$k > 0} { via2 $x $track($k) }
}

# clk: four gates on one short metal2 track
track 2 0 [expr {$col(F)+0.2}]
pgate B 2
ngate C 2
pgate D 2
ngate F 2

# first
output B 4 2.5 0.6
track 4 [expr {$col(B)+0.02}] [expr {$col(D)+0.2}]
ngate D 4

# second
output D 1 2.5 2
track 1 [expr {$col(D)+0.02}] [expr {$col(F)+0.2}]
ngate E 1
pgate F 1

# q_n, fed back to the first stage and on to the buffer
output F 3 4.2 1.5
track 3 [expr {$col(A)-0.2}] [expr {$col(G)+0.2}]
pgate A 3
ngate B 3
both_gates G 3

# buffer and out
output G 4 1.1 0.7
track 4 [expr {$col(G)+0.02}] [expr {$col(H)+0.2}]
both_gates H 4
set xout [expr {$col(H)+0.22}]
output H 2 4.2 1.8
rect m3 [expr {$xout-0.19}] [expr {$track(2)-0.19}] $right [expr {$track(2)+0.19}]

# ports
proc pin {name index layer x1 y1 x2 y2 use} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port use $use
}
pin vreg 1 metal1 0 $vreg_lo 0.5 $vreg_hi power
pin vss 2 metal1 0 $vss_lo 0.5 $vss_hi ground
pin clk 3 metal2 0 [expr {$track(2)-0.15}] 0.4 [expr {$track(2)+0.15}] signal
pin out 4 metal3 [expr {$right-0.4}] [expr {$track(2)-0.19}] $right [expr {$track(2)+0.19}] signal

# checks and output
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "div2 drc errors: $errors"
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "  $why at [lmap v $b {format %.3f [expr {$v/200.0}]}]"
    }
}
# write the GDS from the saved cell, because after the transistor generator has run in a
# session Magic's GDS output can lack the RPM implant of the poly resistors
save div2
flush div2
gds write div2
quit -noprompt
