drc off
source [file join [file dirname [info script]] devices.tcl]

set pitch 2.40
set latches 16
set height 13.00
# the last 0.6 um holds the strap that joins the two VSS rails
set width [expr {$latches * $pitch + 0.60}]

# One latch fits a column pitch, in two columns of devices (from x 0.25 and
# 1.35). The lower half holds the output inverter and the feedback stack, the
# upper half the clocked input inverter, and the two share the VDD rail. Q
# leaves on Metal2 at x 0.40 below the rail and D enters there from above;
# X crosses the rail at x 2.01 and HOLD_N at 0.40.
load ps_qhold
snap internal

# sizes as in the schematic, one finger each

# lower nmos: output pull-down and feedback stack
mos xm8 nmos 1.0 0.13 1 none 0.25 0.75
mos xm12 nmos 0.15 0.13 1 none 1.35 1.10
mos xm2 nmos 0.15 0.13 1 none 0.25 2.55
mos xm11 nmos 0.15 0.13 1 none 1.35 2.55

# lower pmos: HOLD_N inverter, feedback stack and output pull-up
mos xm1 pmos 0.15 0.13 1 none 0.25 3.50
mos xm10 pmos 0.15 0.13 1 none 1.35 3.50
mos xm9 pmos 0.15 0.13 1 none 1.35 4.75
mos xm7 pmos 2.0 0.13 1 none 0.25 4.40

# upper pmos and nmos: clocked input inverter
mos xm3 pmos 1.8 0.13 1 none 0.25 7.70
mos xm4 pmos 1.8 0.13 1 none 1.35 7.70
mos xm6 nmos 0.8 0.13 1 none 0.25 11.30
mos xm5 nmos 0.8 0.13 1 none 1.35 11.30

# supplies
rect metal1 0.27 0.30 0.53 2.78
rect metal1 1.37 0.30 1.63 1.33
rect metal1 0.27 3.57 0.53 7.20
rect metal1 1.37 4.82 1.63 7.20
rect metal1 0.27 7.20 0.53 9.43
rect metal1 0.27 11.37 0.53 12.70

# stack nodes n4, n3, n1 and n2
rect metal1 1.94 1.17 2.20 2.78
rect metal1 1.94 3.57 2.20 4.98
rect metal1 0.78 8.50 1.63 8.70
rect metal1 0.78 11.60 1.63 11.80

# X: pull-down gate pad, feedback drains, pull-up gate pad, input drains
rect poly 0.59 1.90 1.65 2.25
polycontact 1.50 2.10
rect metal1 1.37 2.02 1.63 3.73
rect poly 0.59 6.50 1.10 6.80
polycontact 0.95 6.65
rect metal1 0.72 6.545 1.16 6.755
via1 0.95 6.65 h h
via1 1.50 3.55 v h
hwire metal2 3.55 1.50 2.01
vwire metal2 2.01 3.55 8.60
hwire metal2 6.65 0.95 2.01
rect metal1 1.88 7.77 2.14 12.03
via1 2.01 8.60 v v

# Q: pull-down and pull-up drains, feedback gate pads, output track
rect poly 1.72 0.60 2.00 1.00
rect poly 1.85 0.60 2.15 0.90
polycontact 2.00 0.75
rect metal1 1.845 0.60 2.155 0.90
via1 2.00 0.75 h h
via1 0.91 1.25 v v
rect metal2 0.30 0 0.50 5.10
hwire metal2 0.75 0.40 2.00
hwire metal2 1.25 0.40 0.91
via1 0.91 5.00 v v
hwire metal2 5.00 0.40 0.91
rect poly 1.35 4.35 1.85 4.65
rect poly 1.72 4.50 1.85 4.70
polycontact 1.50 4.50
rect metal1 0.78 4.42 1.63 4.58

# HOLD: one poly strip over the lower gates of xm2, xm11 and xm1, and the
# gate of xm4, each up to its own Metal3 line
rect poly 0.62 2.93 2.25 3.11
rect poly 0.62 3.00 0.75 3.45
rect poly 1.95 2.93 2.25 3.23
polycontact 2.10 3.08
rect metal1 1.88 2.975 2.30 3.20
via1 2.10 3.08 h h
rect metal2 1.70 2.97 2.30 3.22
via2 2.05 3.10 h h
rect poly 0.90 9.63 1.82 9.93
polycontact 1.05 9.78
rect metal1 0.90 9.635 1.25 9.925
via1 1.05 9.78 v v
rect metal2 0.95 9.38 1.15 10.18
via2 1.05 9.78 v h

# HOLD_N: inverter drains, feedback gate pad, up to the input nmos gate
rect metal1 0.84 2.62 1.10 4.10
rect metal1 0.84 3.94 1.63 4.10
rect poly 1.35 3.87 1.85 4.17
polycontact 1.50 4.02
via1 1.20 4.095 h v
rect metal2 1.23 3.945 1.43 5.70
hwire metal2 5.60 0.40 1.33
rect metal2 0.30 5.50 0.50 10.60
hwire metal2 10.50 0.40 1.50
rect poly 1.35 10.55 1.82 10.85
rect poly 1.69 10.80 1.82 11.15
polycontact 1.50 10.70
rect metal1 1.35 10.545 1.65 10.855
via1 1.50 10.70 v v

# D: shared gate of the input pair, from the top edge
rect poly 0.59 9.50 0.72 11.15
rect poly 0.25 10.85 0.72 11.15
polycontact 0.40 11.00
rect metal1 0.27 10.82 0.53 11.17
via1 0.40 11.00 v v
rect metal2 0.30 10.85 0.50 $height

# row
load ps_qholdrow
snap internal
for {set i 0} {$i < $latches} {incr i} {
    box 0 0 0 0
    getcell ps_qhold child 0 0 parent [um [expr {$i * $pitch}]] 0
}

# rails, ties and the well
rect metal1 0 0 $width 0.40
ptap 0.10 [expr {$width - 0.10}] 0.20
rect metal1 0 6.95 $width 7.35
ntap 0.30 [expr {$width - 0.30}] 7.15
rect nwell -0.10 3.16 $width 10.90
rect metal1 0 12.60 $width $height
ptap 0.10 [expr {$width - 0.10}] 12.80

# both VSS rails joined past the last latch
set strap [expr {$width - 0.25}]
vwire metal2 $strap 0.20 12.80 0.30
via1 $strap 0.20 h v
via1 $strap 12.80 h v

# HOLD lines joined at the left edge
rect metal3 0 3.00 $width 3.20
rect metal3 0 9.68 $width 9.88
rect metal3 0 3.00 0.25 9.88

# supply pins on Metal3 over the rails
set tap_x [expr {($latches - 1) * $pitch + 1.20}]
foreach y {0.20 7.15} {
    pad metal2 $tap_x $y h 0.25 0.15
    via1 $tap_x $y h h
    via2 $tap_x $y h h
}
pin VSS metal3 [expr {$tap_x - 0.25}] 0.05 [expr {$tap_x + 0.25}] 0.35
pin VDD metal3 [expr {$tap_x - 0.25}] 7.00 [expr {$tap_x + 0.25}] 7.30

# ports
pin HOLD metal3 0 5.00 0.25 5.30
for {set i 0} {$i < $latches} {incr i} {
    set x [expr {$i * $pitch + 0.40}]
    pin SA_Q$i metal2 [expr {$x - 0.10}] [expr {$height - 0.30}] [expr {$x + 0.10}] $height
    pin Q$i metal2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] 0.30
}

select clear
gds write ps_qholdrow.gds
quit -noprompt
