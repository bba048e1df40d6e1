drc off
source [file join [file dirname [info script]] devices.tcl]
load ps_colslice
snap internal

set width 9.6
set height 20.60

# rails: VSS at both edges and above the tail, VDDP and VDD in each well
rect metal1 0 0 $width 0.40
ptap 0.30 9.30 0.20
rect metal1 0 3.35 $width 3.75
rect metal1 0 5.90 $width 6.30
ntap 0.30 9.30 6.10
rect nwell 0 1.62 $width 6.50
rect metal1 0 13.35 $width 13.75
# the clock gates cross this rail, so its tap is split under them
ptap 0.30 2.34 13.55
ptap 2.61 6.42 13.55
ptap 7.20 9.30 13.55
rect metal1 0 15.85 $width 16.25
rect metal1 0 17.95 $width 18.35
ntap 0.30 9.30 18.15
rect nwell 0 13.98 $width 18.55
rect metal1 0 20.20 $width 20.60
ptap 0.30 9.30 20.40

# supply straps
vwire metal2 0.22 0.20 20.40
foreach y {0.20 13.55 20.40} { via1 0.22 $y h v }
vwire metal2 0.78 3.55 16.05
foreach y {3.55 16.05} { via1 0.78 $y h v }
vwire metal2 8.82 6.10 18.15
foreach y {6.10 18.15} { via1 8.82 $y h v }

# output latch and buffers
set logic_nmos 0.70
set logic_pmos 1.95
mos xout_n nmos 0.6 0.13 1 none 0.82 $logic_nmos
mos xout_p pmos 1.2 0.13 1 none 0.82 $logic_pmos
mos xnb_n nmos 0.3 0.13 2 none 1.84 $logic_nmos
mos xnb_p pmos 0.8 0.13 2 none 1.84 $logic_pmos
mos xbs_n nmos 0.3 0.13 1 none 3.375 $logic_nmos
mos xbs_p pmos 0.6 0.13 1 none 3.375 $logic_pmos
mos xbr_n nmos 0.3 0.13 1 none 5.415 $logic_nmos
mos xbr_p pmos 0.6 0.13 1 none 5.415 $logic_pmos
mos xnq_n nmos 0.3 0.13 2 none 6.44 $logic_nmos
mos xnq_p pmos 0.8 0.13 2 none 6.44 $logic_pmos
foreach x {0.97 1.99 3.01 4.035 5.565 6.59 7.61} { rect metal1 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] 0.80 }
foreach x {0.97 3.01 4.035 5.565 6.59} { rect metal1 [expr {$x - 0.13}] 2.40 [expr {$x + 0.13}] 3.45 }

# shared gates and their contacts
foreach x {1.225 2.245 2.755 3.78 5.82 6.845 7.355} { rect poly [expr {$x - 0.065}] 1.10 [expr {$x + 0.065}] 1.85 }
rect poly 0.75 1.47 1.29 1.77
polycontact 0.90 1.62
rect poly 1.82 1.07 2.31 1.37
polycontact 1.97 1.22
rect poly 2.69 1.07 3.22 1.37
polycontact 3.07 1.22
rect poly 3.715 1.32 4.25 1.62
polycontact 4.10 1.47
rect poly 5.35 1.32 5.885 1.62
polycontact 5.50 1.47
rect poly 6.38 1.07 6.91 1.37
polycontact 6.53 1.22
rect poly 7.29 1.07 7.78 1.37
polycontact 7.63 1.22

# Q, set, reset, qi and qib
rect metal1 1.35 0.77 1.61 3.08
rect metal1 3.395 0.77 3.655 2.48
rect metal1 3.07 1.14 3.655 1.30
rect metal1 5.945 0.77 6.205 2.48
rect metal1 5.945 1.14 6.53 1.30
rect metal1 2.37 0.77 2.63 1.76
rect metal1 1.86 1.60 2.63 1.76
rect metal1 1.86 1.60 2.12 2.10
rect metal1 6.97 0.77 7.23 1.76
rect metal1 6.97 1.60 7.74 1.76
rect metal1 7.48 1.60 7.74 2.10
stack 0.90 1.62 h v
rect metal1 0.745 1.47 1.055 1.77
stack 2.55 1.68 h v
stack 7.63 1.22 h v
hwire metal3 2.15 0.90 7.63
vwire metal3 0.90 1.62 2.15
vwire metal3 2.55 1.68 2.15
vwire metal3 7.63 1.22 2.15
stack 1.97 1.22 h v
rect metal1 1.815 1.115 2.125 1.42
rect metal1 7.475 1.115 7.785 1.42
stack 7.05 1.68 h v
hwire metal3 0.85 1.97 7.05
vwire metal3 1.97 0.85 1.22
vwire metal3 7.05 0.85 1.68
via1 1.48 2.60 v v
rect metal2 1.38 0 1.58 2.70

