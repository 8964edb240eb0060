# plot_ds_walk.gp -- the datasheet's walk curves at the locked corners: each corner's edge
# time against amplitude, less its own edge at 100 mV (the key gives that edge), from the
# table that tools/ds_data.tcl walk writes (amplitude, then one column a corner, in ps, in
# the order of the corners variable).
# Generator of docs/ds_walk_corners.png (make datasheet-runs):
#   gnuplot -e "datafile='build/ds/walk.txt'; outfile='docs/ds_walk_corners.png'; corners='tt ss_cold'; commit='abc1234'" tools/plot_ds_walk.gp
set terminal pngcairo size 640,400 font ",9" noenhanced
set output outfile
set logscale x
set xrange [18:660]
set xtics (20, 30, 50, 70, 100, 200, 300, 600)
set xlabel "input amplitude (mV, differential)"
set ylabel "edge time less the 100 mV edge (ps)"
set grid
set key bottom left
set title "fandcf walk at the locked corners (bench ds_walk, runs at ".commit.")"
# each corner less its own 100 mV edge (the fifth data line)
n = words(corners)
array ref[n]
do for [i=1:n] {
    stats datafile every ::4::4 using (column(i+1)) nooutput
    ref[i] = STATS_min
}
plot for [i=1:n] datafile using 1:(column(i+1)-ref[i]) with linespoints pt 2*i+3 \
     title sprintf("%s (100 mV edge %.0f ps)", word(corners,i), ref[i])
