# Ring tuning curves of the 16 bands from one ring bench run
# usage: gnuplot -e "curves='RUN_FOLDER/ring_curves.txt'; out='FILE.png'; run='ring bench, tt, 25 C'" doc/plots/tuning.gp
set terminal pngcairo size 720,520 font ",10"
set output out
set termoption noenhanced
set title sprintf("Ring tuning curves, %s (schematic)", run)
set xlabel "VCTRL (V)"
set ylabel "frequency (GHz)"
set grid
set key outside right top title "band" font ",8"
set yrange [0:*]
set style data linespoints

# Each band is a block of the file, and the row filter keeps one band a curve. Bands 8 to 15
# repeat the colours of 0 to 7, dashed.
plot for [b = 0:7] curves using 2:($1 == b ? $3 * 1e-9 : NaN) title sprintf("%d", b) \
       linetype (b + 1) pointtype 7 pointsize 0.5 linewidth 1.5, \
     for [b = 8:15] curves using 2:($1 == b ? $3 * 1e-9 : NaN) title sprintf("%d", b) \
       linetype (b - 7) dashtype 2 pointtype 7 pointsize 0.5 linewidth 1.5
