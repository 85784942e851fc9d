# ---------------------------------------------------------------------------
# core.tcl  draws reapia_core in Magic from a table of units
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/reapia_core.mag and build/layout/reapia_core.gds.
#
# Plan. Devices are rows of fingers on one diffusion strip; every row has its
# gate nets on metal2 tracks below and its source/drain nets on metal2 tracks
# above, reached by metal1 stubs. A net used in more than one track gets a
# metal3 column in its stack; nets of both stacks meet in a metal2 channel on
# top, where the ports are labelled on their metal3 columns.

# ---- device table ------------------------------------------------------------
# dev NAME TYPE W_TOTAL L FINGERS DRAIN GATE SOURCE ; netlist device, reason
#   W_TOTAL is the netlist's w times m (or the units summed); each finger is
#   W_TOTAL/FINGERS wide. One place to change a size or a unit count.
# res NAME W L_SEGMENT SEGMENTS FROM TO ; segments in series, FROM to TO
proc dev {name type w l n d g s} {
    global DEV
    set DEV($name) [dict create type $type w $w l $l n $n d $d g $g s $s placed 0]
}
proc res {name w l n from to} {
    global RES
    set RES($name) [dict create w $w l $l n $n from $from to $to placed 0]
}

# ota: current sources and sinks (common-centroid pairs)
dev psA  p 64    1.5  32 fa    cmfb  vdd   ;# xm3_1..32: 32 units 2/1.5, separate draws
dev psB  p 64    1.5  32 fb    cmfb  vdd   ;# xm4_1..32: 32 units 2/1.5, separate draws
dev skA  n 5     6    5  sa    ns    vss   ;# xm9_1..5: 5 units 1/6, separate draws
dev skB  n 5     6    5  sb    ns    vss   ;# xm10_1..5: 5 units 1/6, separate draws
dev sk0  n 1     6    1  ns    ns    vss   ;# xmb10: sink master, one unit of the array
# ota: input pair and tail
dev inA  n 120   0.6  24 da    vgp   tail  ;# xm1: 24 fingers of 5 keep the pair two rows high
dev inB  n 120   0.6  24 db    vgn   tail  ;# xm2: 24 fingers of 5, interleaved with xm1
dev icA  n 40    0.5  8  fa    vbc   da    ;# xm11: input-pair cascode, 8 fingers of 5
dev icB  n 40    0.5  8  fb    vbc   db    ;# xm12: input-pair cascode, 8 fingers of 5
dev tl   n 125   1.25 50 tail  nb    vss   ;# xm0: 50 units 2.5/1.25
# ota: cascodes (common-centroid pairs)
dev pcA  p 33    1    4  outn  vcp   ca    ;# xm5: 4 fingers of 8.25
dev pcB  p 33    1    4  outp  vcp   cb    ;# xm6: 4 fingers of 8.25
dev ncA  n 17    1    4  outn  vcn   ga    ;# xm7: 4 fingers of 4.25
dev ncB  n 17    1    4  outp  vcn   gb    ;# xm8: 4 fingers of 4.25
# ota: output chopper ch3
dev s1   p 4     0.15 1  ca    qb    fa    ;# xs1: top, straight
dev s2   p 4     0.15 1  cb    qb    fb    ;# xs2: top, straight
dev s3   p 4     0.15 1  cb    q     fa    ;# xs3: top, crossed
dev s4   p 4     0.15 1  ca    q     fb    ;# xs4: top, crossed
dev s5   n 1     0.15 1  ga    qs    sa    ;# xs5: bottom, straight
dev s6   n 1     0.15 1  gb    qs    sb    ;# xs6: bottom, straight
dev s7   n 1     0.15 1  gb    qc    sa    ;# xs7: bottom, crossed
dev s8   n 1     0.15 1  ga    qc    sb    ;# xs8: bottom, crossed
# ota: bias from ibo and cascode gates
dev pb0  p 8     1.5  4  ibo   ibo   vdd   ;# xmb0: ibo diode, 4 units 2/1.5
dev pb1  p 2     1.5  1  nb    ibo   vdd   ;# xmb1: one unit into the nmos master
dev pb2  p 2     1.5  1  vcn   ibo   vdd   ;# xmb2: one unit into the vcn stack
dev pb9  p 2     1.5  1  ns    ibo   vdd   ;# xmb9: one unit into the sink master
dev pb11 p 2     1.5  1  vbc   ibo   vdd   ;# xmb11: one unit into the level-shift diode
dev nb12 n 0.42  4    1  vbc   vbc   tail  ;# xmb12: level-shift diode onto the tail
dev nb6  n 2.5   1.25 1  nb    nb    vss   ;# xmb6: tail master, one unit
dev pb4  p 2     1.5  1  vcp   ibo   vdd   ;# xmb4: one unit into the vcp resistor
dev nb5  n 3.5   1    1  vcn   vcn   xn    ;# xmb5: vcn cascode device
dev nb7  n 0.42  7    1  xn    vcn   vss   ;# xmb7: vcn triode foot
# ota: power-down clamps
dev e1   p 0.42  0.5  1  ibo   en    vdd   ;# xe1: gate clamp
dev e3   n 0.42  0.5  1  nb    enb   vss   ;# xe3: gate clamp
dev e4   n 0.42  0.5  1  vcn   enb   vss   ;# xe4: gate clamp
dev e7   n 0.42  0.5  1  ns    enb   vss   ;# xe7: gate clamp
dev e8   n 0.42  0.5  1  vbc   enb   vss   ;# xe8: gate clamp
dev e5   n 1     0.5  1  outp  enb   vss   ;# xe5: output pull-down
dev e6   n 1     0.5  1  outn  enb   vss   ;# xe6: output pull-down
# core: local inverters
dev i1   n 0.42  0.5  1  enb   en    vss   ;# xi1
dev i2   p 0.84  0.5  1  enb   en    vdd   ;# xi2
# core: ch3 phase latch, set by phi1 and reset by phi2, and its inverters
dev l1   n 0.42  0.5  1  q     phi2  vss   ;# xl1: reset
dev l2   n 0.42  0.5  1  q     qb    vss   ;# xl2: hold
dev l3   p 1.68  0.5  1  ql    phi2  vdd   ;# xl3: series pair
dev l4   p 1.68  0.5  1  q     qb    ql    ;# xl4: series pair
dev l5   n 0.42  0.5  1  qb    phi1  vss   ;# xl5: set
dev l6   n 0.42  0.5  1  qb    q     vss   ;# xl6: hold
dev l7   p 1.68  0.5  1  qbl   phi1  vdd   ;# xl7: series pair
dev l8   p 1.68  0.5  1  qb    q     qbl   ;# xl8: series pair
dev l9   n 0.42  0.5  1  qb    enb   vss   ;# xl9: clear to phase 1 while en is low
dev i3   n 0.42  0.5  1  qc    q     vss   ;# xi3: qc from q
dev i4   p 0.84  0.5  1  qc    q     vdd   ;# xi4
dev i5   n 0.42  0.5  1  qs    qb    vss   ;# xi5: qs from qb
dev i6   p 0.84  0.5  1  qs    qb    vdd   ;# xi6
# cmfb
dev pc0  p 8     1.5  4  ibc   ibc   vdd   ;# xmc0: ibc diode, 4 units 2/1.5
dev pc1  p 2     1.5  1  nc    ibc   vdd   ;# xmc1: one unit into the tail master
dev nc2  n 2.5   1.25 1  nc    nc    vss   ;# xmc2: tail master
dev ma1  n 40    0.5  8  vdd   outp  sa1   ;# xma1: 8 fingers of 5
dev ma2  n 40    0.5  8  cmfb  vcm   sa2   ;# xma2: 8 fingers of 5
dev mb1  n 40    0.5  8  vdd   outn  sb1   ;# xmb1: 8 fingers of 5
dev mb2  n 40    0.5  8  cmfb  vcm   sb2   ;# xmb2: 8 fingers of 5
dev ma3  n 2.5   1.25 1  sa1   nc    vss   ;# xma3: split tail unit
dev ma4  n 2.5   1.25 1  sa2   nc    vss   ;# xma4: split tail unit
dev mb3  n 2.5   1.25 1  sb1   nc    vss   ;# xmb3: split tail unit
dev mb4  n 2.5   1.25 1  sb2   nc    vss   ;# xmb4: split tail unit
dev md   p 4     1.5  2  cmfb  cmfb  vdd   ;# xmd: output diode, 2 units 2/1.5
dev ce1  p 0.42  0.5  1  ibc   en    vdd   ;# xe1: gate clamp
dev ce2  p 0.42  0.5  1  cmfb  en    vdd   ;# xe2: gate clamp
dev ce3  n 0.42  0.5  1  nc    enb   vss   ;# xe3: gate clamp
res ra1  0.35  50  3  sa1  ra              ;# xra1: 150 um as 3 straight segments
res ra2  0.35  50  3  ra   sa2             ;# xra2: 150 um as 3 straight segments
res rb1  0.35  50  3  sb1  rb              ;# xrb1: 150 um as 3 straight segments
res rb2  0.35  50  3  rb   sb2             ;# xrb2: 150 um as 3 straight segments
res rcp  0.35  50  5  vcp  vss             ;# xrcp: 250 um as 5 straight segments