# sense amplifier pmos
set amp_pmos 3.90
mos xrxp pmos 0.5 0.13 1 top 1.93 $amp_pmos
mos xlpp pmos 1.5 0.3 1 top 2.95 $amp_pmos
mos xreset pmos 0.5 0.13 2 top 4.14 $amp_pmos
mos xlpn pmos 1.5 0.3 1 top 5.67 $amp_pmos
mos xrxn pmos 0.5 0.13 1 top 6.86 $amp_pmos
foreach x {2.08 3.10 4.80 6.50 7.52} { rect metal1 [expr {$x - 0.13}] 3.65 [expr {$x + 0.13}] 4.00 }
rect metal1 3.65 3.97 4.42 4.17
rect metal1 5.18 3.97 5.95 4.17

# fire to the reset pmos
rect metal1 1.595 4.54 2.465 4.70
rect metal1 4.415 4.54 5.185 4.70
rect metal1 7.135 4.54 8.005 4.70
stack 1.75 4.62
stack 4.80 4.62
stack 7.85 4.62

# fire ring
hwire metal3 4.62 0.22 9.38
vwire metal3 0.22 4.62 12.75
vwire metal3 9.38 4.62 12.75
hwire metal3 12.75 0.22 9.38

# latch nmos
set latch_nmos 6.85
mos xlnp nmos 1.5 0.4 2 bottom 2.44 $latch_nmos
mos xlnn nmos 1.5 0.4 2 bottom 5.30 $latch_nmos
rect metal1 2.80 6.55 3.94 6.71
rect metal1 5.66 6.55 6.80 6.71
foreach x {2.59 4.15 5.45 7.01} { rect metal1 [expr {$x - 0.13}] 8.20 [expr {$x + 0.13}] 9.10 }

# xp and xn down to the reset pmos
via1 2.59 7.10 v v
via1 2.59 4.15 v v
vwire metal2 2.59 4.15 7.10
via1 7.01 7.10 v v
via1 7.01 4.15 v v
vwire metal2 7.01 4.15 7.10

# outn and outp
rect metal1 2.90 5.54 3.57 5.70
rect metal1 6.03 5.54 6.70 5.70
via1 3.05 5.615
via1 3.05 6.63
vwire metal2 3.05 5.60 6.63
via1 6.55 5.615
via1 6.55 6.63
vwire metal2 6.55 5.60 6.63
via1 3.37 7.40 v h
via1 3.78 4.75 v v
hwire metal2 7.40 3.37 3.78
vwire metal2 3.78 3.00 7.40
hwire metal2 3.00 3.78 4.10
vwire metal2 4.10 1.47 3.00
via1 4.10 1.47 h v
rect metal1 3.945 1.32 4.255 1.62
via1 6.23 7.40 v h
via1 5.82 4.75 v v
hwire metal2 7.40 5.82 6.23
vwire metal2 5.82 3.00 7.40
hwire metal2 3.00 5.50 5.82
vwire metal2 5.50 1.47 3.00
via1 5.50 1.47 h v
rect metal1 5.345 1.32 5.655 1.62

# The latch crossing runs on two metal3 levels that swap at the centre line,
# so outp and outn see the same neighbours; outp dips to metal2 at the swap.
# The VDD line under them screens the fire line.
set lower_level 5.85
set upper_level 6.40
via2 3.78 $lower_level
hwire metal3 $lower_level 3.78 4.80
vwire metal3 4.80 $lower_level $upper_level
hwire metal3 $upper_level 4.80 6.55
via2 6.55 $upper_level
via2 5.82 $lower_level
hwire metal3 $lower_level 5.82 5.30
via2 5.30 $lower_level
hwire metal2 $lower_level 5.30 4.30
vwire metal2 4.30 $lower_level $upper_level
via2 4.30 $upper_level
hwire metal3 $upper_level 4.30 3.05
via2 3.05 $upper_level
hwire metal3 5.24 2.15 7.45
foreach x {2.15 7.45} {
    via2 $x 5.24
    vwire metal2 $x 5.24 6.10
    via1 $x 6.10 h v
}

