# Phase noise at 7 GHz by source, from one model bench run at tt
# usage: gnuplot -e "table='RUN_FOLDER/phase_noise.txt'; out='FILE.png'; run='model bench, tt, 25 C'" doc/plots/phase_noise.gp
set terminal pngcairo size 760,520 font ",10"
set output out
set termoption noenhanced
set title sprintf("Phase noise at 7 GHz by source, %s (model from .noise and the ring's ISF)", run) font ",10"
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%T}"
set termoption enhanced
set grid
set key outside right top font ",8"
set xrange [1e4:1e8]
set yrange [-170:-70]
set datafile commentschars "#"

columns = int(system(sprintf("awk 'NR == 2 { print NF }' '%s'", table)))

# the 100 kHz to 100 MHz band of the jitter row
set arrow from 1e5, graph 0 to 1e5, graph 1 nohead dashtype 3 linecolor rgb "gray50"
set arrow from 1e8, graph 0 to 1e8, graph 1 nohead dashtype 3 linecolor rgb "gray50"

colours = "#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf #004c6d #a05195"

plot table using 1:2 with lines linewidth 3 linecolor rgb "black" title columnhead(2) noenhanced, \
     table using 1:3 with lines linewidth 2 dashtype 2 linecolor rgb "gray40" title "ring, free-running", \
     for [k = 4:columns] table using 1:k with lines linewidth 1.5 linecolor rgb word(colours, (k - 4) % 12 + 1) title columnhead(k) noenhanced
