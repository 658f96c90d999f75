# Run from the project's root by `make layout`; writes build/layout/neo_core.gds.

# SIZES
# One entry per device class: kind, W (or cap w), L (or cap l), fingers.
array set size {
    sub.mirror   {nmos 3    100 1}
    sub.cascode  {nmos 10   10  1}
    sub.punit    {pmos 0.8  10  1}
    mult.tail    {pmos 2    20  1}
    mult.replica {pmos 0.5  9.4 1}
    mult.rtail   {pmos 0.15 75  1}
    mult.rdiode  {nmos 0.15 200 1}
    mult.quad    {pmos 10   5   1}
    mult.diode   {pmos 2    8   1}
    mult.cg      {cap  26   52}
    mult.cb      {cap  15.5 31}
    mult.cd      {cap  6.5  13}
    mult.cdummy  {cap  4    52}
    diff.unit    {pmos 1    8   1}
    diff.quarter {pmos 1    32  1}
    diff.nunit   {nmos 0.15 60  1}
    diff.nref    {nmos 0.15 180 1}
    diff.psource {pmos 0.15 80  1}
    diff.input   {pmos 10   2   1}
    diff.follow  {pmos 4    1   1}
    diff.gf      {nmos 2    4   1}
    diff.cmfb    {nmos 1    4   1}
    diff.cd      {cap  30   31}
    diff.co      {cap  30   30}
    diff.cdummy  {cap  4    31}
}

# LEAVES
# Each leaf is a device deck under a capacitor deck of about the same size. The device deck
# is rows from the bottom. A row is {groups tracks}: a group is {body device ...}, one well or
# substrate strip, and a device is {name class D G S}; tracks is the row's Metal2 channel
# above it, bottom track first, in the order drawn. VSS tracks are shields between the P and
# N nets of a pair, and a "-" leaves a track empty. The capacitor deck is rows of units
# {name class top bottom} from the leaf's bottom, each row with its Metal4 channel above it.
set ports(sub) {VDD VSS I1P I1N I2P I2N IPSI}
set rows(sub) {
    {{{VSS {MD0 sub.mirror I1P I1P VSS} {MO0 sub.mirror NA I1P VSS} {MO1 sub.mirror NC I1N VSS} {MD1 sub.mirror I1N I1N VSS}}
      {VSS {MCA sub.cascode PA PA NA} {MCO sub.cascode IPSI PA NC}}} {I1P VSS NA VSS I1N VSS NC PA IPSI}}
    {{{VSS {MD2 sub.mirror I2P I2P VSS} {MO2 sub.mirror NC I2P VSS} {MO3 sub.mirror NA I2N VSS} {MD3 sub.mirror I2N I2N VSS}}} {I2P VSS NC VSS I2N VSS NA}}
}
# The subtractor's PMOS mirror: 30 diode and 30 output units in three groups of twenty, ABBA
# interleaved, the order turned over from one group to the next, a dummy unit at each end.
set mirror {}
for {set r 0} {$r < 3} {incr r} {
    set units [list [list MPX[expr {2*$r}] sub.punit VDD VDD VDD]]
    for {set j 0} {$j < 10} {incr j} {
        set k [expr {10*$r + $j}]
        set d [list MPD$k sub.punit PA PA VDD]
        set o [list MPO$k sub.punit IPSI PA VDD]
        lappend units {*}[expr {($j + $r) % 2 ? [list $o $d] : [list $d $o]}]
    }
    lappend units [list MPX[expr {2*$r+1}] sub.punit VDD VDD VDD]
    lappend mirror [list VDD {*}$units]
}
lappend rows(sub) [list [lrange $mirror 0 1] {VDD PA IPSI}] [list [lrange $mirror 2 2] {VDD PA IPSI}]
set caps(sub) {}