# ports of reapia_core in the schematic's order
set PORTS {vdd vss vgp vgn outp outn vcm phi1 phi2 ibo ibc en}
# input nets: metal3 columns with a free slot either side
set QUIET {vgp vgn}
# pairs whose metal2 tracks lie between two rail tracks
set SHIELDED {{vgp vgn} {fa fb} {da db}}
# nets drawn as mirror pairs (metal3 columns placed symmetrically)
set PAIRS {{vgp vgn} {da db} {fa fb} {ca cb} {outn outp} {ga gb} {sa sb} {phi2 phi1}
           {q qb} {qc qs} {ql qbl} {sa1 sb1} {sa2 sb2} {ra rb}}

# ---- floorplan: rows, bottom to top, in two stacks --------------------------
# row STACK NAME PATTERN
#   a device name places one finger (name*k places k), d a dummy that shares
#   the neighbouring diffusion, dv a dummy on its own diffusion, t a tap,
#   | a break in the diffusion
set ROWS {}
proc row {stack name pattern} { lappend ::ROWS [list $stack $name $pattern] }

# left stack: the signal path
row L sink1  {t dv | skA | skB t skB | skA | dv t}   ;# 3x4 grid, centroids equal; middle tap (LU.2)
row L sink2  {t dv | skA | sk0 | skB | dv  | dv t}
row L sink3  {t dv | skB | skA | skB | skA | dv t}
row L ch3n   {t dv i3 l2 l1 t d s5 s8 d | d s6 s7 d t l5 l6 i5 l9 t}  ;# mirrored halves, latch q side left, qb side right; dv mirrors the clear l9
row L ncas   {t d ncA*2 ncB*4 ncA*2 d t}              ;# ABBA
row L pcas   {t d pcA*2 pcB*4 pcA*2 d t}              ;# ABBA
row L ch3p   {t i4 l3 l4 t d s1 s4 d | d s2 s3 d t l8 l7 i6 t}  ;# mirrored halves, as ch3n
row L src1   {t d psA*2 psB*4 psA*2 d t d psA*2 psB*4 psA*2 d t}  ;# ABBA ABBA
row L src2   {t d psB*2 psA*4 psB*2 d t d psB*2 psA*4 psB*2 d t}  ;# BAAB BAAB
row L src3   {t d psB*2 psA*4 psB*2 d t d psB*2 psA*4 psB*2 d t}
row L src4   {t d psA*2 psB*4 psA*2 d t d psA*2 psB*4 psA*2 d t}
row L tail1  {t tl*25 t}
row L tail2  {t tl*25 t}
row L in1    {t d inA*2 inB*4 inA*4 inB*4 inA*4 inB*4 inA*2 d t}  ;# ABBA x3
row L in2    {t d inB*2 inA*4 inB*4 inA*4 inB*4 inA*4 inB*2 d t}  ;# BAAB x3
row L icas   {t d icA*2 icB*4 icA*4 icB*4 icA*2 d t}              ;# ABBA x2
# right stack: cmfb and bias, beside the signal path
row R nbias  {t ma3 ma4 mb3 mb4 nc2 nb6 t}
row R nsmall {t e3 e4 e7 e8 i1 ce3 nb7 | nb5 | nb12 | e5 e6 t}
row R sense  {t ma2*4 ma1*8 mb1*8 ma2*4 | mb2*8 t}
row R res    {t ra1 rb1 ra1 rb1 ra1 rb1 ra2 rb2 ra2 rb2 ra2 rb2 rcp*5 t}
row R psmall {t e1 ce1 ce2 | i2 t}
row R pbias  {t pb1 pb0*4 pb2 | pb9 pb11 pb4 t pc0*4 pc1 | md*2 t}

