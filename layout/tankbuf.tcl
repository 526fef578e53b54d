set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
file delete -force tankbuf.mag tankbuf.gds
drc off
snap internal
load tankbuf -silent
tech unlock *

proc um {v} { return [expr {round($v*200)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}
proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}
proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    square m3 $x $y 0.19
}
proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.2
}
proc stack {x y top} {
    via1 $x $y
    square m2 $x $y 0.19
    via2 $x $y
    if {$top == "m4"} { via3 $x $y }
}

# generated devices are flattened into the cell, so that wires and vias may overlap their contacts
proc device {name type params x y {orient 0}} {
    set cell [magic::gencell_makecell sky130::$type {*}$params]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x]i [um $y]i
    identify $name
    flatten -doinplace $name
    cellname delete $cell
}

# inverter rows as in div2: nfet gate pads start at y 0, pfet gate pads end at ypad
# the 0.35 um lvt pfets need 1.3 um columns, and their contacts sit 0.32 um either side of the gate
set ypad 2.3
array set col {D 18.3 E 19.6 A 21.6 B 22.9 C 24.2}
set right 25.1
set pcontact 0.32

proc pdev {name w c} {
    global ypad col
    device $name sky130_fd_pr__pfet_01v8_lvt [list w $w l 0.35 nf 1 m 1 guard 0 topc 0 botc 1] \
        $col($c) [expr {$ypad+0.025+$w/2.0}]
}
proc ndev {name w c} {
    global col
    device $name sky130_fd_pr__nfet_01v8_lvt [list w $w l 0.15 nf 1 m 1 guard 0 topc 1 botc 0] \
        $col($c) [expr {-0.005-$w/2.0}]
}

# rails and taps
set vreg_lo [expr {$ypad+0.205+8.0+0.25}]
set vreg_hi [expr {$vreg_lo+0.6}]
set vss_hi [expr {-0.16-6.0-0.25}]
set vss_lo [expr {$vss_hi-0.6}]
set vreg_mid [expr {($vreg_lo+$vreg_hi)/2.0}]
set vss_mid [expr {($vss_lo+$vss_hi)/2.0}]
set well_left [expr {$col(D)-0.6}]

rect nwell $well_left [expr {$ypad-0.3}] $right [expr {$vreg_hi+0.25}]
rect m1 $well_left $vreg_lo $right $vreg_hi
rect nsd [expr {$well_left+0.2}] [expr {$vreg_mid-0.205}] [expr {$right-0.2}] [expr {$vreg_mid+0.205}]
rect nsc [expr {$well_left+0.32}] [expr {$vreg_mid-0.085}] [expr {$right-0.32}] [expr {$vreg_mid+0.085}]
rect li [expr {$well_left+0.24}] [expr {$vreg_mid-0.165}] [expr {$right-0.24}] [expr {$vreg_mid+0.165}]
rect mcon [expr {$well_left+0.32}] [expr {$vreg_mid-0.085}] [expr {$right-0.32}] [expr {$vreg_mid+0.085}]

rect m1 0 $vss_lo $right $vss_hi
rect psd 0.2 [expr {$vss_mid-0.205}] [expr {$right-0.2}] [expr {$vss_mid+0.205}]
rect psc 0.32 [expr {$vss_mid-0.085}] [expr {$right-0.32}] [expr {$vss_mid+0.085}]
rect li 0.24 [expr {$vss_mid-0.165}] [expr {$right-0.24}] [expr {$vss_mid+0.165}]
rect mcon 0.32 [expr {$vss_mid-0.085}] [expr {$right-0.32}] [expr {$vss_mid+0.085}]

# coupling capacitors, top plate to the right
set xcap 3.88
set ycap [expr {$vreg_hi-2.95}]
set ycap_dummy [expr {$vss_lo+2.95}]
device xc1 sky130_fd_pr__cap_mim_m3_1 {w 5.5 l 5.5} $xcap $ycap h
device xcd1 sky130_fd_pr__cap_mim_m3_1 {w 5.5 l 5.5} $xcap $ycap_dummy h

# bias resistors, five 8 um bars in series; bar ends at ybar_top and ybar_bottom
set yres 3.1
set ybar_top [expr {$yres+5.0}]
set ybar_bottom [expr {$yres-5.0}]
set xres 10.7
set xres_dummy 14.97
device xr1 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 8 nx 5 snake 0 guard 0} $xres $yres
device xrd1 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 8 nx 5 snake 0 guard 0} $xres_dummy $yres

proc bar {xc k} { return [expr {$xc+($k-3)*0.83}] }
proc jumper {xc k y} {
    rect m1 [expr {[bar $xc $k]-0.125}] [expr {$y-0.5}] [expr {[bar $xc [expr {$k+1}]]+0.125}] [expr {$y+0.5}]
}
jumper $xres 1 $ybar_bottom
jumper $xres 2 $ybar_top
jumper $xres 3 $ybar_bottom
jumper $xres 4 $ybar_top
jumper $xres_dummy 1 $ybar_top
jumper $xres_dummy 2 $ybar_bottom
jumper $xres_dummy 3 $ybar_top
jumper $xres_dummy 4 $ybar_bottom

# inverters: first, second, output; dummy first and second
pdev xm1p 6 A
ndev xm1n 4 A
pdev xm2p 7 B
ndev xm2n 4 B
pdev xm3p 8 C
ndev xm3n 6 C
pdev xmd1p 6 D
ndev xmd1n 4 D
pdev xmd2p 7 E
ndev xmd2n 4 E