# The quad: each device in two halves, ABCD over DCBA (M1 M2 M3 M4), so that the gate, well
# and output pairs all share the centre. Wells by column: BP_I, BN_I (two columns), BP_I.
# Dummy rows above and below and dummy columns at the sides; a p+ ring at VSS around it. The
# gate and well diodes sit right of the quad rows, so that the inner nets stay short.
set ports(mult) {VDD VSS GP GN BP BN IOP ION IB}
set rows(mult) {
    {{{VSS {MRD mult.rdiode NRD NRD VSS}} {IB {MR mult.replica GL GL IB}}} {NRD VSS GL IB}}
    {{{VSS {MRS mult.rdiode GL NRD VSS}}} {GL NRD VSS}}
    {{{VDD {DMA0 mult.quad VDD VDD VDD}} {VDD {DMB0 mult.quad VDD VDD VDD}} {VDD {DMC0 mult.quad VDD VDD VDD} {DMD0 mult.quad VDD VDD VDD}}
      {VDD {DME0 mult.quad VDD VDD VDD}} {VDD {DMF0 mult.quad VDD VDD VDD}}
      {VDD {MT0 mult.tail S IB VDD} {MT1 mult.tail S IB VDD} {MT2 mult.tail S IB VDD} {MA mult.tail IB IB VDD}
           {MT3 mult.tail S IB VDD} {MT4 mult.tail S IB VDD} {MT5 mult.tail S IB VDD}}} {VDD S IB}}
    {{{VDD {DM0 mult.quad VDD VDD VDD}} {BP_I {M1A mult.quad IOP GP_I S}} {BN_I {M2A mult.quad IOP GN_I S} {M3A mult.quad ION GP_I S}}
      {BP_I {M4A mult.quad ION GN_I S}} {VDD {DM1 mult.quad VDD VDD VDD}}
      {GL {MGL1 mult.diode GP_I GL GL} {MGR1 mult.diode GP_I GP_I GL} {MGR0 mult.diode GN_I GN_I GL} {MGL0 mult.diode GN_I GL GL}}}
     {BP_I - VSS IOP S ION VSS - GP_I - VSS - GN_I - VSS - BN_I - VDD GL}}
    {{{VDD {DM2 mult.quad VDD VDD VDD}} {BP_I {M4B mult.quad ION GN_I S}} {BN_I {M3B mult.quad ION GP_I S} {M2B mult.quad IOP GN_I S}}
      {BP_I {M1B mult.quad IOP GP_I S}} {VDD {DM3 mult.quad VDD VDD VDD}}
      {S {MBL1 mult.diode BP_I BP_I S} {MBR1 mult.diode S S BP_I} {MBR0 mult.diode S S BN_I} {MBL0 mult.diode BN_I BN_I S}}}
     {BP_I - VSS IOP S ION VSS - GP_I - VSS - GN_I - VSS - BN_I - VDD}}
    {{{VDD {DMA1 mult.quad VDD VDD VDD}} {VDD {DMB1 mult.quad VDD VDD VDD}} {VDD {DMC1 mult.quad VDD VDD VDD} {DMD1 mult.quad VDD VDD VDD}}
      {VDD {DME1 mult.quad VDD VDD VDD}} {VDD {DMF1 mult.quad VDD VDD VDD}} {VDD {MRT mult.rtail NRD IB VDD}}} {VDD IB NRD}}
}
set quad_rows {2 5}
set quad_groups 5
set caps(mult) {
    {{{CX0 mult.cdummy VSS VSS} {CD1A mult.cd BP_I VSS} {CD0A mult.cd BN_I VSS} {CD0B mult.cd BN_I VSS} {CD1B mult.cd BP_I VSS}
      {CB1A mult.cb BP_I BP} {CB0A mult.cb BN_I BN} {CB0B mult.cb BN_I BN} {CB1B mult.cb BP_I BP}
      {CG1A mult.cg GP_I GP} {CG0A mult.cg GN_I GN} {CG0B mult.cg GN_I GN} {CG1B mult.cg GP_I GP} {CX1 mult.cdummy VSS VSS}}
     {VSS - BP_I - VSS - BN_I - VSS - GP_I - VSS - GN_I - VSS GP VSS GN VSS BP VSS BN VSS}}
}

