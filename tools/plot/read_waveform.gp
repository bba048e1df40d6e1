set datafile columnheaders

# the run must have written the whole read
undefine STATS_records
stats data using 1 nooutput
if (!exists("STATS_records") || STATS_records < 500) {
    print sprintf("%s: missing or cut short", data)
    exit status 1
}

set terminal pngcairo size 720,620 font "sans,9"
set output out

set multiplot layout 3,1 title sprintf("Read of a stored 0 at tt, 1.2 V, 27 C\n(%s)", run) noenhanced
set grid
set xrange [9.5:19]
set lmargin 9
set key inside right center opaque box

# clock and phases
set ylabel "V"
set yrange [-0.1:1.45]
set format x ""
plot data using ($1*1e9):2 with lines lw 1.5 title "CLK", \
     data using ($1*1e9):3 with lines lw 1.5 title "WL", \
     data using ($1*1e9):6 with lines lw 1.5 title "SAE"

# bitlines and the isolated amplifier inputs
plot data using ($1*1e9):4 with lines lw 1.5 title "BL", \
     data using ($1*1e9):5 with lines lw 1.5 title "BLB", \
     data using ($1*1e9):7 with lines lw 1.5 dt 2 title "inp", \
     data using ($1*1e9):8 with lines lw 1.5 dt 2 title "inn"

set format x "%g"
set xlabel "time (ns)"
plot data using ($1*1e9):9 with lines lw 1.5 title "Q"

unset multiplot
