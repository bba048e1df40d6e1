#!/usr/bin/env tclsh
# Rules from IHP "SG13G2 Open Source Layout Rules": LU.b (section 7.2,
# Latch-up Guidelines), M1.e and M1.f (section 5.16, Metal1), M2.e to M5.f
# (section 5.17, Metal(n=2-5)) and TM2.bR (section 5.25, TopMetal2).

set usage "usage: tclsh kitrules.tcl LAYOUT \[CELL\]
LAYOUT is a .gds, a .mag or a .cif written by Magic. Exits 1 on a violation
and 2 when the layout cannot be measured."

# name, CIF layer and rules as {width run space label} in um, widths and runs
# strict; the kit gives TopMetal1 no wide-line rule
set luLimit 20.0
set metalRules {
    Metal1    MET1 {{0.3 1.0 0.22 M1.e} {10.0 10.0 0.6 M1.f}}
    Metal2    MET2 {{0.39 1.0 0.24 M2.e} {10.0 10.0 0.6 M2.f}}
    Metal3    MET3 {{0.39 1.0 0.24 M3.e} {10.0 10.0 0.6 M3.f}}
    Metal4    MET4 {{0.39 1.0 0.24 M4.e} {10.0 10.0 0.6 M4.f}}
    Metal5    MET5 {{0.39 1.0 0.24 M5.e} {10.0 10.0 0.6 M5.f}}
    TopMetal2 MET7 {{5.0 50.0 5.0 TM2.bR}}
}

proc fail {message} {
    puts stderr "kitrules: $message"
    exit 2
}

# intervals

proc interval_union {intervals} {
    set pairs {}
    foreach {low high} $intervals {
        if {$high > $low} {
            lappend pairs [list $low $high]
        }
    }
    set merged {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair low high
        if {[llength $merged] && $low <= [lindex $merged end]} {
            if {$high > [lindex $merged end]} {
                lset merged end $high
            }
        } else {
            lappend merged $low $high
        }
    }
    return $merged
}

proc interval_and {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        set low [expr {max([lindex $first $i], [lindex $second $j])}]
        set high [expr {min([lindex $first $i+1], [lindex $second $j+1])}]
        if {$high > $low} {
            lappend result $low $high
        }
        if {[lindex $first $i+1] < [lindex $second $j+1]} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return [interval_union $result]
}

proc interval_andnot {first second} {
    set result {}
    set j 0
    foreach {low high} $first {
        while {$j < [llength $second] && [lindex $second $j+1] <= $low} {
            incr j 2
        }
        set k $j
        while {$low < $high && $k < [llength $second] && [lindex $second $k] < $high} {
            if {[lindex $second $k] > $low} {
                lappend result $low [lindex $second $k]
            }
            set low [expr {max($low, [lindex $second $k+1])}]
            incr k 2
        }
        if {$high > $low} {
            lappend result $low $high
        }
    }
    return [interval_union $result]
}

# regions
#
# A region is a list of slabs {u0 u1 {v0 v1 v0 v1 ...}} sorted along u, with
# the v intervals merged, so boxes that overlap, abut or come cut into pieces
# (contact squares, Magic's tiles, several CIF layer statements) all end up as
# one set of points. Coordinates are integers in half CIF units.

proc add_slab {name u0 u1 intervals} {
    upvar 1 $name slabs
    if {![llength $intervals]} {
        return
    }
    if {[llength $slabs]} {
        lassign [lindex $slabs end] lastStart lastEnd lastIntervals
        if {$lastEnd == $u0 && $lastIntervals eq $intervals} {
            lset slabs end 1 $u1
            return
        }
    }
    lappend slabs [list $u0 $u1 $intervals]
}