# input quad, two turned columns of two fingers; each input takes opposite corners
turned xinl 2.5 0.5 2 1.63 9.0 -90
turned xinr 2.5 0.5 2 4.92 9.0 90

# tail
rect metal1 4.40 9.90 5.20 10.16
rect metal1 4.70 9.90 4.90 12.15

# xp and xn cross the quad on two levels that swap at the centre line; each
# hops over the other's drop on metal3, and xp takes the swap on metal3
set low 9.55
set high 9.96
via1 6.40 10.91
vwire metal2 6.40 10.91 $low
hwire metal2 $low 6.40 5.30
via2 5.30 $low h h
hwire metal3 $low 5.30 4.80
vwire metal3 4.80 $low $high
hwire metal3 $high 4.80 4.30
via2 4.30 $high h h
hwire metal2 $high 4.30 3.70
via2 3.70 $high h h
hwire metal3 $high 3.70 2.75
via2 2.75 $high v h
vwire metal2 2.75 $high 9.15
via1 2.75 9.15
via1 3.20 10.91
vwire metal2 3.20 10.91 $low
hwire metal2 $low 3.20 4.80
vwire metal2 4.80 $low $high
hwire metal2 $high 4.80 5.90
via2 5.90 $high h h
hwire metal3 $high 5.90 6.85
via2 6.85 $high v h
vwire metal2 6.85 $high 9.15
via1 6.85 9.15

# inp and inn to the quad gates
rect metal1 1.045 9.485 1.86 9.695
via1 1.20 9.59
rect metal1 7.74 9.485 8.555 9.695
via1 8.40 9.59
rect metal1 1.64 10.24 1.88 10.70
via1 1.78 10.47 v v
rect metal1 7.72 10.24 7.96 10.70
via1 7.82 10.47 v v

# The input tracks above the quad swap at the centre line, so inp and inn
# see the same neighbours; inn dips to metal2 at the swap.
set lower_track 11.40
set upper_track 11.81
via2 1.20 $lower_track
hwire metal3 $lower_track 1.20 4.80
vwire metal3 4.80 $lower_track $upper_track
hwire metal3 $upper_track 4.80 7.82
via2 7.82 $upper_track
vwire metal2 7.82 10.47 $upper_track
via2 8.40 $lower_track
hwire metal3 $lower_track 8.40 5.30
via2 5.30 $lower_track
hwire metal2 $lower_track 5.30 4.30
vwire metal2 4.30 $lower_track $upper_track
via2 4.30 $upper_track
hwire metal3 $upper_track 4.30 1.78
via2 1.78 $upper_track
vwire metal2 1.78 10.47 $upper_track

# VSS screen over the input tracks
hwire metal3 12.22 0.63 8.97
foreach x {2.22 7.32} {
    via2 $x 12.22
    vwire metal2 $x 12.22 12.62 0.3
    via1 $x 12.62 v v
}

# inputs from the isolation pmos
vwire metal2 1.20 9.59 14.55
vwire metal2 8.40 9.59 14.55

# The inn line runs on 0.25 um below its gate contact. That length makes up
# for the swap, where inp stays on metal3 and carries a little more
# capacitance; without it the extracted slice shows about -1.6 mV of offset.
vwire metal2 8.40 9.59 9.34

# dummy poly around the quad
rect poly 1.25 8.71 8.35 8.93
rect poly 1.25 11.13 8.35 11.63
rect poly 1.25 8.71 1.45 11.63
rect poly 8.15 8.71 8.35 11.63

# tail and clock nmos; the clock gates run on up to the pmos above the rail
set tail_row 12.00
turned xtail 2.0 0.13 1 3.47 $tail_row 90
rect metal1 3.72 12.53 5.58 13.45
mos xckn1 nmos 0.3 0.13 1 none 2.07 $tail_row
mos xckn2 nmos 0.4 0.13 2 none 6.15 $tail_row
foreach x {2.22 6.30 7.32} { rect metal1 [expr {$x - 0.13}] 12.10 [expr {$x + 0.13}] 13.45 }

# fire to the tail
rect metal1 5.765 12.10 5.975 12.56
via1 5.87 12.405 v h
hwire metal2 12.405 5.87 6.81
via1 6.81 12.20 v v
rect metal1 6.68 11.95 6.94 12.40
via2 6.81 12.75

