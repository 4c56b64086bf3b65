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
set trunk {vss -2.45 band0 -1.75 band1 -1.05 band2 -0.35 band3 0.35 vtune 1.05 vdd 1.75 vmid 2.45 tap1 -1.75 tap2 -1.05}
proc at {net} {dict get $::trunk $net}

# draw the mid-supply divider
# Magic counts a bend as less than a full square, so each snaked segment is longer than l/nx.
# Every segment length in this file extracts within 0.1% of the schematic's l.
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
foreach {bit fingers width length} {
    0 1 1.91 1.91
    1 2 1.91 3.83
    2 4 3.83 3.83
    3 8 3.83 7.65
} {
    set yb [expr {25.0 + 16.5 * $bit}]
    set ys [expr {$yb + 4.6}]
    set band [at band$bit]
    puts "bank: bit $bit"

    # place the capacitor pair, top plates outward to s1 and s2
    # The generator raises sides under 2 um to 2 um unless wmin and lmin are lowered (capm.1 allows 1 um).
    set half [expr {$width / 2 + 0.93}]
    set cap "w $width l $length wmin 1.9 lmin 1.9"
    device xc${bit}a cap_mim_m3_1 [expr {-8.2 - $half}] $ys $cap
    device xc${bit}b cap_mim_m3_1 [expr {8.2 + $half}] $ys $cap h
    set plate [expr {$length / 2 - 0.195}]
    lappend tank [expr {$ys - $plate}] [expr {$ys + $plate}]
    wire metal4 -15.0 [expr {$ys - $plate}] [expr {-8.2 - 2 * $half + 0.9}] [expr {$ys + $plate}]
    wire metal4 15.0 [expr {$ys - $plate}] [expr {8.2 + 2 * $half - 0.9}] [expr {$ys + $plate}]

    # place the switch between the bottom plates
    device xsw$bit nfet_01v8 0 $ys "w 1.87 l 0.15 nf $fingers viagb 100"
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
            wire metal2 [expr {$x - 0.13}] [expr {$ys + 0.37}] [expr {$x + 0.13}] [expr {$ys + 2.45}]
            set drain $x
        } else {
            via 1 $x [expr {$ys - 0.5}]
            wire metal2 [expr {$x - 0.13}] [expr {$ys - 2.45}] [expr {$x + 0.13}] [expr {$ys - 0.37}]
        }
        incr k
    }
    wire metal2 -3.6 [expr {$ys + 2.15}] [expr {$drain + 0.13}] [expr {$ys + 2.45}]
    wire metal2 -3.6 [expr {$ys + 1.6}] -3.0 [expr {$ys + 2.45}]
    wire metal2 [expr {[lindex $strips 0] - 0.13}] [expr {$ys - 2.45}] 3.6 [expr {$ys - 2.15}]
    wire metal2 3.0 [expr {$ys - 2.45}] 3.6 [expr {$ys - 1.6}]
    foreach dy {1.8 2.2} {
        via 2 -3.3 [expr {$ys + $dy}]
        via 2 3.3 [expr {$ys - $dy}]
    }

    # link the bottom plates, wide because they carry the tank current
    wire metal3 -3.6 $ys -3.0 [expr {$ys + 2.5}]
    wire metal3 -8.2 [expr {$ys - 0.5}] -3.0 [expr {$ys + 0.5}]
    wire metal3 3.0 [expr {$ys - 2.5}] 3.6 $ys
    wire metal3 3.0 [expr {$ys - 0.5}] 8.2 [expr {$ys + 0.5}]

    # join the upper and lower gate heads on the right
    set c1 [expr {$edge + 0.1}]
    set c2 [expr {$edge + 0.4}]
    wire metal1 [expr {[lindex $upper 0] - 0.145}] [expr {$ys + 1.095}] $c2 [expr {$ys + 1.325}]
    wire metal1 [expr {[lindex $lower 0] - 0.145}] [expr {$ys - 1.325}] $c2 [expr {$ys - 1.095}]
    wire metal1 $c1 [expr {$yb + 1.45}] $c2 [expr {$ys + 1.325}]

    # tie the switch guard ring to the vss spine
    wire metal1 -2.6 [expr {$ys - 1.835}] [expr {0.235 - $edge}] [expr {$ys - 1.605}]
    wire metal1 -2.6 [expr {$yb - 1.9}] -2.3 [expr {$ys - 1.605}]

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