# ---- drawing rules (um) ------------------------------------------------------
set GRID   0.005
set TRK    0.5     ;# metal2 track pitch
set EDGE   0.35    ;# band edge to the outer track centre
set PADGAP 0.3     ;# top track centre to the poly contact
set PC2D   0.47    ;# poly contact bottom to diffusion (contact to pdiff 0.235)
set SD2T   0.5     ;# diffusion top to the first source/drain track
set GAP    0.3     ;# diffusion to diffusion or tap (difftap.3 0.27)
set TAPW   0.41    ;# tap column: contact and 0.12 of tap around it
set RESP   1.6     ;# resistor segment pitch
set COLP   0.7     ;# metal3 column pitch (0.34 wide, 0.3 apart)
set STKGAP 3.0     ;# space between the two stacks
set WELL   0.25    ;# nwell around pdiff and ntap

proc ongrid {v} { expr {round($v / $::GRID) * $::GRID} }
proc sdw {l} {
    # source/drain strip: contact, 0.06 to each gate, poly pads 0.21 apart
    set w [expr {max(0.29, 0.48 - $l)}]
    expr {ceil($w * 100 - 1e-6) / 100.0}
}
proc rail {type} { expr {$type eq "n" ? "vss" : "vdd"} }

# ---- magic helpers -----------------------------------------------------------
proc P {layer x1 y1 x2 y2} {
    set s [expr {1.0 / $::GRID}]
    box values [expr {round($x1*$s)}] [expr {round($y1*$s)}] \
               [expr {round($x2*$s)}] [expr {round($y2*$s)}]
    paint $layer
}
proc via1 {x y} { P via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc via2 {x y} { P via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }

# ---- row builder: units, diffusion sharing, x positions ----------------------
# expands a pattern into units: {kind name w l d g s}
proc row_units {type pattern} {
    global DEV RES
    set units {}
    foreach tok $pattern {
        set k 1
        if {[regexp {^(.+)\*([0-9]+)$} $tok -> tok k]} {}
        for {set i 0} {$i < $k} {incr i} {
            switch -- $tok {
                t  { lappend units [list tap t 0 0 [rail $type] "" ""] }
                |  { lappend units [list brk | 0 0 "" "" ""] }
                d  { lappend units [list dum d 0 0 "" [rail $type] ""] }
                dv { lappend units [list dv dv 0 0 [rail $type] [rail $type] [rail $type]] }
                default {
                    if {[info exists RES($tok)]} {
                        set r $RES($tok)
                        set seg [dict get $r placed]
                        set n [dict get $r n]
                        if {$seg >= $n} { error "res $tok: more than $n segments placed" }
                        dict set RES($tok) placed [expr {$seg + 1}]
                        # segment nets: from, inner nodes, to
                        set a [expr {$seg == 0 ? [dict get $r from] : "${tok}_$seg"}]
                        set b [expr {$seg == $n-1 ? [dict get $r to] : "${tok}_[expr {$seg+1}]"}]
                        # alternate ends so that joined heads face the same side
                        if {$seg % 2} { set tmp $a; set a $b; set b $tmp }
                        lappend units [list res $tok [dict get $r w] [dict get $r l] $b "" $a]
                        continue
                    }
                    if {![info exists DEV($tok)]} { error "unknown device $tok" }
                    set d $DEV($tok)
                    if {[dict get $d type] ne $type} { error "$tok is not $type" }
                    dict incr DEV($tok) placed
                    set wf [ongrid [expr {[dict get $d w] / double([dict get $d n])}]]
                    lappend units [list mos $tok $wf [dict get $d l] \
                        [dict get $d d] [dict get $d g] [dict get $d s]]
                }
            }
        }
    }
    # dummies take the size of the nearest device
    set n [llength $units]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $units $i]
        if {[lindex $u 0] ni {dum dv}} continue
        for {set k 1} {$k < $n} {incr k} {
            foreach j [list [expr {$i+$k}] [expr {$i-$k}]] {
                if {$j < 0 || $j >= $n} continue
                set v [lindex $units $j]
                if {[lindex $v 0] eq "mos"} {
                    lset units $i 2 [lindex $v 2]; lset units $i 3 [lindex $v 3]
                    break
                }
            }
            if {[lindex $units $i 2] != 0} break
        }
    }
    return $units
}

