# Lock transient of the whole-loop bench: REF-to-CK_i offset per reference cycle and VCTRL
# usage: gnuplot -e "run='RUN_FOLDER'; out='FILE.png'; corner='tt'" doc/plots/lock_transient.gp
set terminal pngcairo size 800,560 font ",10"
set output out
set termoption noenhanced
set multiplot layout 2,1 title sprintf("Whole-loop bench at %s, N = 28 (schematic; settling run with the ring and dividers behavioural)", corner)

set ylabel "REF - CK_i offset (ps)"
set xlabel "reference cycle"
set grid
set key top right
plot run."/offsets.txt" using 1:3 with linespoints pt 7 ps 0.5 lc rgb "#1f4e9a" title "settling run", \
     run."/model_offsets.txt" using 1:3 with lines lc rgb "#6a6a6a" title "loop model", \
     run."/transistor_offsets.txt" using 1:3 with linespoints pt 5 ps 0.6 lc rgb "#b5301f" title "transistor run, from lock"

set ylabel "VCTRL (V)"
set xlabel "time (ns)"
set key off
plot run."/settle.txt" every 20 using ($1*1e9):6 with lines lc rgb "#1f4e9a"
unset multiplot
