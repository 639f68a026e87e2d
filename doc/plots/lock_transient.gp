# Lock transient of the whole-loop run: REF-to-CK_i offset per reference cycle and VCTRL
# usage: gnuplot -e "run='RUN_FOLDER'; out='FILE.png'; corner='tt'" doc/plots/lock_transient.gp
set terminal pngcairo size 800,560 font ",10"
set output out
set termoption noenhanced
set multiplot layout 2,1 title sprintf("Whole-loop transistor run at %s, N = 28 (schematic)", corner)

set ylabel "REF - CK_i offset (ps)"
set xlabel "reference cycle"
set grid
set key off
plot run."/offsets.txt" using 1:3 with linespoints pt 7 ps 0.5 lc rgb "#1f4e9a"

set ylabel "VCTRL (V)"
set xlabel "time (ns)"
plot run."/loop.txt" every 20 using ($1*1e9):7 with lines lc rgb "#b5301f"
unset multiplot