# orients the devices of a run of equal width so that neighbours share a
# source/drain strip wherever they can (fewest breaks), then returns the
# segments: each {strips fingers}, strips = nets, fingers = {name l gate}
proc segments {run} {
    set m [llength $run]
    # cost and back-pointers for orientation 0 (source left) and 1
    set cost {}
    set back {}
    for {set i 0} {$i < $m} {incr i} {
        lassign [lindex $run $i] kind name w l d g s
        set ends [list [list $s $d] [list $d $s]]
        set c {}; set b {}
        foreach o {0 1} {
            if {$i == 0} { lappend c 0; lappend b -1; continue }
            lassign [lindex $run [expr {$i-1}]] pk pn pw pl pd pg ps
            set pends [list [list $ps $pd] [list $pd $ps]]
            set best 1e9; set bo 0
            foreach po {0 1} {
                set right [lindex $pends $po 1]
                set left [lindex $ends $o 0]
                set v [expr {[lindex $cost end $po] + ($right eq $left ? 0 : 1)}]
                if {$v < $best} { set best $v; set bo $po }
            }
            lappend c $best; lappend b $bo
        }
        lappend cost $c; lappend back $b
    }
    # back-track
    set last [lindex $cost end]
    set o [expr {[lindex $last 1] < [lindex $last 0] ? 1 : 0}]
    set ors {}
    for {set i [expr {$m-1}]} {$i >= 0} {incr i -1} {
        set ors [linsert $ors 0 $o]
        set o [lindex $back $i $o]
    }
    # build segments
    set segs {}
    set strips {}; set fingers {}
    for {set i 0} {$i < $m} {incr i} {
        lassign [lindex $run $i] kind name w l d g s
        set o [lindex $ors $i]
        set left [expr {$o ? $d : $s}]
        set right [expr {$o ? $s : $d}]
        if {[llength $strips] && [lindex $strips end] ne $left} {
            lappend segs [list $strips $fingers]
            set strips {}; set fingers {}
        }
        if {![llength $strips]} { lappend strips $left }
        lappend fingers [list $name $l $g]
        lappend strips $right
    }
    if {[llength $strips]} { lappend segs [list $strips $fingers] }
    return $segs
}