# bitline pmos: isolation, precharge, equalise and clock
set bitline_pmos 14.35
mos xisop pmos 0.4 0.13 1 none 1.05 $bitline_pmos
mos xckp1 pmos 0.6 0.13 1 none 2.07 $bitline_pmos
mos xpbl pmos 0.6 0.13 1 none 3.09 $bitline_pmos
mos xeq pmos 0.4 0.13 1 none 4.11 $bitline_pmos
mos xpblb pmos 0.6 0.13 1 none 5.13 $bitline_pmos
mos xckp2 pmos 0.8 0.13 2 none 6.15 $bitline_pmos
mos xison pmos 0.4 0.13 1 none 7.74 $bitline_pmos
foreach x {2.22 3.24 5.79 6.30 7.32} { rect metal1 [expr {$x - 0.13}] 14.70 [expr {$x + 0.13}] 15.95 }
rect metal1 3.62 14.45 4.39 14.65
rect metal1 4.64 14.45 5.41 14.65

# gates and contacts below the bitline pmos
foreach x {2.475 6.555 7.065} { rect poly [expr {$x - 0.065}] 12.20 [expr {$x + 0.065}] 14.20 }
foreach x {1.455 3.495 4.515 5.535 8.145} { rect poly [expr {$x - 0.065}] 13.95 [expr {$x + 0.065}] 14.20 }
rect poly 1.39 13.90 2.54 14.20
rect poly 3.43 13.90 5.60 14.20
rect poly 6.49 13.90 7.40 14.20
rect poly 7.77 13.90 8.21 14.20
polycontact 1.68 14.05
polycontact 4.50 14.05
polycontact 7.25 14.05
polycontact 7.92 14.05

# SAE, PRE_N, saeb and fire
stack 1.68 14.05 h h
stack 7.92 14.05 h h
rect metal1 1.45 13.945 1.91 14.155
rect metal1 7.69 13.945 8.15 14.155
rect metal1 4.27 13.945 4.73 14.155
rect metal1 7.02 13.945 7.48 14.155
rect metal3 0 14.10 $width 14.30
via1 4.50 14.05 h v
vwire metal2 4.50 13.57 14.05 0.3
via2 4.50 13.57 v h
rect metal3 0 13.47 $width 13.67
via1 2.73 14.55 v v
via1 2.73 12.15 v v
rect metal1 2.60 11.95 2.86 12.35
vwire metal2 2.73 12.15 14.55
via2 2.73 13.16 v h
via1 7.25 14.05 h v
vwire metal2 7.25 13.16 14.05
via2 7.25 13.16 v h
hwire metal3 13.16 2.73 7.25
via1 6.81 14.55 v v
vwire metal2 6.81 12.20 14.55

# inp and inn at the isolation pmos
via1 1.20 14.55 v v
via1 8.40 14.55 v v
foreach x {1.20 1.71 7.89 8.40} { rect metal1 [expr {$x - 0.13}] 14.40 [expr {$x + 0.13}] 14.90 }

# bitlines
via1 1.71 14.75 v v
via1 3.75 14.75 v v
via1 5.28 14.75 v v
via1 7.89 14.75 v v
vwire metal2 1.71 14.75 15.50
vwire metal2 3.75 14.75 15.50
vwire metal2 5.28 14.75 15.50
vwire metal2 7.89 14.75 15.50
hwire metal2 15.50 1.71 3.75
hwire metal2 15.50 5.28 7.89
rect metal2 2.12 15.40 2.32 $height
rect metal2 7.28 15.40 7.48 $height

# write driver pmos
set write_pmos 16.40
mos xudbl pmos 1.0 0.13 1 none 0.54 $write_pmos
mos xuenbl pmos 1.0 0.13 1 none 1.56 $write_pmos
mos xdbp pmos 0.4 0.13 1 none 3.30 $write_pmos
mos xwbp pmos 0.4 0.13 1 none 5.49 $write_pmos
mos xuenblb pmos 1.0 0.13 1 none 7.23 $write_pmos
mos xudblb pmos 1.0 0.13 1 none 8.25 $write_pmos
foreach x {0.69 3.96 5.64 8.91} { rect metal1 [expr {$x - 0.13}] 16.15 [expr {$x + 0.13}] 16.50 }
rect metal1 1.07 16.80 1.84 17.00
rect metal1 7.76 16.80 8.53 17.00