# Cd (A, B) and Co (C, D) in one array, CDABABCD over DCBDACCD: both pairs share a centroid.
set ports(diff) {VDD VSS INP INN OUTP OUTN VCM IB CMO CMI}
set rows(diff) {
    {{{VSS {MLDN0 diff.nunit YN YN VSS} {MLDP0 diff.nunit YP YP VSS} {MLXN0 diff.nunit YN YP VSS} {MLXP0 diff.nunit YP YN VSS}}} {YN VSS YP}}
    {{{VSS {MLDP1 diff.nunit YP YP VSS} {MLDN1 diff.nunit YN YN VSS} {MLXP1 diff.nunit YP YN VSS} {MLXN1 diff.nunit YN YP VSS}}} {YN VSS YP}}
    {{{VSS {MLDN2 diff.nunit YN YN VSS} {MLDP2 diff.nunit YP YP VSS} {MLDN3 diff.nunit YN YN VSS} {MLDP3 diff.nunit YP YP VSS}}} {YN VSS YP}}
    {{{VSS {MLDP4 diff.nunit YP YP VSS} {MLDN4 diff.nunit YN YN VSS} {MLDP5 diff.nunit YP YP VSS} {MLDN5 diff.nunit YN YN VSS}}} {YN VSS YP}}
    {{{VSS {MLDN6 diff.nunit YN YN VSS} {MLDP6 diff.nunit YP YP VSS} {MLXN2 diff.nunit YN YP VSS} {MLXP2 diff.nunit YP YN VSS}}} {YN VSS YP}}
    {{{VSS {MNB diff.nref NB NB VSS}} {VDD {MXP diff.psource XP CMI VDD}}} {NB VSS XP VDD CMI}}
    {{{VSS {MTG diff.nref TG NB VSS}} {VDD {MXN diff.psource XN CMI VDD}}} {NB TG VSS XN VDD CMI}}
    {{{VSS {MTC diff.nref TC NB VSS}} {VDD {MCO diff.psource CMO CMO VDD}}} {NB TC VSS VDD CMO}}
    {{{VSS {MGP diff.gf XP OUTP TG} {MCAP diff.cmfb VDD XP TC} {MCB0 diff.cmfb CMO VCM TC} {MCB1 diff.cmfb CMO VCM TC} {MCAN diff.cmfb VDD XN TC} {MGN diff.gf XN OUTN TG}}
      {S1 {M1P diff.input YN XP S1} {M1N diff.input YP XN S1}} {OUTP {MSFP diff.follow VSS YP OUTP}} {OUTN {MSFN diff.follow VSS YN OUTN}}
      {VDD {MSP0 diff.unit OUTP IB VDD} {MSN0 diff.unit OUTN IB VDD} {MSP1 diff.unit OUTP IB VDD} {MSN1 diff.unit OUTN IB VDD}
           {MB0 diff.unit IB IB VDD} {MB1 diff.unit IB IB VDD} {MB2 diff.unit IB IB VDD} {MB3 diff.unit IB IB VDD} {MB4 diff.unit IB IB VDD}
           {MSN2 diff.unit OUTN IB VDD} {MSP2 diff.unit OUTP IB VDD} {MSN3 diff.unit OUTN IB VDD} {MSP3 diff.unit OUTP IB VDD} {MR diff.quarter NB IB VDD}}}
     {TG TC VCM CMO NB IB VDD OUTP VSS XP VSS XN VSS OUTN S1 YN VSS YP}}
    {{{VDD {MT1_0 diff.unit S1 IB VDD} {MT1_1 diff.unit S1 IB VDD} {MT1_2 diff.unit S1 IB VDD} {MT1_3 diff.unit S1 IB VDD}
           {MT1_4 diff.unit S1 IB VDD} {MT1_5 diff.unit S1 IB VDD} {MT1_6 diff.unit S1 IB VDD} {MT1_7 diff.unit S1 IB VDD}
           {MT1_8 diff.unit S1 IB VDD} {MT1_9 diff.unit S1 IB VDD} {MT1_10 diff.unit S1 IB VDD} {MT1_11 diff.unit S1 IB VDD}
           {MT1_12 diff.unit S1 IB VDD} {MT1_13 diff.unit S1 IB VDD}}} {VDD IB S1}}
}
set caps(diff) {
    {{{CX0 diff.cdummy VSS VSS} {COP0 diff.co OUTP VSS} {CON0 diff.co OUTN VSS} {CDP0 diff.cd XP INP} {CDN0 diff.cd XN INN}
      {CDP1 diff.cd XP INP} {CDN1 diff.cd XN INN} {COP1 diff.co OUTP VSS} {CON1 diff.co OUTN VSS} {CX1 diff.cdummy VSS VSS}}
     {VSS INP VSS INN VSS XP VSS XN VSS OUTP VSS OUTN VSS}}
    {{{CX2 diff.cdummy VSS VSS} {CON2 diff.co OUTN VSS} {COP2 diff.co OUTP VSS} {CDN2 diff.cd XN INN} {CON3 diff.co OUTN VSS}
      {CDP2 diff.cd XP INP} {COP3 diff.co OUTP VSS} {COP4 diff.co OUTP VSS} {CON4 diff.co OUTN VSS} {CX3 diff.cdummy VSS VSS}}
     {VSS INP VSS INN VSS XP VSS XN VSS OUTP VSS OUTN VSS}}
}