# lays a row out in x; returns a dict with the shapes and terminals
#   diffs: {x1 x2 w strip_xs gates}, gates: {x l}; taps: {x1 x2};
#   ress: {x name l}; terms: {side net x}, side g (below) or s (above)
proc build_row {type pattern} {
    global GAP TAPW RESP
    set units [row_units $type $pattern]
    # runs of devices of one width, with the dummies at their ends
    set items {}
    set run {}; set lead ""; set trail ""
    set flush {
        if {[llength $run]} { lappend items [list run $run $lead $trail] } \
        elseif {$lead ne ""} { lappend items [list run [list [list mos dummy 0 0 [rail $type] $lead [rail $type]]] "" ""] }
        set run {}; set lead ""; set trail ""
    }
    foreach u $units {
        set kind [lindex $u 0]
        switch -- $kind {
            mos {
                if {[llength $run] && ($trail ne "" || [lindex $run end 2] != [lindex $u 2])} { eval $flush }
                lappend run $u
            }
            dum {
                if {[llength $run]} { set trail [lindex $u 5] } else { set lead [lindex $u 5] }
            }
            dv {
                eval $flush
                set r [rail $type]
                lappend items [list run [list [list mos dummy [lindex $u 2] [lindex $u 3] $r $r $r]] "" ""]
            }
            default { eval $flush; lappend items [list $kind $u] }
        }
    }
    eval $flush
    # x placement
    set x 0.0
    set diffs {}; set taps {}; set ress {}; set terms {}
    set wmax 0.0
    set started 0
    foreach it $items {
        set kind [lindex $it 0]
        if {$kind eq "brk"} continue
        if {$started} { set x [expr {$x + $GAP}] }
        set started 1
        if {$kind eq "tap"} {
            lappend taps [list $x [expr {$x + $TAPW}]]
            lappend terms [list s [rail $type] [expr {$x + $TAPW/2.0}]]
            set x [expr {$x + $TAPW}]
            continue
        }
        if {$kind eq "res"} {
            lassign [lindex $it 1] k name w l top g bot
            set xc [expr {$x + $RESP/2.0}]
            lappend ress [list $xc $name $l]
            lappend terms [list s $top $xc] [list g $bot $xc]
            set x [expr {$x + $RESP}]
            continue
        }
        lassign $it k run lead trail
        set segs [segments $run]
        set w [lindex $run 0 2]
        set wmax [expr {max($wmax, $w)}]
        set ns [llength $segs]
        # a dummy at an end of the run shares the end strip when that strip is
        # the rail, and stands on its own diffusion otherwise: every dummy has
        # all its terminals on the rail
        set r [rail $type]
        if {$lead ne ""} {
            lassign [lindex $segs 0] strips fingers
            set l [lindex $fingers 0 1]
            if {[lindex $strips 0] eq $r} {
                lset segs 0 [list [linsert $strips 0 $r] [linsert $fingers 0 [list dummy $l $r]]]
            } else {
                set segs [linsert $segs 0 [list [list $r $r] [list [list dummy $l $r]]]]
            }
        }
        if {$trail ne ""} {
            lassign [lindex $segs end] strips fingers
            set l [lindex $fingers end 1]
            if {[lindex $strips end] eq $r} {
                lset segs end [list [concat $strips $r] [concat $fingers [list [list dummy $l $r]]]]
            } else {
                lappend segs [list [list $r $r] [list [list dummy $l $r]]]
            }
        }
        set ns [llength $segs]
        for {set si 0} {$si < $ns} {incr si} {
            lassign [lindex $segs $si] strips fingers
            if {$si > 0} { set x [expr {$x + $GAP}] }
            set x1 $x
            set xs {}; set xg {}
            set nf [llength $fingers]
            for {set k 0} {$k <= $nf} {incr k} {
                set ll [expr {$k > 0 ? [lindex $fingers [expr {$k-1}] 1] : [lindex $fingers $k 1]}]
                set lr [expr {$k < $nf ? [lindex $fingers $k 1] : $ll}]
                set sw [expr {max([sdw $ll], [sdw $lr])}]
                set xc [ongrid [expr {$x + $sw/2.0}]]
                lappend xs $xc
                lappend terms [list s [lindex $strips $k] $xc]
                set x [ongrid [expr {$x + $sw}]]
                if {$k < $nf} {
                    set l [lindex $fingers $k 1]
                    set xc [ongrid [expr {$x + $l/2.0}]]
                    lappend xg [list $xc $l]
                    lappend terms [list g [lindex $fingers $k 2] $xc]
                    set x [ongrid [expr {$x + $l}]]
                }
            }
            lappend diffs [list $x1 $x $w $xs $xg]
        }
    }
    return [dict create type $type width $x wmax $wmax diffs $diffs taps $taps \
        ress $ress terms $terms]
}

# ---- assembly: rows, columns, tracks, heights ---------------------------------
proc row_type {pattern} {
    foreach tok $pattern {
        regsub {\*[0-9]+$} $tok {} tok
        if {[info exists ::DEV($tok)]} { return [dict get $::DEV($tok) type] }
    }
    return n
}

set NR 0
foreach r $ROWS {
    lassign $r stack name pattern
    set g [build_row [row_type $pattern] $pattern]
    dict set g stack $stack
    dict set g name $name
    set ROW($NR) $g
    incr NR
}
# every unit of the table drawn exactly once
foreach name [array names DEV] {
    set d $DEV($name)
    if {[dict get $d placed] != [dict get $d n]} {
        error "$name: [dict get $d placed] fingers placed, table has [dict get $d n]"
    }
}
foreach name [array names RES] {
    set d $RES($name)
    if {[dict get $d placed] != [dict get $d n]} { error "$name: segments placed" }
}

# stacks: width, x origin, row order; rows centred in their stack
set STACKS {L R}
set x0 0.0
foreach s $STACKS {
    set SW($s) 0.0
    set SROWS($s) {}
    for {set i 0} {$i < $NR} {incr i} {
        if {[dict get $ROW($i) stack] ne $s} continue
        lappend SROWS($s) $i
        set SW($s) [expr {max($SW($s), [dict get $ROW($i) width])}]
    }
    set SW($s) [ongrid [expr {$SW($s) + 1.0}]]
    set SX($s) $x0
    foreach i $SROWS($s) {
        dict set ROW($i) xoff [ongrid [expr {$x0 + ($SW($s) - [dict get $ROW($i) width]) / 2.0}]]
    }
    set x0 [expr {$x0 + $SW($s) + $STKGAP}]
}

# nets: which rows and sides of each stack use them
foreach s $STACKS {
    set k 0
    foreach i $SROWS($s) {
        foreach t [dict get $ROW($i) terms] {
            lassign $t side net x
            set USE($s,$net) 1
            set key $i,$side,$net
            lappend TX($key) [expr {$x + [dict get $ROW($i) xoff]}]
            if {![info exists SIDES($s,$net)] || $key ni $SIDES($s,$net)} {
                lappend SIDES($s,$net) $key
                lappend RIDX($s,$net) $k
            }
        }
        incr k
    }
}
set CROSS {}
foreach key [array names USE L,*] {
    set net [string range $key 2 end]
    if {[info exists USE(R,$net)]} { lappend CROSS $net }
}
set CROSS [lsort $CROSS]

