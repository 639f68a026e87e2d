# Ring tuning curves from the loop bench's tuning run: frequency of every band at three VCTRL points
# usage: gnuplot -e "run='RUN_FOLDER'; out='FILE.png'; corner='tt'" doc/plots/tuning.gp
set terminal pngcairo size 800,480 font ",10"
set output out
set termoption noenhanced
set title sprintf("pll_ring tuning at %s, CKO loaded by pll_div2 and pll_obuf (schematic)", corner)
set xlabel "VCTRL (V)"
set ylabel "frequency (GHz)"
set grid
set key outside right title "band"
set arrow from graph 0, first 7 to graph 1, first 7 nohead dt 2
set arrow from graph 0, first 4 to graph 1, first 4 nohead dt 2
plot for [b=0:15] run."/tuning.txt" using ($2 == b ? $3 : 1/0):($4/1e9) with linespoints pt 7 ps 0.5 title sprintf("%d", b)