proc region {boxes} {
    set kept {}
    set coordinates {}
    foreach box $boxes {
        lassign $box u0 v0 u1 v1
        if {$u1 > $u0 && $v1 > $v0} {
            lappend kept $box
            lappend coordinates $u0 $u1
        }
    }
    set coordinates [lsort -integer -unique $coordinates]
    set kept [lsort -integer -index 0 $kept]

    set slabs {}
    set active {}
    set next 0
    for {set i 0} {$i < [llength $coordinates] - 1} {incr i} {
        set u0 [lindex $coordinates $i]
        set u1 [lindex $coordinates $i+1]
        while {$next < [llength $kept] && [lindex $kept $next 0] <= $u0} {
            lappend active [lindex $kept $next]
            incr next
        }
        set active [lmap box $active {
            if {[lindex $box 2] <= $u0} continue
            set box
        }]
        set intervals {}
        foreach box $active {
            lappend intervals [lindex $box 1] [lindex $box 3]
        }
        add_slab slabs $u0 $u1 [interval_union $intervals]
    }
    return $slabs
}

# elementary slabs of several regions, as {u0 u1 {intervals intervals ...}}
proc overlay {regions} {
    set coordinates {}
    foreach slabs $regions {
        foreach slab $slabs {
            lappend coordinates [lindex $slab 0] [lindex $slab 1]
        }
    }
    set coordinates [lsort -integer -unique $coordinates]
    set pointers [lrepeat [llength $regions] 0]

    set result {}
    for {set i 0} {$i < [llength $coordinates] - 1} {incr i} {
        set u0 [lindex $coordinates $i]
        set u1 [lindex $coordinates $i+1]
        set lists {}
        set any 0
        for {set r 0} {$r < [llength $regions]} {incr r} {
            set slabs [lindex $regions $r]
            set p [lindex $pointers $r]
            while {$p < [llength $slabs] && [lindex $slabs $p 1] <= $u0} {
                incr p
            }
            lset pointers $r $p
            if {$p < [llength $slabs] && [lindex $slabs $p 0] <= $u0} {
                lappend lists [lindex $slabs $p 2]
                set any 1
            } else {
                lappend lists {}
            }
        }
        if {$any} {
            lappend result [list $u0 $u1 $lists]
        }
    }
    return $result
}

proc boolean {operation first second} {
    set slabs {}
    foreach piece [overlay [list $first $second]] {
        lassign $piece u0 u1 lists
        add_slab slabs $u0 $u1 [interval_$operation {*}$lists]
    }
    return $slabs
}

# boxes of a region; an interval that repeats in neighbouring slabs becomes one box
proc rectangles {slabs} {
    set boxes {}
    set open {}
    set lastEnd {}
    foreach slab [concat $slabs {{{} {} {}}}] {
        lassign $slab u0 u1 intervals
        set next {}
        foreach {v0 v1} $intervals {
            set key [list $v0 $v1]
            if {$lastEnd eq $u0 && [dict exists $open $key]} {
                dict set next $key [dict get $open $key]
                dict unset open $key
            } else {
                dict set next $key $u0
            }
        }
        dict for {key start} $open {
            lassign $key v0 v1
            lappend boxes [list $start $v0 $lastEnd $v1]
        }
        set open $next
        set lastEnd $u1
    }
    return $boxes
}

proc transpose {boxes} {
    lmap box $boxes {
        lassign $box u0 v0 u1 v1
        list $v0 $u0 $v1 $u1
    }
}

proc shift_intervals {slabs distance} {
    set result {}
    foreach slab $slabs {
        lassign $slab u0 u1 intervals
        set moved {}
        foreach {low high} $intervals {
            lappend moved [expr {$low - $distance}] [expr {$high + $distance}]
        }
        add_slab result $u0 $u1 [interval_union $moved]
    }
    return $result
}

# the same region with its slabs taken along v
proc turn {slabs} {
    region [transpose [rectangles $slabs]]
}

# Opening by a square, done one axis at a time: shrink the intervals, turn,
# shrink, grow, turn back, grow. A line exactly the rule width wide shrinks
# to nothing, so only parts strictly wider than the rule width are kept.
proc opening {slabs halfWidth} {
    set eroded [shift_intervals [turn [shift_intervals $slabs [expr {-$halfWidth}]]] [expr {-$halfWidth}]]
    return [shift_intervals [turn [shift_intervals $eroded $halfWidth]] $halfWidth]
}