# Risers right of each leaf, in order; VSS between the P and N of a pair.
set risers(diff) {VDD IB VCM CMO NB TG TC S1 VSS YN VSS YP VSS INP VSS INN VSS XP VSS XN VSS OUTP VSS OUTN VSS}
set risers(mult) {VDD IB NRD GL S VSS IOP VSS ION VSS GP VSS GN VSS BP VSS BN VSS}
# The multiplier's inner nets rise left of the leaf, beside the quad. Their empty tracks
# and risers keep them further from their shields: their capacitance is most of psi's loss.
set left_risers(mult) {VSS - BN_I - VSS - BP_I - VSS - GN_I - VSS - GP_I - VSS}
set risers(sub) {VDD NA NC PA VSS I1P VSS I1N VSS I2P VSS I2N VSS IPSI VSS}

# TOP
# Bands from the bottom: the differentiators, the multipliers, the subtractor. The top channel
# runs between the first two bands; the subtractor's risers pass right of the multipliers.
set top_ports {VDD VSS XP XN VCM IB_D1 IB_D2 IB_M1 IB_M2 IPSI}
set instances {
    {xdiff1 diff 0 {INP XP INN XN OUTP XDP OUTN XDN IB IB_D1 CMO CMD1 CMI CMD1}}
    {xdiff2 diff 0 {INP XDP INN XDN OUTP XDDP OUTN XDDN IB IB_D2 CMO CMD2 CMI CMD2}}
    {xmult1 mult 1 {GP XDP GN XDN BP XDP BN XDN IOP I1P ION I1N IB IB_M1}}
    {xmult2 mult 1 {GP XDDP GN XDDN BP XP BN XN IOP I2P ION I2N IB IB_M2}}
    {xsub sub 2 {}}
}

# Top channel, bottom track first
set top_tracks {VDD VCM IB_D1 IB_D2 IB_M1 IB_M2 VSS XP VSS XN VSS XDP VSS XDN VSS XDDP VSS XDDN VSS I1P VSS I1N VSS I2P VSS I2N VSS IPSI VSS}