proc to_vreg {c w} {
    global col ypad vreg_lo pcontact
    rect m1 [expr {$col($c)-$pcontact-0.115}] [expr {$ypad+0.2+$w}] [expr {$col($c)-$pcontact+0.115}] [expr {$vreg_lo+0.1}]
}
proc to_vss {c w} {
    global col vss_hi
    rect m1 [expr {$col($c)-0.335}] [expr {$vss_hi-0.1}] [expr {$col($c)-0.105}] [expr {-0.15-$w}]
}
foreach {c wp wn} {A 6 4 B 7 4 C 8 6 D 6 4 E 7 4} {
    to_vreg $c $wp
    to_vss $c $wn
}

# channel tracks on metal2
set track(1) [expr {$ypad-0.55}]
set track(2) [expr {$ypad-1.11}]
set track(3) [expr {$ypad-1.67}]
proc track {k x1 x2} {
    global track
    rect m2 $x1 [expr {$track($k)-0.15}] $x2 [expr {$track($k)+0.15}]
}
proc gates {c k} {
    global col ypad track
    set x $col($c)
    rect m1 [expr {$x-0.15}] 0.1 [expr {$x+0.15}] [expr {$ypad-0.1}]
    via1 $x $track($k)
}
proc output {c k wp wn} {
    global col ypad track pcontact
    set x [expr {$col($c)+0.22}]
    set xp [expr {$col($c)+$pcontact}]
    set yp [expr {$ypad+0.205+0.35}]
    set yn [expr {-0.16-0.35}]
    stack $xp $yp m3
    stack $x $yn m3
    rect m3 [expr {$x-0.19}] [expr {$yn-0.19}] [expr {$xp+0.19}] [expr {$yp+0.19}]
    if {$k > 0} { via2 $x $track($k) }
}

# gate: top plate of xc1 over the resistors on metal4, down to the first inverter
set xgate [expr {$col(A)-0.8}]
rect m4 [expr {$xcap+2.8}] [expr {$ybar_top-0.2}] [expr {$xgate+0.2}] [expr {$ybar_top+0.2}]
stack [bar $xres 1] $ybar_top m4
rect m4 [expr {$xgate-0.2}] [expr {$track(3)-0.2}] [expr {$xgate+0.2}] [expr {$ybar_top+0.2}]
stack $xgate $track(3) m4
track 3 [expr {$xgate-0.2}] [expr {$col(A)+0.2}]
gates A 3

# gate_dummy: the same from xcd1 along the bottom
set xgate_dummy [expr {$col(D)-0.8}]
rect m4 [expr {$xcap+2.8}] [expr {$ybar_bottom-0.2}] [expr {$xgate_dummy+0.2}] [expr {$ybar_bottom+0.2}]
stack [bar $xres_dummy 1] $ybar_bottom m4
rect m4 [expr {$xgate_dummy-0.2}] [expr {$ybar_bottom-0.2}] [expr {$xgate_dummy+0.2}] [expr {$track(3)+0.2}]
stack $xgate_dummy $track(3) m4
track 3 [expr {$xgate_dummy-0.2}] [expr {$col(D)+0.2}]
gates D 3

# stage1: first inverter output, resistor end and second inverter
set x [bar $xres 5]
stack $x $ybar_bottom m3
rect m3 [expr {$x-0.19}] [expr {$ybar_bottom-0.19}] [expr {$x+0.19}] [expr {$track(1)+0.19}]
via2 $x $track(1)
track 1 [expr {$x-0.2}] [expr {$col(B)+0.2}]
output A 1 6 4
gates B 1

# stage1_dummy
set x [bar $xres_dummy 5]
stack $x $ybar_top m3
rect m3 [expr {$x-0.19}] [expr {$track(2)-0.19}] [expr {$x+0.19}] [expr {$ybar_top+0.19}]
via2 $x $track(2)
track 2 [expr {$x-0.2}] [expr {$col(E)+0.2}]
output D 2 6 4
gates E 2

# stage2, stage2_dummy and out
output B 2 7 4
track 2 [expr {$col(B)+0.02}] [expr {$col(C)+0.2}]
gates C 2
output E 0 7 4
output C 0 8 6
set xout [expr {$col(C)+0.22}]
rect m3 [expr {$xout-0.19}] [expr {$track(1)-0.19}] $right [expr {$track(1)+0.19}]

# ports
proc pin {name index layer x1 y1 x2 y2 use} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port use $use
}
pin vreg 1 metal1 [expr {$right-0.5}] $vreg_lo $right $vreg_hi power
pin vss 2 metal1 0 $vss_lo 0.5 $vss_hi ground
pin inp 3 metal3 0.3 [expr {$ycap-0.5}] 0.8 [expr {$ycap+0.5}] signal
pin inn 4 metal3 0.3 [expr {$ycap_dummy-0.5}] 0.8 [expr {$ycap_dummy+0.5}] signal
pin out 5 metal3 [expr {$right-0.4}] [expr {$track(1)-0.19}] $right [expr {$track(1)+0.19}] signal

# checks and output
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "tankbuf drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "  $why at [lmap v $b {format %.3f [expr {$v/200.0}]}]"
    }
}
# write the GDS from the saved cell, because after the transistor generator has run in a
# session Magic's GDS output can lack the RPM implant of the poly resistors
save tankbuf
flush tankbuf
gds write tankbuf
quit -noprompt