# boxes of the connected pieces of a region that overlap a second region;
# pieces that touch only at a corner stay apart
proc pieces_touching {slabs marks} {
    set boxes {}
    set owners {}
    set firsts {}
    set starts {}
    foreach slab $slabs {
        lappend firsts [llength $boxes]
        lassign $slab u0 u1 intervals
        lappend starts $u0
        foreach {v0 v1} $intervals {
            lappend owners [llength $boxes]
            lappend boxes [list $u0 $v0 $u1 $v1]
        }
    }
    lappend firsts [llength $boxes]

    for {set k 0} {$k < [llength $slabs] - 1} {incr k} {
        if {[lindex $slabs $k 1] != [lindex $slabs $k+1 0]} {
            continue
        }
        for {set a [lindex $firsts $k]} {$a < [lindex $firsts $k+1]} {incr a} {
            for {set b [lindex $firsts $k+1]} {$b < [lindex $firsts $k+2]} {incr b} {
                set low [expr {max([lindex $boxes $a 1], [lindex $boxes $b 1])}]
                set high [expr {min([lindex $boxes $a 3], [lindex $boxes $b 3])}]
                if {$high > $low} {
                    lset owners [find_root owners $a] [find_root owners $b]
                }
            }
        }
    }

    # each overlap lies inside one box, found from its centre
    set marked [dict create]
    foreach box [rectangles [boolean and $slabs $marks]] {
        lassign $box u0 v0 u1 v1
        set k [lsearch -sorted -integer -bisect $starts $u0]
        for {set a [lindex $firsts $k]} {$a < [lindex $firsts $k+1]} {incr a} {
            if {[lindex $boxes $a 1] <= $v0 && [lindex $boxes $a 3] >= $v1} {
                dict set marked [find_root owners $a] 1
                break
            }
        }
    }

    set result {}
    for {set a 0} {$a < [llength $boxes]} {incr a} {
        if {[dict exists $marked [find_root owners $a]]} {
            lappend result [lindex $boxes $a]
        }
    }
    return $result
}

proc find_root {name index} {
    upvar 1 $name owners
    while {[lindex $owners $index] != $index} {
        set index [lindex $owners $index]
    }
    return $index
}

# layout through magic
#
# What is measured is the mask data Magic writes in its gdsii CIF style, so
# pSD, for one, is Magic's own regeneration from its device types and not the
# pSD shapes of a GDS as drawn.
proc magic_cif {layout cell workDirectory} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set; Magic needs the ihp-sg13g2 rc file under it"
    }
    set rcFile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rcFile]} {
        fail "no Magic rc file at $rcFile"
    }
    set magic [auto_execok magic]
    if {$magic eq {}} {
        fail "magic is not on PATH"
    }

    file mkdir $workDirectory
    set cifBase [file join $workDirectory flat]
    set statusFile [file join $workDirectory status.txt]
    set logFile [file join $workDirectory magic.log]
    file delete -force $cifBase.cif $statusFile

    if {[string tolower [file extension $layout]] eq ".mag"} {
        check_mag $layout
        set read [list load [file rootname $layout]]
    } else {
        set read [list gds read $layout]
    }

    # Magic reports most faults on its console and carries on, so the script
    # checks what it can itself and the log is scanned afterwards.
    set script [string map [list @READ@ $read @CELL@ [list $cell] @CIF@ [list $cifBase] \
            @STATUS@ [list $statusFile] @WORK@ [list $workDirectory]] {
        set status ok
        if {[catch {
            cd @WORK@
            @READ@
            set wanted @CELL@
            set cells [lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
            set tops [lsearch -all -inline -not -exact [cellname list top] (UNNAMED)]
            if {$wanted eq {}} {
                if {![llength $tops]} {
                    error "no cell in the layout"
                }
                if {[llength $tops] > 1} {
                    error "layout has [llength $tops] top cells ([join $tops {, }]); name one"
                }
                set wanted [lindex $tops 0]
            }
            if {[lsearch -exact $cells $wanted] < 0} {
                error "no cell $wanted in the layout (cells: [join $cells {, }])"
            }
            load $wanted
            flatten kitrules_flat
            load kitrules_flat
            if {[llength [cellname list children kitrules_flat]]} {
                error "cell $wanted still has subcells after flattening"
            }
            cif ostyle gdsii
            cif write @CIF@
            set status "ok $wanted"
        } message]} {
            set status "error $message"
        }
        set channel [open @STATUS@ w]
        puts $channel $status
        close $channel
        quit -noprompt
    }]
    set scriptFile [file join $workDirectory read.tcl]
    set channel [open $scriptFile w]
    puts $channel $script
    close $channel

    set failed [catch {exec {*}$magic -dnull -noconsole -rcfile $rcFile $scriptFile \
        < /dev/null >& $logFile} message]
    set channel [open $logFile r]
    set log [read $channel]
    close $channel
    set problems [regexp -all -inline -line -nocase \
        {^.*(error|cannot|can't|couldn't|failure|failed|unexpected|not found).*$} $log]
    if {$failed} {
        fail "Magic failed on $layout: $message (log in $logFile)"
    }
    if {![file exists $statusFile]} {
        fail "Magic stopped before it finished reading $layout (log in $logFile)"
    }
    set channel [open $statusFile r]
    set status [string trim [read $channel]]
    close $channel
    if {[llength $problems]} {
        fail "Magic reported on $layout: [string trim [lindex $problems 0]] (log in $logFile)"
    }
    if {![regexp {^ok (.+)$} $status -> cellName]} {
        fail "Magic on $layout: [regsub {^error } $status {}]"
    }
    return [list $cellName $cifBase.cif]
}