# RULES
# Track pitch and widths keep every wire under the kit's wide-metal thresholds.
set pitch 0.6
set track_w 0.24
set stub_w 0.2
set device_gap 1.0
set group_gap 2.5
set leaf_gap 4.0
set band_gap 4.0
set tap_zone 2.0
set cap_gap 1.0

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A via stack from layer `lo` to `hi` at (x, y); the pads between hold the kit's minimum metal area.
proc via {x y lo hi} {
    set cut {1 via1 2 via2 3 via3 4 via4}
    for {set n $lo} {$n < $hi} {incr n} {
        rect [dict get $cut $n] [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
        if {$n > $lo} {
            rect metal$n [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        }
    }
}

proc wire_v {layer x y1 y2} {
    global stub_w
    set h [expr {$stub_w/2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-0.15}] [expr {$x+$h}] [expr {max($y1,$y2)+0.15}]
}

proc wire_h {layer y x1 x2} {
    global track_w
    set h [expr {$track_w/2.0}]
    rect $layer [expr {min($x1,$x2)-0.4}] [expr {$y-$h}] [expr {max($x1,$x2)+0.4}] [expr {$y+$h}]
}

# Place a generator cell with its bounding box's lower left at (x, y); returns the box
# and the offsets of the child's pin labels from the box's lower left.
proc place {inst gen x y params pins} {
    global top
    box values $x $y $x $y
    magic::gencell sg13g2::$gen $inst {*}$params
    select cell $inst
    set bb [box values]
    load [instance list celldef $inst]
    select top cell
    lassign [box values] cx cy
    set labels {}
    foreach name $pins {
        findlabel $name
        lassign [box values] lx ly
        dict set labels $name [list [expr {$lx-$cx}] [expr {$ly-$cy}]]
    }
    load $top
    return [list $bb $labels]
}

# Connections are gathered as terminals {net x y}, then drawn per channel.
proc terminal {net x y} {
    global terms
    lappend terms [list $net $x $y]
}

proc draw_group {inst group x y} {
    global size device_gap tap_zone
    set body [lindex $group 0]
    set x_dev [expr {$x + 2.0}]
    set top_y $y
    foreach dev [lrange $group 1 end] {
        lassign $dev name class
        lassign $size($class) kind w l nf
        set nets [lmap n [lrange $dev 2 end] {net_of $inst $n}]
        set gen [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set params [list w $w l $l nf $nf m 1 guard 0]
        # On a device narrower than 0.6 um the generator's full-length gate contacts
        # come within 0.16 um of the dogbone source and drain metal (M1.b), whose pads
        # are also under the kit's least metal area: shorter gate contacts, wider pads.
        set narrow [expr {$w < 0.6}]
        if {$narrow} {lappend params polycov 50 viagate 50 full_metal 0}
        lassign [place $inst.$name $gen $x_dev [expr {$y+$tap_zone}] $params {D G S}] bb labels
        lassign $bb x1 y1 x2 y2
        lassign $nets d g s
        foreach {pin net} [list D $d G $g S $s] {
            lassign [dict get $labels $pin] dx dy
            set px [expr {$x1+$dx}]
            set py [expr {$y1+$dy}]
            if {$narrow && $pin ne "G"} {
                set out [expr {$pin eq "D" ? -0.45 : 0.45}]
                rect metal1 [expr {min($px, $px+$out)}] [expr {$py-0.105}] [expr {max($px, $px+$out)}] [expr {$py+0.105}]
                rect metal2 [expr {min($px, $px+$out)}] [expr {$py-0.15}] [expr {max($px, $px+$out)}] [expr {$py+0.15}]
            }
            via $px $py 2 3
            terminal $net $px $py
        }
        set top_y [expr {max($top_y, $y2)}]
        set x_dev [expr {$x2 + $device_gap}]
    }
    set right [expr {$x_dev - $device_gap + 0.5}]
    set bnet [net_of $inst $body]
    set diff [expr {$kind eq "pmos" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "pmos" ? "nsc" : "psc"}]
    # Devices taller than the kit's 20 um latch-up reach get a second strip above.
    set strips [list [expr {$y + 0.8}]]
    if {$top_y - $y > 18.0} {
        lappend strips [expr {$top_y + 0.8}]
        set top_y [expr {$top_y + 1.3}]
    }
    if {$kind eq "pmos"} {
        rect nwell $x [expr {$y+0.2}] $right [expr {$top_y+0.1}]
    }
    foreach ty $strips {
        rect $diff [expr {$x+0.5}] [expr {$ty-0.15}] [expr {$right-0.5}] [expr {$ty+0.15}]
        rect $cont [expr {$x+0.57}] [expr {$ty-0.08}] [expr {$right-0.57}] [expr {$ty+0.08}]
        rect metal1 [expr {$x+0.5}] [expr {$ty-0.13}] [expr {$right-0.5}] [expr {$ty+0.13}]
        via [expr {$x+0.8}] $ty 1 3
        terminal $bnet [expr {$x+0.8}] $ty
    }
    return [list $right $top_y]
}

# One row of capacitor units from (x, y). The bottom plate rises on a Metal5 strip to its
# net's Metal4 track; the top plate's TopMetal1 tab crosses the channel to a via above it and
# comes back down to its track on Metal5. Magic cuts TopVia1 (0.42 um) only where via5
# leaves a 0.1 um border, so via5 is 0.62 um. Returns the units' right edge, the plates'
# top, the channel's terminals and tracks, the next row's bottom and the left edge of the
# first unit whose bottom plate is not at VSS.
proc draw_caps {inst units tracks x y} {
    global size cap_gap pitch
    set plates {}
    set plate_top $y
    set plane_x {}
    foreach unit $units {
        lassign $unit name class top bottom
        lassign $size($class) kind w l
        lassign [place $inst.$name cap_cmim $x $y [list w $w l $l m 1 wmax 75 lmax 75] {}] bb
        lassign $bb x1 y1 x2 y2
        lappend plates [list [net_of $inst $top] [net_of $inst $bottom] $x1 $x2 $y2]
        if {$bottom ne "VSS" && $plane_x eq {}} {set plane_x $x1}
        set plate_top [expr {max($plate_top, $y2)}]
        set x [expr {$x2 + $cap_gap}]
    }
    set track_y {}
    set n 0
    foreach net $tracks {
        if {$net ne "-"} {
            dict lappend track_y [net_of $inst $net] [expr {$plate_top + 0.8 + $pitch*$n}]
        }
        incr n
    }
    set yv [expr {$plate_top + 0.8 + $pitch*$n}]
    set terms {}
    foreach plate $plates {
        lassign $plate top bottom x1 x2 y2
        set cx [expr {($x1+$x2)/2.0}]
        set bx [expr {$x1+1.5}]
        set ty [lindex [dict get $track_y $bottom] 0]
        rect metal5 [expr {$bx-0.2}] [expr {$y2-0.5}] [expr {$bx+0.2}] [expr {$ty+0.2}]
        rect via4 [expr {$bx-0.1}] [expr {$ty-0.1}] [expr {$bx+0.1}] [expr {$ty+0.1}]
        lappend terms [list $bottom $bx $ty]
        set ty [lindex [dict get $track_y $top] 0]
        rect metal6 [expr {$cx-0.82}] [expr {$y2-2.0}] [expr {$cx+0.82}] [expr {$yv+0.75}]
        rect via5 [expr {$cx-0.31}] [expr {$yv-0.31}] [expr {$cx+0.31}] [expr {$yv+0.31}]
        rect metal5 [expr {$cx-0.2}] [expr {$ty-0.2}] [expr {$cx+0.2}] $yv
        rect via4 [expr {$cx-0.1}] [expr {$ty-0.1}] [expr {$cx+0.1}] [expr {$ty+0.1}]
        lappend terms [list $top $cx $ty]
    }
    return [list [expr {$x - $cap_gap}] $plate_top $terms $track_y [expr {$yv + 2.0}] $plane_x]
}

proc net_of {inst net} {
    global netmap ports leaf_of
    set leaf $leaf_of($inst)
    if {[dict exists $netmap($inst) $net]} {return [dict get $netmap($inst) $net]}
    if {$net in $ports($leaf)} {return $net}
    return $inst/$net
}

# A p+ strip at VSS from (x1, y1) to (x2, y2), contacted along its length.
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Draw one channel on `layer`, whose vias to the risers are `cut`. A Metal2 channel's
# terminals rise to their tracks on Metal3; a Metal4 channel's are on their tracks already.
# VSS tracks also run to the leaf's left edge.
proc draw_channel {terms track_y layer cut riser_x x0 spans_var} {
    upvar $spans_var spans
    dict for {net ys} $track_y {
        foreach ty $ys {
            set xs {}
            foreach t $terms {
                lassign $t tnet tx tyy
                if {$tnet eq $net && $cut == 2} {
                    wire_v metal3 $tx $tyy $ty
                    via $tx $ty 2 3
                }
                if {$tnet eq $net} {lappend xs $tx}
            }
            if {$net eq "VSS"} {lappend xs $x0}
            if {[dict exists $riser_x $net]} {
                foreach nx [dict get $riser_x $net] {
                    via $nx $ty $cut [expr {$cut+1}]
                    lappend xs $nx
                    dict lappend spans $nx $ty
                }
            }
            if {[llength $xs] > 0} {
                wire_h $layer $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            }
        }
    }
}

# Draw one leaf with its lower left at (x0, y0), its risers no further left than min_rx.
# Each device row's terminals rise on Metal3 to their net's Metal2 track in the row's
# channel; the tracks of both decks end on the leaf's risers. Returns the leaf's right
# edge and top, its risers and their spans, and the x after the last riser.
proc draw_leaf {inst leaf x0 y0 {min_rx 0}} {
    global rows caps risers terms pitch group_gap quad_rows quad_groups
    set y $y0
    set leaf_right $x0
    set channels {}
    set row_index 0
    foreach row $rows($leaf) {
        lassign $row groups tracks
        set terms {}
        set x $x0
        set top $y
        set gaps {}
        foreach group $groups {
            lassign [draw_group $inst $group $x $y] right gtop
            lappend gaps $x $right
            set x [expr {$right + $group_gap}]
            set leaf_right [expr {max($leaf_right, $right)}]
            set top [expr {max($top, $gtop)}]
        }
        if {$leaf eq "mult" && $row_index == [lindex $quad_rows 0]} {
            set quad_bottom [expr {$y - 1.2}]
            set quad_gaps [lrange $gaps 0 [expr {2*$quad_groups-1}]]
        }
        set track_y {}
        set base [expr {$top + 1.0}]
        set n 0
        foreach net $tracks {
            if {$net eq "-"} {incr n; continue}
            set net [net_of $inst $net]
            if {$net ne "VSS" && [dict exists $track_y $net]} continue
            dict lappend track_y $net [expr {$base + 0.3 + $pitch*$n}]
            incr n
        }
        foreach t $terms {
            if {![dict exists $track_y [lindex $t 0]]} {error "$inst row $row_index: no track for [lindex $t 0]"}
        }
        lappend channels [list $terms $track_y]
        set y [expr {$base + $pitch*$n + 1.5}]
        if {$leaf eq "mult" && $row_index == [lindex $quad_rows 1]} {
            set quad_top [expr {$y - 0.3}]
        }
        incr row_index
    }

    # Quad ring and the strips between its well columns
    if {$leaf eq "mult"} {
        set qx1 [expr {$x0 - 1.5}]
        set qx2 [expr {[lindex $quad_gaps end] + 1.0}]
        ptap $qx1 $quad_bottom $qx2 [expr {$quad_bottom+0.4}]
        ptap $qx1 [expr {$quad_top-0.4}] $qx2 $quad_top
        ptap $qx1 $quad_bottom [expr {$qx1+0.4}] $quad_top
        ptap [expr {$qx2-0.4}] $quad_bottom $qx2 $quad_top
        foreach {l r} [lrange $quad_gaps 1 end-1] {
            set mid [expr {($l + $r)/2.0}]
            ptap [expr {$mid-0.2}] $quad_bottom [expr {$mid+0.2}] $quad_top
        }
    }

    # Capacitor deck over the devices
    set cy $y0
    set cap_channels {}
    set planes {}
    foreach crow $caps($leaf) {
        lassign $crow units tracks
        lassign [draw_caps $inst $units $tracks $x0 $cy] right plate_top cterms track_y next plane_x
        lappend cap_channels [list $cterms $track_y]
        lappend planes $plane_x $cy $plate_top
        set leaf_right [expr {max($leaf_right, $right)}]
        set cy $next
    }
    set height [expr {max($y, $cy)}]
    if {$leaf eq "mult"} {set x0 [expr {$x0 - 1.5}]}

    # Risers and tracks
    set rx [expr {max($leaf_right + 1.5, $min_rx)}]
    set riser_x {}
    if {[info exists ::left_risers($leaf)]} {
        set lx [expr {$x0 - 1.5}]
        foreach net $::left_risers($leaf) {
            if {$net ne "-"} {dict lappend riser_x [net_of $inst $net] $lx}
            set lx [expr {$lx - $pitch}]
        }
        set x0 [expr {$lx + $pitch}]
    }
    foreach net $risers($leaf) {
        dict lappend riser_x [net_of $inst $net] $rx
        set rx [expr {$rx + $pitch}]
    }
    set spans {}
    foreach ch $channels {
        lassign $ch terms track_y
        draw_channel $terms $track_y metal2 2 $riser_x $x0 spans
    }
    foreach ch $cap_channels {
        lassign $ch terms track_y
        draw_channel $terms $track_y metal4 3 $riser_x $x0 spans
    }

    # Metal4 planes at VSS under the plates, in strips under the kit's 30 um slit width,
    # each tied to every VSS riser. A plane starts at the first unit whose bottom plate is
    # not at VSS: left of it the units' own VSS plates shield the devices, and the
    # multiplier's inner nets keep off the plane.
    foreach {px p1 p2} $planes {
        set strips [expr {int(ceil(($p2 - $p1 + 0.6)/25.0))}]
        set h [expr {($p2 - $p1 + 0.6)/$strips}]
        for {set k 0} {$k < $strips} {incr k} {
            set s1 [expr {$p1 + $k*$h}]
            set s2 [expr {$s1 + $h - 0.6}]
            rect metal4 $px $s1 [expr {$rx - $pitch + 0.5}] $s2
            foreach nx [dict get $riser_x VSS] {
                if {$nx < $px} continue
                set py [expr {($s1 + $s2)/2.0}]
                via $nx $py 3 4
                dict lappend spans $nx $py
            }
        }
    }
    return [list $leaf_right $height $riser_x $spans $rx]
}

# PLACEMENT
set top neo_core
cellname rename (UNNAMED) $top
load $top
foreach item $instances {
    lassign $item inst leaf band map
    set leaf_of($inst) $leaf
    set netmap($inst) $map
}

# WIRING
# Each band's leaves sit side by side; the first band's risers go up to the top channel,
# the others' come down to it.
set leaf_risers {}
set width 0.0
set y0 0.0
set band_right 0.0
foreach band {0 1 2} {
    set x 0.0
    set height $y0
    foreach item $instances {
        lassign $item inst leaf b
        if {$b != $band} continue
        if {[info exists left_risers($leaf)]} {
            set x [expr {$x + 3.0 + $pitch*[llength $left_risers($leaf)]}]
        }
        set min_rx [expr {$band == 2 ? $band_right + $pitch : 0}]
        lassign [draw_leaf $inst $leaf $x $y0 $min_rx] right h riser_x spans rx
        set height [expr {max($height, $h)}]
        lappend leaf_risers [list $inst $riser_x $spans]
        set x [expr {$rx + $leaf_gap}]
    }
    set band_right [expr {$x - $leaf_gap}]
    set width [expr {max($width, $band_right)}]
    if {$band == 0} {
        set top_base [expr {$height + 1.0}]
        set y0 [expr {$top_base + $pitch*[llength $top_tracks] + $band_gap}]
    } else {
        set y0 [expr {$height + $band_gap}]
    }
}

set n 0
foreach net $top_tracks {
    dict lappend top_track $net [expr {$top_base + 0.3 + $pitch*$n}]
    incr n
}
set top_x {}
foreach lr $leaf_risers {
    lassign $lr inst riser_x spans
    dict for {net xs} $riser_x {
        foreach nx $xs {
            set ys [expr {[dict exists $spans $nx] ? [dict get $spans $nx] : {}}]
            if {[dict exists $top_track $net]} {
                foreach ty [dict get $top_track $net] {
                    via $nx $ty 2 3
                    lappend ys $ty
                }
                dict lappend top_x $net $nx
            }
            if {[llength $ys] > 1} {
                wire_v metal3 $nx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            }
        }
    }
}

# Top channel and port labels
dict for {net ys} $top_track {
    set xs [dict get $top_x $net]
    if {$net eq "VSS"} {lappend xs 0.0 $width}
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    foreach ty $ys {wire_h metal2 $ty $x1 $x2}
    if {$net in $top_ports} {
        set ty [lindex $ys 0]
        set w [expr {$::track_w/2.0}]
        box values [expr {$x1-0.2}] [expr {$ty-$w}] [expr {$x2+0.2}] [expr {$ty+$w}]
        label $net center metal2
        port make
    }
}

# OUTPUT
set out [file normalize build/layout]
file mkdir $out
select top cell
puts "neo_core: [box values] um"
cd $out
writeall force
gds write neo_core.gds
quit -noprompt