# metal3 columns: a slot each, no two nets of one slot within a row of another
proc slot_free {s j lo hi} {
    global OCC
    if {![info exists OCC($s,$j)]} { return 1 }
    foreach iv $OCC($s,$j) {
        lassign $iv a b
        if {!($b + 1 < $lo || $hi + 1 < $a)} { return 0 }
    }
    return 1
}
foreach s $STACKS {
    set nslot [expr {int(($SW($s) - 0.8) / $COLP) + 1}]
    set top [expr {[llength $SROWS($s)] + 1}]
    set want {}
    foreach key [array names USE $s,*] {
        set net [string range $key 2 end]
        set port [expr {$net in $PORTS}]
        set cross [expr {$net in $CROSS}]
        if {!$port && !$cross && [llength $SIDES($s,$net)] < 2} continue
        set lo [tcl::mathfunc::min {*}$RIDX($s,$net)]
        set hi [tcl::mathfunc::max {*}$RIDX($s,$net)]
        if {$port || $cross} { set hi $top }
        set IV($s,$net) [list $lo $hi]
        lappend want $net
    }
    # mirror pairs first, nearest the middle
    foreach pair $PAIRS {
        lassign $pair a b
        if {$a ni $want || $b ni $want} continue
        for {set j [expr {($nslot - 1) / 2}]} {$j >= 0} {incr j -1} {
            set jj [expr {$nslot - 1 - $j}]
            if {$j == $jj} continue
            if {![slot_free $s $j {*}$IV($s,$a)] || ![slot_free $s $jj {*}$IV($s,$b)]} continue
            if {$a in $QUIET && !([slot_free $s [expr {$j-1}] {*}$IV($s,$a)] && \
                    [slot_free $s [expr {$j+1}] {*}$IV($s,$a)] && [slot_free $s [expr {$jj-1}] {*}$IV($s,$b)] && \
                    [slot_free $s [expr {$jj+1}] {*}$IV($s,$b)])} continue
            lappend OCC($s,$j) $IV($s,$a); set COL($s,$a) $j
            lappend OCC($s,$jj) $IV($s,$b); set COL($s,$b) $jj
            if {$a in $QUIET} {
                foreach k [list [expr {$j-1}] [expr {$j+1}] [expr {$jj-1}] [expr {$jj+1}]] {
                    lappend OCC($s,$k) $IV($s,$a)
                }
            }
            break
        }
    }
    foreach net [lsort $want] {
        if {[info exists COL($s,$net)]} continue
        for {set j 0} {$j < $nslot} {incr j} {
            if {[slot_free $s $j {*}$IV($s,$net)]} {
                lappend OCC($s,$j) $IV($s,$net); set COL($s,$net) $j
                break
            }
        }
        if {![info exists COL($s,$net)]} { error "stack $s: no metal3 slot for $net" }
    }
    foreach net $want {
        set COLX($s,$net) [ongrid [expr {$SX($s) + 0.4 + $COLP * $COL($s,$net)}]]
    }
}