# Magic reads a .mag leniently and drops lines it does not know without a
# word, so the top file is checked here first. Subcells are left to Magic.
proc check_mag {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set number 0
    set ended 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set integers [lrange $fields 1 end]
        set counts {rect 4 box 4 tri 4 transform 6 timestamp 1}
        switch -- [lindex $fields 0] {
            magic {
                set good [expr {$number == 1 && [llength $fields] == 1}]
            }
            tech {
                if {[lindex $fields 1] ne "ihp-sg13g2"} {
                    fail "$path: drawn in technology '[lindex $fields 1]', not ihp-sg13g2"
                }
                set good 1
            }
            rect - box - transform - timestamp {
                set good [expr {[llength $integers] == [dict get $counts [lindex $fields 0]]}]
            }
            tri {
                set good [expr {[llength $integers] == 5}]
                set integers [lrange $integers 0 3]
            }
            magscale {
                set good [expr {[llength $integers] == 2}]
            }
            << {
                set good [regexp {^<< \S+ >>$} [string trim $line]]
                if {[string trim $line] eq "<< end >>"} {
                    set ended 1
                }
                set integers {}
            }
            use - array - rlabel - flabel - label - port - string - parameters {
                set good 1
                set integers {}
            }
            default {
                set good 0
            }
        }
        if {[lindex $fields 0] in {magscale rect box tri transform timestamp}} {
            foreach value $integers {
                if {![string is entier -strict $value]} {
                    set good 0
                }
            }
        }
        if {!$good} {
            fail "$path: line $number is not in Magic's .mag format: '[string range $line 0 60]'"
        }
    }
    if {[lindex $lines 0] ne "magic"} {
        fail "$path: does not start with 'magic'; not a .mag file"
    }
    if {!$ended} {
        fail "$path: no '<< end >>'; the file is cut short"
    }
}

# CIF as written by Magic: one symbol, boxes only, called once at the top level

