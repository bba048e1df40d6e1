set datafile columnheaders

# both sweeps must be there, whole
undefine STATS_records
stats dir."/read.dat" using 1 nooutput
if (!exists("STATS_records") || STATS_records < 500) {
    print sprintf("%s: missing or cut short", dir."/read.dat")
    exit status 1
}
undefine STATS_records
stats dir."/write.dat" using 1 nooutput
if (!exists("STATS_records") || STATS_records < 500) {
    print sprintf("%s: missing or cut short", dir."/write.dat")
    exit status 1
}

set terminal pngcairo size 640,420 font "sans,9"
set output out

set title sprintf("Bitcell N-curves at tt, 1.2 V, 27 C\n(%s)", run) noenhanced
set xlabel "V(q) (V)"
set ylabel "current into q (uA)"
set grid
set key bottom right
set xzeroaxis lt -1

plot dir."/read.dat" using 1:($2*1e6) with lines lw 2 title "read, WL at vdd", \
     dir."/write.dat" using 1:($2*1e6) with lines lw 2 title "write, WL at vdd - 80 mV"
