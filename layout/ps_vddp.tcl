drc off
source [file join [file dirname [info script]] devices.tcl]
load ps_vddp
snap internal

set width 20.0
set height 191.4

# place the last generated cell so that its box starts at x0 y0
proc place_at {name x0 y0} {
    select cell $name
    lassign [box values] left bottom
    move e [um [expr {$x0 - $left}]]
    move n [um [expr {$y0 - $bottom}]]
    select clear
}

# decap: six plates of 11.25 by 30 um, 2025 um2 in all, stacked up the
# block; the kit's generator takes no plate longer than 30 um
set plate_pitch 31.8
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xdecap w 11.25 l 30 nx 1 ny 6 tconnect 1 bconnect 1 doports 0
place_at xdecap 0.775 0.30
set first_plate_y 16.2

# bottom plate to VSS down the left edge
rect metal5 0.30 0.60 1.00 190.80
rect metal4 0.30 0.60 1.00 190.80
rect via4 0.45 0.75 0.85 190.65
rect via3 0.45 0.75 0.85 190.65
rect metal3 0 0 1.00 191.40

# top plate to VDDP: a TopMetal1 spine beside the plates, dropped to a
# Metal4 sheet under the header column and the VDDP rail on the right edge
for {set plate 0} {$plate < 6} {incr plate} {
    set y [expr {$first_plate_y + $plate * $plate_pitch}]
    rect metal6 12.00 [expr {$y - 1.0}] 14.50 [expr {$y + 1.0}]
}
rect metal6 14.10 0.60 16.10 190.80
rect via5 14.79 1.00 15.41 190.40
rect metal5 13.90 0.60 16.30 190.80
rect via4 14.20 0.75 16.00 190.65
rect metal4 13.90 0.60 $width 190.80
rect via3 17.10 0.75 19.80 190.65
rect metal3 16.90 0 $width $height

# header, 150 um in 30 fingers of 5 um as in the schematic, turned so that
# its gate pads face the plates and its fingers run across to the VDDP rail
set header_x 13.50
set header_y 1.60
box [um $header_x] [um $header_y] [um $header_x] [um $header_y]
magic::gencell sg13g2::sg13_lv_pmos xheader w 5 l 0.15 nf 30 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 guard 0
select cell xheader
rotate 270
select clear
place_at xheader $header_x $header_y

# well and its ties above and below the fingers
rect nwell $header_x 0.40 19.18 19.60
foreach y {1.00 19.00} {
    ntap 14.00 18.80 $y
    rect metal1 14.00 [expr {$y - 0.13}] 18.80 [expr {$y + 0.13}]
    rect via1 14.25 [expr {$y - 0.10}] 15.45 [expr {$y + 0.10}]
}

# gate pads to HDR_OFF
rect metal1 13.57 1.30 13.73 18.30
via1 13.65 1.40 v v
rect metal2 13.55 0 13.75 1.55

# fingers: sources to the VDD strap, drains to the VDDP strap
rect metal2 14.10 0 15.60 19.20
rect metal2 17.00 1.90 18.70 18.30
for {set k 0} {$k <= 30} {incr k} {
    set y [expr {$header_y + 0.46 + 0.53 * $k}]
    if {$k % 2 == 0} {
        rect via1 14.25 [expr {$y - 0.10}] 15.45 [expr {$y + 0.10}]
    } else {
        rect via1 17.15 [expr {$y - 0.10}] 18.55 [expr {$y + 0.10}]
    }
}
rect via2 17.15 2.05 18.55 18.15

# ports
pin VSS metal3 0 0 1.00 0.30
pin HDR_OFF metal2 13.55 0 13.75 0.30
pin VDD metal2 14.10 0 15.60 0.30
pin VDDP metal3 16.90 0 $width 0.30

select clear
gds write ps_vddp.gds
quit -noprompt