proc read_cif {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set stripped $text
    while {[regsub -all {\([^()]*\)} $stripped { } stripped]} {}
    if {[string first ( $stripped] >= 0 || [string first ) $stripped] >= 0} {
        fail "$path: unbalanced comment parentheses"
    }
    # magic ends the file with a bare End, no semicolon
    set commands [lmap command [split $stripped {;}] {string trim $command}]
    if {[lindex $commands end] ni {{} E End}} {
        fail "$path: ends inside a command ('[string range [lindex $commands end] 0 40]'); the file is cut short"
    }

    set layers [dict create]
    set scale {}
    set symbol {}
    set called {}
    set inside 0
    set layer {}
    set ended 0
    set number 0
    foreach command $commands {
        incr number
        if {$command eq {}} {
            continue
        }
        if {$ended} {
            fail "$path: command $number follows End"
        }
        set fields [regexp -all -inline {\S+} $command]
        switch -regexp -matchvar match -- $command {
            {^DS\s} {
                if {$inside || $symbol ne {}} {
                    fail "$path: command $number: a second symbol; the cell must be flat"
                }
                if {[llength $fields] != 4 || ![string is digit -strict [lindex $fields 1]]
                        || ![string is digit -strict [lindex $fields 2]]
                        || ![string is digit -strict [lindex $fields 3]]
                        || [lindex $fields 2] == 0 || [lindex $fields 3] == 0} {
                    fail "$path: command $number is not 'DS symbol a b': '$command'"
                }
                set symbol [lindex $fields 1]
                set scale [expr {double([lindex $fields 2]) / [lindex $fields 3]}]
                set inside 1
            }
            {^DF$} {
                if {!$inside} {
                    fail "$path: command $number: DF outside a symbol"
                }
                set inside 0
            }
            {^9\s} {}
            {^9[0-9]\s} {}
            {^L\s+(\S+)$} {
                if {!$inside} {
                    fail "$path: command $number: layer outside a symbol"
                }
                set layer [lindex $match 1]
            }
            {^B\s} {
                if {!$inside || $layer eq {}} {
                    fail "$path: command $number: box outside a symbol or before any layer"
                }
                set values [lrange $fields 1 end]
                foreach value $values {
                    if {![string is entier -strict $value]} {
                        fail "$path: command $number is not a box of integers: '$command'"
                    }
                }
                if {[llength $values] == 4} {
                    lappend values 1 0
                }
                if {[llength $values] != 6} {
                    fail "$path: command $number is not a box of integers: '$command'"
                }
                lassign $values length width x y directionX directionY
                if {$directionY == 0 && $directionX != 0} {
                } elseif {$directionX == 0 && $directionY != 0} {
                    lassign [list $width $length] length width
                } else {
                    fail "$path: command $number: box at an angle, only Manhattan boxes are measured"
                }
                if {$length <= 0 || $width <= 0} {
                    fail "$path: command $number: box without area: '$command'"
                }
                # corners in half CIF units stay integers
                dict lappend layers $layer [list [expr {2*$x - $length}] [expr {2*$y - $width}] \
                    [expr {2*$x + $length}] [expr {2*$y + $width}]]
            }
            {^[PWR]\s} {
                fail "$path: command $number: polygon, wire or flash on layer $layer; only boxes are measured"
            }
            {^C\s} {
                if {$inside} {
                    fail "$path: command $number: a call inside a symbol; the cell must be flat"
                }
                if {[llength $fields] != 2} {
                    fail "$path: command $number: a call with a transform; only a plain top call is read"
                }
                lappend called [lindex $fields 1]
            }
            {^E(nd)?$} {
                set ended 1
            }
            default {
                fail "$path: command $number is not CIF that Magic writes: '[string range $command 0 40]'"
            }
        }
    }
    if {!$ended} {
        fail "$path: no End; the file is cut short"
    }
    if {$inside} {
        fail "$path: symbol $symbol is not closed by DF"
    }
    if {$symbol eq {} || $called ne [list $symbol]} {
        fail "$path: expected one symbol called once at the top level, found symbol '$symbol' and calls '$called'"
    }
    # microns per half CIF unit
    return [list [expr {$scale / 200.0}] $layers]
}

# lu.b

proc box_distance {x y box} {
    lassign $box x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0, $y - $y1)}]
    expr {hypot($dx, $dy)}
}

proc corners {cell} {
    lassign $cell x0 y0 x1 y1
    list [list $x0 $y0] [list $x1 $y0] [list $x0 $y1] [list $x1 $y1]
}

# The distance to one box is convex, so over a cell it peaks at a corner. The
# smallest of those peaks bounds the distance to the nearest tie from above.
proc cell_bound {cell ties} {
    set bound Inf
    foreach tie $ties {
        set peak 0.0
        foreach corner [corners $cell] {
            set peak [expr {max($peak, [box_distance {*}$corner $tie])}]
        }
        set bound [expr {min($bound, $peak)}]
    }
    return $bound
}

