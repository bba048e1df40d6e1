# writes the layouts used by kitrules.test; run from tests/cases

# shapes are {magic type x0 y0 x1 y1} in um; a .mag file counts in 10 nm
proc save_mag {name shapes} {
    set byType [dict create]
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1
        set box [lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * 100)}}]
        dict lappend byType $type "rect [join $box { }]"
    }
    set channel [open $name.mag w]
    puts $channel "magic\ntech ihp-sg13g2\ntimestamp 0"
    dict for {type rects} $byType {
        puts $channel "<< $type >>"
        puts $channel [join $rects \n]
    }
    puts $channel "<< end >>"
    close $channel
}

# one NMOS diffusion 2 um from a contacted tie, worst LU.b distance 3 um,
# placed below the metal so that the tie's Metal1 faces none of it
set device {
    {ptapc 0 -10 1 -9}
    {ndiff 2 -10 4 -9}
}

# lu.b cases; in the first, the uncontacted p+ area near the far end and the
# N+ area in NWell must not count
save_mag kitrules_lu_near {
    {ptapc 0 0 1 1}
    {ndiff 5 0 18 2}
    {psd 19 0 20 1}
    {nwell 28 -1 32 3}
    {nsd 29 0 31 1}
}
save_mag kitrules_lu_far {
    {ptapc 0 0 1 1}
    {ndiff 5 0 25 2}
}
save_mag kitrules_lu_middle {
    {ptapc 0 0 1 1}
    {ptapc 29 0 30 1}
    {ndiff 2 0 28 2}
}
save_mag kitrules_lu_right {
    {ptapc 20 0 21 1}
    {ndiff 8 0 18 2}
    {ndiff 23 0 36 2}
}
save_mag kitrules_lu_left {
    {ptapc 20 0 21 1}
    {ndiff 5 0 18 2}
    {ndiff 23 0 33 2}
}
save_mag kitrules_lu_notie {
    {ndiff 2 0 4 1}
    {psd 0 0 1 1}
    {metal1 10 0 11 1}
}
# a PMOS in its well with a well tie and no N+ outside the well
save_mag kitrules_pmos_only {
    {nwell 0 0 10 4}
    {pdiff 2 1 6 2}
    {nsd 7 1 8 2}
    {metal1 10 0 10.5 5}
}
save_mag kitrules_metal_only {
    {metal1 10 0 10.5 5}
}

# Metal1, 0.5 um line beside 0.16 um lines
save_mag kitrules_m1_pass [concat $device {
    {metal1 10 0 10.5 5}
    {metal1 10.75 0 10.91 5}
}]
save_mag kitrules_m1_fail [concat $device {
    {metal1 10 0 10.5 5}
    {metal1 10.7 0 10.86 5}
}]
save_mag kitrules_m1_wide_left [concat $device {
    {metal1 9.59 0 9.75 5}
    {metal1 10 0 10.5 5}
    {metal1 10.73 0 10.89 5}
}]
save_mag kitrules_m1_wide_right [concat $device {
    {metal1 9.61 0 9.77 5}
    {metal1 10 0 10.5 5}
    {metal1 10.75 0 10.91 5}
}]
save_mag kitrules_m1_across [concat $device {
    {metal1 10 10 15 10.5}
    {metal1 10 10.7 15 10.86}
}]

# a line of exactly 0.3 um and a run of exactly 1 um are below the rule
save_mag kitrules_m1_below [concat $device {
    {metal1 10 0 10.3 5}
    {metal1 10.5 0 10.66 5}
    {metal1 20 0 20.5 5}
    {metal1 20.7 2 20.86 3}
}]

# Metal3, 0.4 um line; the 0.39 um line at 0.22 um is below the rule
save_mag kitrules_m3_pass [concat $device {
    {metal3 10 0 10.4 5}
    {metal3 10.66 0 10.86 5}
    {metal3 20 0 20.39 5}
    {metal3 20.61 0 20.81 5}
}]
save_mag kitrules_m3_fail [concat $device {
    {metal3 10 0 10.4 5}
    {metal3 10.62 0 10.82 5}
}]

# Metal2, 12 um plate beside a 0.2 um line
save_mag kitrules_m2_ten_pass [concat $device {
    {metal2 10 0 22 15}
    {metal2 22.65 1 22.85 13}
}]
save_mag kitrules_m2_ten_fail [concat $device {
    {metal2 10 0 22 15}
    {metal2 22.5 1 22.7 13}
}]
save_mag kitrules_m2_ten_short [concat $device {
    {metal2 10 0 22 15}
    {metal2 22.5 1 22.7 9}
}]

# TopMetal2, 6 um line beside a 2 um line
save_mag kitrules_tm2_pass [concat $device {
    {metal7 10 0 16 60}
    {metal7 21.5 2 23.5 58}
}]
save_mag kitrules_tm2_fail [concat $device {
    {metal7 10 0 16 60}
    {metal7 20 2 22 58}
}]

# faulty inputs
set channel [open kitrules_garbled.mag w]
puts $channel "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 100\nrecta 1 2 3 4 5\n<< end >>"
close $channel

set channel [open kitrules_nokit.mag w]
puts $channel "magic\ntech nokit\ntimestamp 0\n<< metal1 >>\nrect 0 0 100 100\n<< end >>"
close $channel

set channel [open kitrules_cut.cif w]
puts -nonewline $channel "DS 1 1 20;\n9 kitrules_cut;\nL DIFF;\n    B 2000 2000 1000 5000;\nL MET1;\n    B 3000 20"
close $channel

# known answer in a CIF of another scale (0.01 um a unit), worst LU.b distance 12 um
set channel [open kitrules_scale.cif w]
puts $channel "DS 1 1 1;\n9 kitrules_scale;\nL DIFF;\n    B 100 100 50 50;\n    B 200 100 1200 50;"
puts $channel "L PSD;\n    B 106 106 50 50;\nL CONT;\n    B 16 16 50 50;\nL MET1;\n    B 100 100 50 50;\nDF;\nC 1;\nEnd"
close $channel
