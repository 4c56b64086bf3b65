# Capacitor bank layout

# The kit's search path holds an unrelated cell named bank, so the path is cleared first.
path search {}
drc off
snap internal
load bank

# Magic counts 200 internal units to the micron on this kit.
proc area {x1 y1 x2 y2} {
    set box {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend box [expr {round($value * 200)}]
    }
    box values {*}$box
}

proc wire {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

# The resistor generator leaves its heads on local interconnect, so contacts are added here.
proc head {x y} {
    area [expr {$x - 0.085}] [expr {$y + 0.2}] [expr {$x + 0.085}] [expr {$y + 1.96}]
    sky130::mcon_draw vert
}

proc device {name type x y parameters {orient {}}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$parameters
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# assign the metal3 trunks between the halves
set trunk {vss -2.45 band0 -1.75 band1 -1.05 band2 -0.35 band3 0.35 vtune 1.05 vdd 1.75 vmid 2.45 vtrack -1.75}
proc at {net} {dict get $::trunk $net}

# size the bit cells: switch fingers and their width, capacitor width and length
set bits {
    0 1 2.67 2.37 2.37
    1 2 2.67 1.65 6.22
    2 4 2.67 1.33 14.42
    3 8 2.67 1.24 30.0
}

# size the varactor pairs: gate, instance names, finger width and length, fingers, coupling capacitor side, feed length
set varactors {
    fine vtune {cv var rv} 17.7 1.0 2 10.32 5.9
    tracking vtrack {ct trk rtk} 35.0 2.0 1 14.1 5.9
}

# place the tank lines clear of the widest capacitor
set line 15.0
foreach {bit fingers finger width length} $bits {
    set line [expr {max($line, 8.2 + $width + 1.36)}]
}
foreach {pair gate names width length fingers coupling feedlength} $varactors {
    set outer [expr {max(1.53 + ($length + 0.29) * $fingers, 2.4)}]
    set line [expr {max($line, $outer + $coupling + 3.59)}]
}

# draw the mid-supply divider
# Magic counts a bend as less than a full square, so each snaked segment is longer than l/nx.
# Every segment length in this file extracts within 0.3% of the schematic's l.
puts "bank: mid-supply divider"
set yd 12.0
set head [expr {$yd - 19.16 / 2}]
device xrtop res_high_po_0p35 -6.5 $yd {w 0.35 l 19.16 nx 8 snake 1 viagb 100}
device xrbot res_high_po_0p35 6.5 $yd {w 0.35 l 19.16 nx 8 snake 1 viagb 100}
foreach x {-9.405 -3.595 3.595 9.405} {head $x $head}

# connect vmid and vdd
via 1 -3.595 3.0
via 1 3.595 3.0
wire metal2 -3.725 2.87 3.725 3.13
via 2 [at vmid] 3.0
via 1 -9.405 3.8
wire metal2 -9.535 3.67 [at vdd] 3.93
via 2 [at vdd] 3.8

# tie the lower head of xrbot and the guard rings to vss
set guard [expr {$head - 0.565}]
wire metal1 9.29 [expr {$guard - 0.115}] 9.52 [expr {$head + 0.3}]
wire metal1 -10.12 [expr {$guard - 0.115}] 10.12 [expr {$guard + 0.115}]
stack [at vss] $guard

# draw one row for each bank bit
# Tall capacitors sit higher than their switch and push the next row up.
set yb 8.5
set clear 0.0
foreach {bit fingers finger width length} $bits {
    set yb [expr {max($yb + 16.5, $clear)}]
    set extra [expr {$finger / 2.0 - 0.935}]
    set ys [expr {$yb + 4.6 + $extra}]
    set yc [expr {max($ys, $yb + $length / 2.0 - 0.3)}]
    set clear [expr {$yc + $length / 2.0 + 3.4}]
    set band [at band$bit]
    puts "bank: bit $bit"

    # place the capacitor pair, top plates outward to s1 and s2
    # The generator raises sides under 2 um to 2 um unless wmin and lmin are lowered (capm.1 allows 1 um).
    # Narrow capacitors in the larger bits carry enough fringe capacitance, which moves with the corner, to keep their weights in step.
    set cap "w $width l $length wmin 1.0 lmin 1.0"
    set half [expr {$width / 2.0 + 0.93}]
    device xc${bit}a cap_mim_m3_1 [expr {-8.2 - $half}] $yc $cap
    device xc${bit}b cap_mim_m3_1 [expr {8.2 + $half}] $yc $cap h
    # Top-plate straps stay 2 um tall, because metal4 over the substrate loads the tank.
    set plate [expr {min($length / 2.0 - 0.195, 1.0)}]
    lappend tank [expr {$yc - $plate}] [expr {$yc + $plate}]
    wire metal4 -$line [expr {$yc - $plate}] [expr {-8.2 - 2 * $half + 0.9}] [expr {$yc + $plate}]
    wire metal4 $line [expr {$yc - $plate}] [expr {8.2 + 2 * $half - 0.9}] [expr {$yc + $plate}]

    # place the switch between the bottom plates
    device xsw$bit nfet_01v8 0 $ys "w $finger l 0.15 nf $fingers viagb 100"
    if {$fingers == 1} {
        set strips {-0.22 0.22}
        set upper {0}
        set lower {0}
        set edge 1.0
    } else {
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend strips [expr {0.48 * ($k - $fingers / 2.0)}]
        }
        set upper {}
        set lower {}
        for {set j 0} {$j < $fingers} {incr j} {
            set x [expr {0.48 * ($j - ($fingers - 1) / 2.0)}]
            if {$j % 2} {lappend upper $x} else {lappend lower $x}
        }
        set edge [expr {0.78 + 0.24 * $fingers}]
    }

    # comb the drains up to n_a and the sources down to n_b
    set k 0
    foreach x $strips {
        if {$k % 2} {
            via 1 $x [expr {$ys + 0.5}]
            wire metal2 [expr {$x - 0.13}] [expr {$ys + 0.37}] [expr {$x + 0.13}] [expr {$ys + 2.45 + $extra}]
            set drain $x
        } else {
            via 1 $x [expr {$ys - 0.5}]
            wire metal2 [expr {$x - 0.13}] [expr {$ys - 2.45 - $extra}] [expr {$x + 0.13}] [expr {$ys - 0.37}]
        }
        incr k
    }
    set yt [expr {$ys + $extra}]
    set yl [expr {$ys - $extra}]
    wire metal2 -3.6 [expr {$yt + 2.15}] [expr {$drain + 0.13}] [expr {$yt + 2.45}]
    wire metal2 -3.6 [expr {$yt + 1.6}] -3.0 [expr {$yt + 2.45}]
    wire metal2 [expr {[lindex $strips 0] - 0.13}] [expr {$yl - 2.45}] 3.6 [expr {$yl - 2.15}]
    wire metal2 3.0 [expr {$yl - 2.45}] 3.6 [expr {$yl - 1.6}]
    foreach dy {1.8 2.2} {
        via 2 -3.3 [expr {$yt + $dy}]
        via 2 3.3 [expr {$yl - $dy}]
    }

    # link the bottom plates, wide because they carry the tank current
    wire metal3 -3.6 $ys -3.0 [expr {$yt + 2.5}]
    wire metal3 -8.2 [expr {$ys - 0.5}] -3.0 [expr {$ys + 0.5}]
    wire metal3 3.0 [expr {$yl - 2.5}] 3.6 $ys
    wire metal3 3.0 [expr {$ys - 0.5}] 8.2 [expr {$ys + 0.5}]

    # join the upper and lower gate heads on the right
    set c1 [expr {$edge + 0.1}]
    set c2 [expr {$edge + 0.4}]
    wire metal1 [expr {[lindex $upper 0] - 0.145}] [expr {$yt + 1.095}] $c2 [expr {$yt + 1.325}]
    wire metal1 [expr {[lindex $lower 0] - 0.145}] [expr {$yl - 1.325}] $c2 [expr {$yl - 1.095}]
    wire metal1 $c1 [expr {$yb + 1.45}] $c2 [expr {$yt + 1.325}]

    # tie the switch guard ring to the vss spine
    wire metal1 -2.6 [expr {$yl - 1.835}] [expr {0.235 - $edge}] [expr {$yl - 1.605}]
    wire metal1 -2.6 [expr {$yb - 1.9}] -2.3 [expr {$yl - 1.605}]

    # place the pull devices and drive their gates from band
    device xdn$bit nfet_01v8 -1.4 $yb {w 0.5 l 0.15 nf 1 viagb 100}
    device xup$bit pfet_01v8_lvt 1.4 $yb {w 0.5 l 0.35 nf 1 viagb 100}
    wire metal1 -1.545 [expr {$yb + 0.41}] -1.255 [expr {$yb + 1.75}]
    wire metal1 1.245 [expr {$yb + 0.455}] 1.555 [expr {$yb + 1.75}]
    wire metal1 -1.95 [expr {$yb + 1.45}] [expr {max($c2, 1.6)}] [expr {$yb + 1.75}]
    stack $band [expr {$yb + 1.6}]

    # widen the unused gate heads to the minimum metal1 area
    wire metal1 -1.545 [expr {$yb - 0.75}] -1.255 [expr {$yb - 0.41}]
    wire metal1 1.245 [expr {$yb - 0.8}] 1.555 [expr {$yb - 0.455}]

    # join the pull device drains into the line node
    wire metal1 -1.295 [expr {$yb - 0.12}] 1.195 [expr {$yb + 0.12}]
    wire metal1 -0.13 [expr {$yb - 0.68}] 0.13 $yb
    via 1 0 [expr {$yb - 0.55}]
    wire metal2 -4.185 [expr {$yb - 0.68}] 4.185 [expr {$yb - 0.42}]

    # tie the pull-down to vss, the pull-up source to vmid and its well to vdd
    wire metal1 -2.6 [expr {$yb - 0.12}] -1.505 [expr {$yb + 0.12}]
    wire metal1 -2.6 [expr {$yb - 1.15}] -2.165 [expr {$yb - 0.92}]
    stack [at vss] [expr {$yb + 0.9}]
    wire metal1 1.605 [expr {$yb - 0.12}] 2.6 [expr {$yb + 0.12}]
    stack [at vmid] $yb
    stack [at vdd] [expr {$yb - 1.08}]

    # place the bias feed resistors
    set yr [expr {$yb + 6.0}]
    device xr${bit}a res_high_po_0p35 -5.3 $yr {w 0.35 l 14.44 nx 4 snake 1 viagb 100}
    device xr${bit}b res_high_po_0p35 5.3 $yr {w 0.35 l 14.44 nx 4 snake 1 viagb 100} h
    foreach x {-6.545 -4.055 4.055 6.545} {
        head $x [expr {$yr - 7.22}]
        via 1 $x [expr {$yb - 0.55}]
    }
    wire metal2 -6.675 [expr {$yb - 0.68}] -6.415 [expr {$ys + 0.2}]
    wire metal2 6.415 [expr {$yb - 0.68}] 6.675 [expr {$ys + 0.2}]
    via 2 -6.545 $ys
    via 2 6.545 $ys
    wire metal1 -3.34 [expr {$yb - 1.9}] 3.34 [expr {$yb - 1.67}]

    set bandtop($bit) [expr {$yb + 1.8}]
}
set vmidtop [expr {$yb + 0.2}]

# draw the varactor pairs, fine on vtune and tracking on vtrack, bodies fed from vdd
set yv [expr {max($yb + 15.5, $clear - 1.5)}]
foreach {pair gate names width length fingers coupling feedlength} $varactors {
    set pitch [expr {$length + 0.29}]
    lassign $names capname varname feedname

    # Magic extracts a two-segment feed as twice the segment less 4.03 um, and a segment off the 10 nm grid extracts long.
    set segments 2
    set feed [expr {round(($feedlength + 4.03) * 50) / 100.0}]
    set yp [expr {max($yv + 9.45, $yv + 3.17 + $feed) + $width / 2.0}]
    puts "bank: varactor pair $pair"

    # place the varactors, gates across both halves
    # A small varactor moves out, so that its link to the coupling capacitor clears the vss trunk.
    set half [expr {$pitch * $fingers / 2.0}]
    set centre [expr {max(1.53 + $half, 2.4 - $half)}]
    set ring [expr {$centre + $half + 0.38}]
    set link [expr {$ring + 0.685}]
    set inner [expr {$ring + 1.85}]
    set gatey [expr {$yp + $width / 2.0 + 0.205}]
    device x${varname}1 pfet_01v8 -$centre $yp "w $width l $length nf $fingers viagb 100"
    device x${varname}2 pfet_01v8 $centre $yp "w $width l $length nf $fingers viagb 100" h
    wire metal1 [expr {0.165 - $centre - $half}] $gatey [expr {$centre + $half - 0.165}] [expr {$gatey + 0.23}]
    stack [at $gate] [expr {$gatey + 0.115}]
    if {![info exists gatelow($gate)]} {set gatelow($gate) [expr {$gatey - 0.1}]}
    set gatetop($gate) [expr {$gatey + 0.33}]

    # widen the lower gate heads to the minimum metal1 area
    foreach side {-1 1} {
        for {set j 0} {$j < $fingers} {incr j} {
            set x [expr {$centre * $side + $pitch * ($j - ($fingers - 1) / 2.0)}]
            wire metal1 [expr {$x - 0.19}] [expr {$yp - $width / 2.0 - 0.435}] [expr {$x + 0.19}] [expr {$yp - $width / 2.0 - 0.205}]
        }
    }

    # join source, drain and well, then link to the coupling capacitor
    foreach side {-1 1} {
        set middle [expr {$centre * $side}]
        for {set k 0} {$k <= $fingers} {incr k} {
            via 1 [expr {$middle + $pitch * ($k - $fingers / 2.0)}] $yp
        }
        wire metal2 [expr {$middle - $half - 0.18}] [expr {$yp - 0.18}] [expr {$middle + $half + 0.18}] [expr {$yp + 0.18}]
        wire metal2 [expr {$link * $side}] [expr {$yp - 0.18}] [expr {$middle + ($half + 0.18) * $side}] [expr {$yp + 0.18}]
        via 1 [expr {$ring * $side}] [expr {$yp - $width / 2.0 - 0.83}]
        wire metal2 [expr {($ring - 0.13) * $side}] [expr {$yp - $width / 2.0 - 0.96}] [expr {$link * $side}] $yp
        foreach dy {-0.2 0.2} {via 2 [expr {($ring + 0.35) * $side}] [expr {$yp + $dy}]}
        wire metal3 [expr {$inner * $side}] [expr {$yp - 0.5}] [expr {($link - 0.535) * $side}] [expr {$yp + 0.5}]
    }

    # place the coupling capacitors
    set halfcap [expr {$coupling / 2.0 + 0.93}]
    set cap "w $coupling l $coupling"
    device x${capname}1 cap_mim_m3_1 [expr {-$inner - $halfcap}] $yp $cap
    device x${capname}2 cap_mim_m3_1 [expr {$inner + $halfcap}] $yp $cap h
    set plate [expr {min($coupling / 2.0 - 0.195, 1.0)}]
    lappend tank [expr {$yp - $plate}] [expr {$yp + $plate}]
    wire metal4 -$line [expr {$yp - $plate}] [expr {-$inner - 2 * $halfcap + 0.9}] [expr {$yp + $plate}]
    wire metal4 $line [expr {$yp - $plate}] [expr {$inner + 2 * $halfcap - 0.9}] [expr {$yp + $plate}]

    # feed the bodies, outer heads to the varactor node and inner heads to vdd
    set foot [expr {$yv + 0.86}]
    set yr [expr {$foot + $feed / 2.0}]
    device x${feedname}1 res_high_po_0p35 -4.3 $yr "w 0.35 l $feed nx $segments snake 1 viagb 100"
    device x${feedname}2 res_high_po_0p35 4.3 $yr "w 0.35 l $feed nx $segments snake 1 viagb 100" h
    set near [expr {4.3 - 0.415 * ($segments - 1)}]
    set far [expr {4.3 + 0.415 * ($segments - 1)}]
    foreach x [list -$far -$near $near $far] {head $x $foot}
    foreach side {-1 1} {
        via 1 [expr {$far * $side}] [expr {$yv + 2.4}]
        wire metal2 [expr {($far - 0.13) * $side}] [expr {$yv + 2.27}] [expr {$link * $side}] [expr {$yv + 2.53}]
        set drop [expr {min($link - 0.26, $far - 0.13)}]
        wire metal2 [expr {$drop * $side}] [expr {$yv + 2.27}] [expr {$link * $side}] $yp
        via 1 [expr {$near * $side}] [expr {$yv + 1.5}]
    }
    set x [at vdd]
    wire metal2 [expr {-$near - 0.13}] [expr {$yv + 1.31}] [expr {max($x + 0.14, $near + 0.13)}] [expr {$yv + 1.69}]
    via 2 $x [expr {$yv + 1.5}]
    set vddtop [expr {$yv + 1.7}]

    # tie the resistor guard rings to vss
    set tie [expr {$near - 0.4}]
    wire metal1 -$tie [expr {$yv + 0.18}] $tie [expr {$yv + 0.41}]
    stack [at vss] [expr {$yv + 0.295}]
    set vsstop [expr {$yv + 0.5}]

    set top [expr {$yp + max($width / 2.0, $coupling / 2.0) + 1.2}]
    set yv [expr {$top + 1.0}]
}

# draw the trunks
foreach {net y1 y2} [list \
        vss 0.3 $vsstop \
        band0 0.3 $bandtop(0) band1 0.3 $bandtop(1) band2 0.3 $bandtop(2) band3 0.3 $bandtop(3) \
        vtune 0.3 $gatetop(vtune) vdd 0.3 $vddtop vmid 2.8 $vmidtop vtrack $gatelow(vtrack) [expr {$top + 0.9}]] {
    set x [at $net]
    wire metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# draw the tank lines over the span of the top plates
set low [tcl::mathfunc::min {*}$tank]
set high [tcl::mathfunc::max {*}$tank]
wire metal4 [expr {-$line - 2.0}] $low -$line $high
wire metal4 $line $low [expr {$line + 2.0}] $high

# label the ports
set middle [expr {($low + $high) / 2}]
pin s1 1 metal4 [expr {-$line - 2.0}] [expr {$middle - 1.0}] -$line [expr {$middle + 1.0}]
pin s2 2 metal4 $line [expr {$middle - 1.0}] [expr {$line + 2.0}] [expr {$middle + 1.0}]
set index 3
foreach net {band0 band1 band2 band3 vtune vtrack vdd vss} {
    set x [at $net]
    if {$net eq "vtrack"} {
        pin $net $index metal3 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [expr {$top + 0.6}]
    } else {
        pin $net $index metal3 [expr {$x - 0.15}] 0.3 [expr {$x + 0.15}] 0.9
    }
    incr index
}

select top cell
gds write bank.gds
puts "bank: wrote bank.gds"
quit -noprompt