# tracks: each net of a row side on one metal2 track, packed left to right;
# the two nets of a mirror pair take neighbouring tracks of equal length
foreach s $STACKS {
    foreach i $SROWS($s) {
        foreach side {g s} {
            set ivs {}
            foreach key [array names TX $i,$side,*] {
                set net [lindex [split $key ,] 2]
                set xs $TX($key)
                if {[info exists COLX($s,$net)]} { lappend xs $COLX($s,$net) }
                set IVX($net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
                                    [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
                lappend ivs $net
            }
            set items {}
            set r [rail [dict get $ROW($i) type]]
            foreach pair $PAIRS {
                lassign $pair a b
                if {$a ni $ivs || $b ni $ivs} continue
                set ivs [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $ivs $a] $b]
                set lo [expr {min([lindex $IVX($a) 0], [lindex $IVX($b) 0])}]
                set hi [expr {max([lindex $IVX($a) 1], [lindex $IVX($b) 1])}]
                # a shielded pair lies between two rail tracks, reaching the rail's column
                if {$pair in $SHIELDED} {
                    set lo [expr {min($lo, $COLX($s,$r) - 0.25)}]
                    set hi [expr {max($hi, $COLX($s,$r) + 0.25)}]
                    set pair [list @$r $a $b @$r]
                }
                lappend items [list $lo $hi $pair]
            }
            foreach net $ivs { lappend items [concat $IVX($net) [list [list $net]]] }
            set levels {}
            foreach it [lsort -real -index 0 $items] {
                lassign $it a b nets
                set k 0
                while 1 {
                    set ok 1
                    for {set j $k} {$j < $k + [llength $nets]} {incr j} {
                        if {$j < [llength $levels] && [lindex $levels $j] + 0.4 > $a} { set ok 0 }
                    }
                    if {$ok} break
                    incr k
                }
                set j $k
                foreach net $nets {
                    while {[llength $levels] <= $j} { lappend levels -1e9 }
                    lset levels $j $b
                    if {[string index $net 0] eq "@"} {
                        lappend SHIELD($i,$side) [list $j $a $b]
                    } else {
                        set LV($i,$side,$net) [list $j $a $b]
                    }
                    incr j
                }
            }
            # the rail's track outermost: it shields the next row's tracks
            set r [rail [dict get $ROW($i) type]]
            if {[info exists LV($i,$side,$r)]} {
                set lr [lindex $LV($i,$side,$r) 0]
                set last [expr {[llength $levels] - 1}]
                foreach key [array names LV $i,$side,*] {
                    set lv [lindex $LV($key) 0]
                    if {$lv == $lr} { lset LV($key) 0 $last } elseif {$lv > $lr} { lset LV($key) 0 [expr {$lv - 1}] }
                }
                if {[info exists SHIELD($i,$side)]} {
                    set sh {}
                    foreach t $SHIELD($i,$side) {
                        set lv [lindex $t 0]
                        if {$lv > $lr} { lset t 0 [expr {$lv - 1}] }
                        lappend sh $t
                    }
                    set SHIELD($i,$side) $sh
                }
            }
            dict set ROW($i) n$side [llength $levels]
            array unset IVX
        }
    }
}

# heights: bands stacked from y = 0; a resistor segment is HRES tall
set HRES [expr {[dict get $RES(ra1) l] + 4.16}]
set YTOP 0.0
foreach s $STACKS {
    set y 0.0
    foreach i $SROWS($s) {
        set ng [dict get $ROW($i) ng]
        set ns [dict get $ROW($i) ns]
        set gtop [expr {$y + $EDGE + $TRK * max($ng - 1, 0)}]
        if {[llength [dict get $ROW($i) ress]]} {
            set yd [ongrid [expr {$gtop + 0.6}]]
            set h $HRES
        } else {
            set ypc [ongrid [expr {$gtop + $PADGAP}]]
            dict set ROW($i) ypc $ypc
            set yd [ongrid [expr {$ypc + $PC2D}]]
            set h [dict get $ROW($i) wmax]
        }
        dict set ROW($i) yd $yd
        dict set ROW($i) h $h
        # track centres: gate side downwards from gtop, source/drain side upwards
        for {set k 0} {$k < $ng} {incr k} { dict set ROW($i) yg$k [ongrid [expr {$gtop - $TRK * $k}]] }
        for {set k 0} {$k < $ns} {incr k} { dict set ROW($i) ys$k [ongrid [expr {$yd + $h + $SD2T + $TRK * $k}]] }
        set y [ongrid [expr {$yd + $h + $SD2T + $TRK * max($ns - 1, 0) + $EDGE}]]
    }
    set YTOP [expr {max($YTOP, $y)}]
}
# channel on top: one track a net shared by the stacks
set k 0
foreach net $CROSS {
    set YCH($net) [ongrid [expr {$YTOP + $EDGE + $TRK * $k}]]
    incr k
}
set YEND [ongrid [expr {$YTOP + $EDGE + $TRK * max($k - 1, 0) + $EDGE + 0.8}]]

# ---- drawing -------------------------------------------------------------------
drc off
snap internal
file mkdir build/layout
cd build/layout
load reapia_core -force
box values 0 0 0 0

proc track_y {i side net} {
    global ROW LV
    dict get $ROW($i) y$side[lindex $LV($i,$side,$net) 0]
}

set RESCELL ""
foreach s $STACKS {
    foreach i $SROWS($s) {
        set r $ROW($i)
        set type [dict get $r type]
        set xo [dict get $r xoff]
        set yd [dict get $r yd]
        set h [dict get $r h]
        set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
        set dcon [expr {$type eq "n" ? "ndc" : "pdc"}]
        set tap  [expr {$type eq "n" ? "psd" : "nsd"}]
        set tcon [expr {$type eq "n" ? "psc" : "nsc"}]
        set xmin 1e9; set xmax -1e9
        # device strips: diffusion, contacts, gates with their poly contacts
        foreach df [dict get $r diffs] {
            lassign $df x1 x2 w xs gates
            set x1 [expr {$x1 + $xo}]; set x2 [expr {$x2 + $xo}]
            set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}]
            P $diff $x1 $yd $x2 [expr {$yd + $w}]
            foreach xc $xs {
                set xc [expr {$xc + $xo}]
                P $dcon [expr {$xc-0.085}] [expr {$yd+0.06}] [expr {$xc+0.085}] [expr {$yd+$w-0.06}]
                P li    [expr {$xc-0.085}] [expr {$yd-0.02}] [expr {$xc+0.085}] [expr {$yd+$w+0.02}]
                P mcon  [expr {$xc-0.085}] [expr {$yd+0.06}] [expr {$xc+0.085}] [expr {$yd+$w-0.06}]
            }
            set ypc [dict get $r ypc]
            foreach gt $gates {
                lassign $gt xc l
                set xc [expr {$xc + $xo}]
                P poly [expr {$xc-$l/2.0}] $ypc [expr {$xc+$l/2.0}] [expr {$yd+$w+0.13}]
                P poly [expr {$xc-0.135}] [expr {$ypc-0.08}] [expr {$xc+0.135}] [expr {$ypc+0.25}]
                P pc   [expr {$xc-0.085}] $ypc [expr {$xc+0.085}] [expr {$ypc+0.17}]
                P li   [expr {$xc-0.085}] [expr {$ypc-0.08}] [expr {$xc+0.085}] [expr {$ypc+0.25}]
                P mcon [expr {$xc-0.085}] $ypc [expr {$xc+0.085}] [expr {$ypc+0.17}]
                P m1   [expr {$xc-0.13}] [expr {$ypc-0.06}] [expr {$xc+0.13}] [expr {$ypc+0.23}]
            }
        }
        # taps; in a resistor row they sit near the top heads
        set ty $yd; set th $h
        if {[llength [dict get $r ress]]} { set ty [expr {$yd + $h - 2.2}]; set th 2.0 }
        foreach tp [dict get $r taps] {
            lassign $tp x1 x2
            set x1 [expr {$x1 + $xo}]; set x2 [expr {$x2 + $xo}]
            set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}]
            P $tap  $x1 $ty $x2 [expr {$ty+$th}]
            P $tcon [expr {$x1+0.12}] [expr {$ty+0.12}] [expr {$x2-0.12}] [expr {$ty+$th-0.12}]
            P li    [expr {$x1+0.12}] [expr {$ty+0.04}] [expr {$x2-0.12}] [expr {$ty+$th-0.04}]
            P mcon  [expr {$x1+0.12}] [expr {$ty+0.12}] [expr {$x2-0.12}] [expr {$ty+$th-0.12}]
        }
        # resistor segments: the kit's own cell
        foreach rs [dict get $r ress] {
            lassign $rs xc name l
            box values [expr {round(($xc + $xo - 0.175) / $GRID)}] [expr {round($yd / $GRID)}] \
                [expr {round(($xc + $xo - 0.175) / $GRID)}] [expr {round($yd / $GRID)}]
            if {$RESCELL eq ""} {
                magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr_${i}_$xc \
                    w [dict get $RES($name) w] l $l guard 0
                select cell xr_${i}_$xc
                set RESCELL [cellname list self]
                set RESCELL [lindex [instance list celldef] 0]
                select clear
            } else {
                getcell $RESCELL
            }
        }
        if {$type eq "p"} {
            P nwell [expr {$xmin-$WELL}] [expr {$yd-$WELL}] [expr {$xmax+$WELL}] [expr {$yd+$h+$WELL}]
        }
        # metal1 stubs from every terminal to its track, via1 on the track
        foreach t [dict get $r terms] {
            lassign $t side net x
            set x [expr {$x + $xo}]
            set yt [track_y $i $side $net]
            if {$side eq "s"} {
                set yb $yd
                if {[llength [dict get $r ress]]} {
                    set yb [expr {$yd + $h - 1.2}]
                    if {$net eq "vss"} { set yb [expr {$ty + 0.06}] }
                } elseif {[lsearch -exact -index 0 [dict get $r taps] [expr {$x - $xo - $TAPW/2.0}]] >= 0} {
                    set yb [expr {$yd + 0.06}]
                }
                P m1 [expr {$x-0.13}] $yb [expr {$x+0.13}] [expr {$yt+0.16}]
            } else {
                set ye [expr {[llength [dict get $r ress]] ? $yd + 1.2 : [dict get $r ypc] + 0.23}]
                P m1 [expr {$x-0.13}] [expr {$yt-0.16}] [expr {$x+0.13}] $ye
            }
            via1 $x $yt
        }
        # metal2 tracks
        foreach key [array names LV $i,*] {
            lassign [split $key ,] ii side net
            lassign $LV($key) lv a b
            set yt [dict get $r y$side$lv]
            P m2 $a [expr {$yt-0.15}] $b [expr {$yt+0.15}]
        }
    }
}