# draw the varactor segments, bodies fed from tap2, tap1 and vdd going up
set row 0
foreach {segment supply width} {c tap2 4.38 b tap1 4.38 a vdd 3.83} {
    set yv [expr {90.0 + 13.5 * $row}]
    set yp [expr {$yv + 10.4}]
    incr row
    puts "bank: varactor segment $segment"

    # place the varactors, gates on vtune across both halves
    device xvarv${segment}1 pfet_01v8 -3.9 $yp {w 1.9 l 0.5 nf 6 viagb 100}
    device xvarv${segment}2 pfet_01v8 3.9 $yp {w 1.9 l 0.5 nf 6 viagb 100} h
    wire metal1 -6.105 [expr {$yp + 1.155}] 6.105 [expr {$yp + 1.385}]
    stack [at vtune] [expr {$yp + 1.27}]

    # join source, drain and well, then link to the coupling capacitor
    foreach side {-1 1} {
        set centre [expr {3.9 * $side}]
        for {set k 0} {$k <= 6} {incr k} {
            via 1 [expr {$centre + 0.79 * ($k - 3)}] $yp
        }
        wire metal2 [expr {$centre - 2.55}] [expr {$yp - 0.18}] [expr {$centre + 2.55}] [expr {$yp + 0.18}]
        wire metal2 [expr {7.335 * $side}] [expr {$yp - 0.18}] [expr {$centre + 2.55 * $side}] [expr {$yp + 0.18}]
        via 1 [expr {6.65 * $side}] [expr {$yp - 1.78}]
        wire metal2 [expr {6.52 * $side}] [expr {$yp - 1.91}] [expr {7.335 * $side}] $yp
        foreach dy {-0.2 0.2} {via 2 [expr {7.0 * $side}] [expr {$yp + $dy}]}
        wire metal3 [expr {8.5 * $side}] [expr {$yp - 0.5}] [expr {6.8 * $side}] [expr {$yp + 0.5}]
    }

    # place the coupling capacitors
    set half [expr {$width / 2 + 0.93}]
    set cap "w $width l $width"
    device xcv${segment}1 cap_mim_m3_1 [expr {-8.5 - $half}] $yp $cap
    device xcv${segment}2 cap_mim_m3_1 [expr {8.5 + $half}] $yp $cap h
    set plate [expr {$width / 2 - 0.195}]
    lappend tank [expr {$yp - $plate}] [expr {$yp + $plate}]
    wire metal4 -15.0 [expr {$yp - $plate}] [expr {-8.5 - 2 * $half + 0.9}] [expr {$yp + $plate}]
    wire metal4 15.0 [expr {$yp - $plate}] [expr {8.5 + 2 * $half - 0.9}] [expr {$yp + $plate}]

    # feed the bodies, outer heads to the varactor node and inner heads to the tap
    set yr [expr {$yv + 4.0}]
    device xrv${segment}1 res_high_po_0p35 -4.3 $yr {w 0.35 l 6.28 nx 8 snake 1 viagb 100}
    device xrv${segment}2 res_high_po_0p35 4.3 $yr {w 0.35 l 6.28 nx 8 snake 1 viagb 100} h
    foreach x {-7.205 -1.395 1.395 7.205} {head $x [expr {$yr - 3.14}]}
    foreach side {-1 1} {
        via 1 [expr {7.205 * $side}] [expr {$yv + 2.4}]
        wire metal2 [expr {7.075 * $side}] [expr {$yv + 2.27}] [expr {7.335 * $side}] $yp
        via 1 [expr {1.395 * $side}] [expr {$yv + 1.5}]
    }
    set x [at $supply]
    wire metal2 [expr {min($x - 0.14, -1.525)}] [expr {$yv + 1.31}] [expr {max($x + 0.14, 1.525)}] [expr {$yv + 1.69}]
    via 2 $x [expr {$yv + 1.5}]
    set supplyrow($supply) [expr {$yv + 1.3}]

    # tie the resistor guard rings to vss
    wire metal1 -0.7 [expr {$yv + 0.18}] 0.7 [expr {$yv + 0.41}]
    stack [at vss] [expr {$yv + 0.295}]
}
set vtunetop [expr {$yp + 1.47}]

# draw the varactor body tap divider
puts "bank: tap divider"
set head 131.5
device xrt0 res_high_po_0p35 4.0 [expr {$head + 6.26}] {w 0.35 l 12.52 nx 2 snake 1 viagb 100}
device xrt1 res_high_po_0p35 7.0 [expr {$head + 6.26}] {w 0.35 l 12.52 nx 2 snake 1 viagb 100}
device xrt2 res_high_po_0p35 -6.2 [expr {$head + 10.705}] {w 0.35 l 21.41 nx 8 snake 1 viagb 100}
foreach x {3.585 4.415 6.585 7.415 -9.105 -3.295} {head $x $head}
via 1 3.585 131.9
wire metal2 [at vdd] 131.77 3.715 132.03
via 2 [at vdd] 131.9
foreach x {-9.105 7.415} {via 1 $x 132.55}
wire metal2 -9.235 132.42 7.545 132.68
via 2 [at tap2] 132.55
foreach x {4.415 6.585} {via 1 $x 133.2}
wire metal2 [expr {[at tap1] - 0.14}] 133.07 6.715 133.33
via 2 [at tap1] 133.2

# tie the lower head of xrt2 and the guard rings to vss
set guard [expr {$head - 0.565}]
wire metal1 -3.41 [expr {$guard - 0.115}] -3.18 [expr {$head + 0.3}]
wire metal1 -9.82 [expr {$guard - 0.115}] 8.13 [expr {$guard + 0.115}]
stack [at vss] $guard

# draw the trunks
foreach {net y1 y2} [list \
        vss 0.3 [expr {$guard + 0.2}] \
        band0 0.3 $bandtop(0) band1 0.3 $bandtop(1) band2 0.3 $bandtop(2) band3 0.3 $bandtop(3) \
        vtune 0.3 $vtunetop vdd 0.3 132.1 vmid 2.8 $vmidtop \
        tap1 $supplyrow(tap1) 133.4 tap2 $supplyrow(tap2) 132.75] {
    set x [at $net]
    wire metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# draw the tank lines over the span of the top plates
set low [tcl::mathfunc::min {*}$tank]
set high [tcl::mathfunc::max {*}$tank]
wire metal4 -17.0 $low -15.0 $high
wire metal4 15.0 $low 17.0 $high

# label the ports
pin s1 1 metal4 -17.0 76.0 -15.0 78.0
pin s2 2 metal4 15.0 76.0 17.0 78.0
set index 3
foreach net {band0 band1 band2 band3 vtune vdd vss} {
    set x [at $net]
    pin $net $index metal3 [expr {$x - 0.15}] 0.3 [expr {$x + 0.15}] 0.9
    incr index
}

select top cell
gds write bank.gds
puts "bank: wrote bank.gds"
quit -noprompt