# write driver nmos
set write_nmos 18.90
mos xdbl nmos 1.0 0.13 1 none 0.54 $write_nmos
mos xenbl nmos 1.0 0.13 1 none 1.56 $write_nmos
mos xdbn nmos 0.2 0.13 1 none 3.27 $write_nmos
mos xwbn nmos 0.2 0.13 1 none 5.46 $write_nmos
mos xenblb nmos 1.0 0.13 1 none 7.23 $write_nmos
mos xdblb nmos 1.0 0.13 1 none 8.25 $write_nmos
foreach x {0.69 3.99 5.61 8.91} { rect metal1 [expr {$x - 0.13}] 19.10 [expr {$x + 0.13}] 20.30 }
rect metal1 1.07 19.30 1.84 19.50
rect metal1 7.76 19.30 8.53 19.50

# write driver gates, contacts between the two rows
foreach x {0.945 1.965 7.635 8.655} {
    rect poly [expr {$x - 0.065}] 17.30 [expr {$x + 0.065}] 17.77
    rect poly [expr {$x - 0.065}] 18.53 [expr {$x + 0.065}] 19.00
}
foreach x {3.705 5.895} {
    rect poly [expr {$x - 0.065}] 16.70 [expr {$x + 0.065}] 17.77
    rect poly [expr {$x - 0.065}] 18.53 [expr {$x + 0.065}] 19.20
}
foreach y {17.64 18.66} {
    set below [expr {$y - 0.15}]
    set above [expr {$y + 0.15}]
    polycontact 0.945 $y
    rect poly 1.365 $below 2.03 $above
    polycontact 1.515 $y
    rect poly 3.64 $below 4.305 $above
    polycontact 4.155 $y
    rect poly 5.295 $below 5.96 $above
    polycontact 5.445 $y
    rect poly 7.57 $below 8.235 $above
    polycontact 8.085 $y
    rect poly 8.59 $below 9.53 $above
    polycontact 9.38 $y
    foreach x {0.945 1.515 4.155 5.445 8.085 9.38} { rect metal1 [expr {$x - 0.175}] [expr {$y - 0.13}] [expr {$x + 0.175}] [expr {$y + 0.13}] }
}

# DB, D, WENB and WEN
via1 0.945 17.64 h v
via1 0.945 18.66 h v
vwire metal2 0.945 17.64 18.66
via2 0.945 18.15
via1 3.45 16.60 v v
foreach x {3.45 6.15} { rect metal1 [expr {$x - 0.13}] 16.43 [expr {$x + 0.13}] 16.90 }
foreach x {3.42 6.18} { rect metal1 [expr {$x - 0.13}] 18.95 [expr {$x + 0.13}] 19.45 }
via1 3.42 19.05 v v
vwire metal2 3.43 16.60 19.05
via2 3.43 18.15
hwire metal3 18.15 0.945 3.43
via1 4.155 17.64 h v
via1 4.155 18.66 h v
vwire metal2 4.155 17.64 18.66
via2 4.155 18.15
via1 9.38 17.64 h v
via1 9.38 18.66 h v
rect metal2 9.28 0 9.48 18.76
via2 9.38 18.15
hwire metal3 18.15 4.155 9.38
stack 1.515 17.64 h v
stack 8.085 17.64 h v
via1 6.15 16.60 v v
via1 6.18 19.05 v v
vwire metal2 6.16 16.60 19.05
via2 6.16 17.64
hwire metal3 17.64 1.515 8.085
via1 5.445 17.64 h v
via1 5.445 18.66 h v
vwire metal2 5.445 17.64 18.66
stack 1.515 18.66 h v
stack 8.085 18.66 h v
via2 5.445 18.66
rect metal3 0 18.56 $width 18.76

# bitlines at the write driver
via1 2.22 16.90 v v
via1 2.22 19.40 v v
via1 7.38 16.90 v v
via1 7.38 19.40 v v

# dummy poly to VSS
polycontact 1.35 11.38
rect metal1 0.10 11.30 1.48 11.46
via1 0.22 11.38 h v

# ports
pin BL metal2 2.12 20.30 2.32 20.60
pin BLB metal2 7.28 20.30 7.48 20.60
pin PRE_N metal3 0 13.47 0.30 13.67
pin SAE metal3 0 14.10 0.30 14.30
pin WEN metal3 0 18.56 0.30 18.76
pin D metal2 9.28 0 9.48 0.30
pin Q metal2 1.38 0 1.58 0.30
pin VSS metal1 0 0 0.30 0.40
pin VDDP metal1 0 3.35 0.30 3.75
pin VDD metal1 0 5.90 0.30 6.30

# Only the GDS is written: after a save, gds write could not read the
# generated device cells back.
select clear
gds write ps_colslice.gds
quit -noprompt