# shield tracks, tied to the rail's column
foreach key [array names SHIELD] {
    lassign [split $key ,] i side
    set s [dict get $ROW($i) stack]
    set r [rail [dict get $ROW($i) type]]
    foreach t $SHIELD($key) {
        lassign $t lv a b
        set yt [dict get $ROW($i) y$side$lv]
        P m2 $a [expr {$yt-0.15}] $b [expr {$yt+0.15}]
        via2 $COLX($s,$r) $yt
        lappend SHY($s,$r) $yt
    }
}

# metal3 columns with via2 on every track of their net, up to the channel
foreach key [array names COLX] {
    lassign [split $key ,] s net
    set x $COLX($key)
    set ys {}
    foreach side_key $SIDES($s,$net) {
        lassign [split $side_key ,] i side
        lappend ys [track_y $i $side $net]
    }
    if {[info exists YCH($net)]} { lappend ys $YCH($net) }
    set yall $ys
    if {[info exists SHY($s,$net)]} { set yall [concat $ys $SHY($s,$net)] }
    set lo [tcl::mathfunc::min {*}$yall]
    set hi [tcl::mathfunc::max {*}$yall]
    if {$net in $PORTS && $net in $CROSS} { set hi $YEND }
    if {$hi - $lo < 0.5} { set hi [expr {$lo + 0.5}] }
    set COLTOP($s,$net) $hi
    P m3 [expr {$x-0.17}] [expr {$lo-0.17}] [expr {$x+0.17}] [expr {$hi+0.17}]
    foreach y $ys { via2 $x $y }
}
# channel tracks
foreach net $CROSS {
    set xs {}
    foreach s $STACKS { if {[info exists COLX($s,$net)]} { lappend xs $COLX($s,$net) } }
    P m2 [expr {[tcl::mathfunc::min {*}$xs]-0.25}] [expr {$YCH($net)-0.15}] \
         [expr {[tcl::mathfunc::max {*}$xs]+0.25}] [expr {$YCH($net)+0.15}]
}

# port labels on metal3, at the tops of their columns
set idx 1
foreach net $PORTS {
    foreach s $STACKS {
        if {![info exists COLX($s,$net)]} continue
        set x $COLX($s,$net)
        set y $COLTOP($s,$net)
        box values [expr {round(($x-0.17)/$GRID)}] [expr {round(($y-0.17)/$GRID)}] \
                   [expr {round(($x+0.17)/$GRID)}] [expr {round(($y+0.17)/$GRID)}]
        label $net FreeSans 0.3 0 0 0 c metal3
        port make $idx
        incr idx
        break
    }
}

# ---- output ----------------------------------------------------------------------
select top cell
save reapia_core
if {$RESCELL ne ""} { writeall force $RESCELL }
gds write reapia_core.gds
puts "reapia_core: [dict get [dict create w [expr {$x0 - $STKGAP}] h $YEND] w] x $YEND um"
quit -noprompt
