# plot_walk.gp -- draws the walk curve (edge time against amplitude) from the lines
# "edge_<mV>_ps = <ps>" that tools/walk.tcl prints.  Generator of docs/walk_tt.png:
#   gnuplot -e "datafile='build/walk_tt.txt'; outfile='docs/walk_tt.png'" tools/plot_walk.gp
set terminal pngcairo size 640,400 font ",10" noenhanced
set output outfile
set logscale x
set xlabel "input amplitude (mV, differential)"
set ylabel "edge time after the input's 50 % point (ps)"
set grid
set key off
set title "fandcf walk curve, typical corner (tt, 1.8 V, 27 C)"
plot "< sed -n 's/^edge_\\([0-9]*\\)_ps = \\(.*\\)$/\\1 \\2/p' ".datafile using 1:2 with linespoints pt 7