# ties sorted into square buckets, as {size buckets ties}
proc tie_index {ties} {
    set low Inf
    set high -Inf
    foreach tie $ties {
        lassign $tie x0 y0 x1 y1
        set low [expr {min($low, $x0, $y0)}]
        set high [expr {max($high, $x1, $y1)}]
    }
    set size [expr {max(1, ($high - $low) / 32)}]
    set buckets [dict create]
    foreach tie $ties {
        lassign [bucket_span $tie 0 $size] column0 row0 column1 row1
        for {set column $column0} {$column <= $column1} {incr column} {
            for {set row $row0} {$row <= $row1} {incr row} {
                dict lappend buckets "$column $row" $tie
            }
        }
    }
    list $size $buckets $ties
}

proc bucket_span {box margin size} {
    lassign $box x0 y0 x1 y1
    list [expr {int(floor(($x0 - $margin) / $size))}] [expr {int(floor(($y0 - $margin) / $size))}] \
        [expr {int(floor(($x1 + $margin) / $size))}] [expr {int(floor(($y1 + $margin) / $size))}]
}

proc ties_near {index box margin} {
    lassign $index size buckets ties
    lassign [bucket_span $box $margin $size] column0 row0 column1 row1
    if {($column1 - $column0 + 1) * ($row1 - $row0 + 1) > [dict size $buckets]} {
        return $ties
    }
    set found [dict create]
    for {set column $column0} {$column <= $column1} {incr column} {
        for {set row $row0} {$row <= $row1} {incr row} {
            if {[dict exists $buckets "$column $row"]} {
                foreach tie [dict get $buckets "$column $row"] {
                    dict set found $tie 1
                }
            }
        }
    }
    dict keys $found
}

# Ties around the box are gathered in widening squares until one is found.
# Its bound then sets how far a tie can be and still be the nearest to some
# point of the box.
proc nearby_ties {index box} {
    set margin [lindex $index 0]
    while {![llength [set found [ties_near $index $box $margin]]]} {
        set margin [expr {2 * $margin}]
    }
    set bound [cell_bound $box $found]
    set kept {}
    foreach tie [ties_near $index $box $bound] {
        if {[box_gap $box $tie] <= $bound} {
            lappend kept $tie
        }
    }
    list $bound $kept
}

proc box_gap {box other} {
    lassign $box x0 y0 x1 y1
    lassign $other ox0 oy0 ox1 oy1
    expr {hypot(max($ox0 - $x1, $x0 - $ox1, 0), max($oy0 - $y1, $y0 - $oy1, 0))}
}

# Branch and bound over the N+ boxes. The printed distance is the exact
# distance of a real N+ point, and no N+ point lies more than the tolerance
# further from a tie.
proc farthest_point {nplusBoxes ties tolerance} {
    set best -1.0
    set bestPoint {}
    set index [tie_index $ties]
    set stack {}
    foreach box $nplusBoxes {
        lassign [nearby_ties $index $box] bound candidates
        lappend stack [list $bound $box $candidates]
    }
    set stack [lsort -real -index 0 $stack]

    while {[llength $stack]} {
        lassign [lindex $stack end] bound cell candidates
        set stack [lreplace $stack[set stack {}] end end]
        if {$bound <= $best + $tolerance} {
            continue
        }

        foreach corner [corners $cell] {
            set nearest Inf
            foreach tie $candidates {
                set nearest [expr {min($nearest, [box_distance {*}$corner $tie])}]
            }
            if {$nearest > $best} {
                set best $nearest
                set bestPoint $corner
            }
        }

        lassign $cell x0 y0 x1 y1
        if {$x1 - $x0 >= $y1 - $y0} {
            set middle [expr {($x0 + $x1) / 2.0}]
            set halves [list [list $x0 $y0 $middle $y1] [list $middle $y0 $x1 $y1]]
        } else {
            set middle [expr {($y0 + $y1) / 2.0}]
            set halves [list [list $x0 $y0 $x1 $middle] [list $x0 $middle $x1 $y1]]
        }
        foreach half $halves {
            set halfBound [cell_bound $half $candidates]
            if {$halfBound <= $best + $tolerance} {
                continue
            }
            # a tie farther from every point of the half than the bound is never the nearest
            set kept {}
            foreach tie $candidates {
                if {[box_gap $half $tie] <= $halfBound} {
                    lappend kept $tie
                }
            }
            lappend stack [list $halfBound $half $kept]
        }
    }
    return [list $best {*}$bestPoint]
}

