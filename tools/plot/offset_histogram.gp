set datafile columnheaders

undefine STATS_records
stats data using 2 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print sprintf("%s: missing or without samples", data)
    exit status 1
}

set terminal pngcairo size 640,420 font "sans,9"
set output out

width = 1.0
bin(x) = width * floor(x / width) + width / 2

set title sprintf("Sense amplifier offset at tt, %d samples: mean %.2f mV, sigma %.2f mV\n(%s)", \
    STATS_records, STATS_mean, STATS_ssd, run) noenhanced
set xlabel "input-referred offset (mV)"
set ylabel "samples"
set grid ytics
set style fill solid 0.6 border -1
set boxwidth width
set key off

gauss(x) = STATS_records * width / (STATS_ssd * sqrt(2 * pi)) \
    * exp(-0.5 * ((x - STATS_mean) / STATS_ssd) ** 2)
set samples 400

plot data using (bin($2)):(1) smooth frequency with boxes, \
     gauss(x) with lines lw 2