# N+ is Activ outside NWell and outside pSD, channels included. A tie is a
# connected piece of Activ under pSD outside NWell that overlaps a Cont.
# Ties are taken from anywhere in the cell, so a tie in another isolated
# PWell would count; layouts with nBuLay are refused for that reason.
proc check_latchup {layers unit} {
    global luLimit
    if {[dict exists $layers DNWELL]} {
        fail "nBuLay (DNWELL) is drawn; LU.b in an isolated PWell is not measured here"
    }
    if {![dict exists $layers DIFF]} {
        fail "no Activ (DIFF) in the cell; LU.b has nothing to measure"
    }
    foreach {name layer} {active DIFF well NWELL select PSD contacts CONT} {
        set $name [region [expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}]]
    }

    # A block of PMOS alone (a header in its well) has no N+ for LU.b to
    # reach; that is said, and the spacing rules still run.
    set nplus [boolean andnot [boolean andnot $active $well] $select]
    if {![llength $nplus]} {
        puts [format "%-10s no N+ Activ outside NWell (Activ not under pSD): not applicable" LU.b]
        return {0 0}
    }

    set ties [pieces_touching [boolean andnot [boolean and $active $select] $well] $contacts]
    if {![llength $ties]} {
        puts [format "%-10s no substrate tie (Activ under pSD outside NWell with Cont), limit %g um: fail" LU.b $luLimit]
        return {1 1}
    }

    lassign [farthest_point [rectangles $nplus] $ties [expr {0.001 / $unit}]] distance x y
    set distance [expr {$distance * $unit}]
    set verdict [expr {$distance > $luLimit ? "fail" : "pass"}]
    puts [format "%-10s worst %.3f um at (%.3f, %.3f), limit %g um: %s" \
        LU.b $distance [expr {$x * $unit}] [expr {$y * $unit}] $luLimit $verdict]
    return [list [expr {$verdict eq "fail"}] 1]
}

# wide-line spacing
#
# Spaces are looked for along v inside each elementary slab of u, between
# neighbouring metal intervals, so a line hidden behind a nearer one is not
# paired with the wide line. A space counts when the metal on either side
# belongs to the wide part (the opening by the rule width). Its parallel run
# is the length along u over which the same two edges face each other at the
# same distance; a jog on either edge starts a new run. Notches count as
# spaces. The search is then repeated across the other axis.
proc space_candidates {boxes rules unit} {
    set found {}
    foreach axis {v u} {
        set slabs [region [expr {$axis eq "u" ? [transpose $boxes] : $boxes}]]
        set wideParts {}
        set limits {}
        foreach rule $rules {
            lassign $rule width run
            lappend wideParts [opening $slabs [to_units [expr {$width / 2.0}] $unit]]
            lappend limits [to_units $run $unit]
        }

        set open [lrepeat [llength $rules] {}]
        set lastEnd {}
        foreach piece [overlay [list $slabs {*}$wideParts]] {
            lassign $piece u0 u1 lists
            if {$lastEnd ne {} && $lastEnd != $u0} {
                lappend found {*}[close_runs $open $lastEnd $rules $limits $unit $axis]
                set open [lrepeat [llength $rules] {}]
            }

            set metal [lindex $lists 0]
            set next {}
            set ended {}
            for {set r 0} {$r < [llength $rules]} {incr r} {
                set edges [dict create]
                foreach {low high} [lindex $lists $r+1] {
                    dict set edges high,$high 1
                    dict set edges low,$low 1
                }
                set runs [lindex $open $r]
                set continued {}
                for {set i 1} {$i < [llength $metal] - 1} {incr i 2} {
                    set low [lindex $metal $i]
                    set high [lindex $metal $i+1]
                    if {![dict exists $edges high,$low] && ![dict exists $edges low,$high]} {
                        continue
                    }
                    set key [list $low $high]
                    if {[dict exists $runs $key]} {
                        dict set continued $key [dict get $runs $key]
                        dict unset runs $key
                    } else {
                        dict set continued $key $u0
                    }
                }
                lappend next $continued
                lappend ended $runs
            }
            lappend found {*}[close_runs $ended $u0 $rules $limits $unit $axis]
            set open $next
            set lastEnd $u1
        }
        lappend found {*}[close_runs $open $lastEnd $rules $limits $unit $axis]
    }
    return $found
}

proc to_units {microns unit} {
    set value [expr {$microns / $unit}]
    if {abs($value - round($value)) > 1e-6} {
        fail "CIF grid of $unit um does not hold $microns um"
    }
    return [expr {round($value)}]
}

# runs (one dict of {low high} -> start per rule) that end at stop, kept when
# longer than the rule run
proc close_runs {runs stop rules limits unit axis} {
    set result {}
    for {set r 0} {$r < [llength $rules]} {incr r} {
        lassign [lindex $rules $r] width run space label
        dict for {key start} [lindex $runs $r] {
            if {$stop - $start <= [lindex $limits $r]} {
                continue
            }
            lassign $key low high
            set gap [expr {($high - $low) * $unit}]
            set u [expr {($start + $stop) / 2.0 * $unit}]
            set v [expr {($low + $high) / 2.0 * $unit}]
            if {$axis eq "u"} {
                lassign [list $u $v] v u
            }
            lappend result [list [expr {$gap - $space}] $gap $space $width \
                [expr {($stop - $start) * $unit}] $label $u $v]
        }
    }
    return $result
}

proc check_spacing {layers unit} {
    global metalRules
    set violations 0
    set measured {}
    foreach {name cifName rules} $metalRules {
        if {![dict exists $layers $cifName]} {
            puts [format "%-10s not drawn" $name]
            continue
        }
        lappend measured $name
        set worst {}
        foreach candidate [space_candidates [dict get $layers $cifName] $rules $unit] {
            if {$worst eq {} || [lindex $candidate 0] < [lindex $worst 0] - 1e-9} {
                set worst $candidate
            }
        }
        if {$worst eq {}} {
            set first [lindex $rules 0]
            puts [format "%-10s no line wider than %g um faces another over a run above %g um" \
                $name [lindex $first 0] [lindex $first 1]]
            continue
        }
        lassign $worst margin gap space width length label x y
        set verdict [expr {$margin < -1e-9 ? "fail" : "pass"}]
        puts [format "%-10s worst %.3f um at (%.3f, %.3f), needs %g um beside a line wider than %g um over %.3f um (%s): %s" \
            $name $gap $x $y $space $width $length $label $verdict]
        if {$verdict eq "fail"} {
            incr violations
        }
    }
    if {![llength $measured]} {
        fail "no Metal1 to Metal5 or TopMetal2 in the cell; the wide-line spacing has nothing to measure"
    }
    return [list $violations $measured]
}

# main

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail $usage
}
lassign $argv layout cell
set layout [file normalize $layout]
if {![file isfile $layout] || ![file readable $layout]} {
    fail "cannot read $layout: no such file or not readable"
}

set extension [string tolower [file extension $layout]]
switch -- $extension {
    .gds - .gds2 - .gdsii {
        set name [expr {$cell eq {} ? [file rootname [file tail $layout]] : $cell}]
    }
    .mag {
        set name [file rootname [file tail $layout]]
        if {$cell ne {} && $cell ne $name} {
            fail "$layout holds cell $name, not $cell"
        }
        set cell $name
    }
    .cif {
        set name [file rootname [file tail $layout]]
    }
    default {
        fail "$layout: not a .gds, .mag or .cif file"
    }
}

if {$extension eq ".cif"} {
    set cifFile $layout
    set cellName [expr {$cell eq {} ? $name : $cell}]
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lassign [magic_cif $layout $cell [file join $root build kitrules $name]] cellName cifFile
}

lassign [read_cif $cifFile] unit layers
puts "cell $cellName from [file tail $layout]"

lassign [check_latchup $layers $unit] latchupFailed latchupMeasured
lassign [check_spacing $layers $unit] spacingViolations measured
if {$latchupMeasured} {
    set measured [linsert $measured 0 LU.b]
}

set violations [expr {$latchupFailed + $spacingViolations}]
if {$violations} {
    puts "result: $violations violation[expr {$violations == 1 ? {} : {s}}]"
    exit 1
}
puts "result: pass (measured [join $measured {, }])"
exit 0
