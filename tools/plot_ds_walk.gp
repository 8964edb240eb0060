# plot_ds_walk.gp -- the datasheet's walk curves at the four corners: each corner's edge time
# against amplitude, less its own edge at 100 mV (the key gives that edge), from the table
# that tools/ds_data.tcl walk writes (amplitude, then tt ss_cold ss_hot ff_hot in ps).
# Generator of docs/ds_walk_corners.png (make datasheet-runs):
#   gnuplot -e "datafile='build/ds/walk.txt'; outfile='docs/ds_walk_corners.png'; commit='abc1234'" tools/plot_ds_walk.gp
set terminal pngcairo size 640,400 font ",9" noenhanced
set output outfile
set logscale x
set xrange [18:660]
set xtics (20, 30, 50, 70, 100, 200, 300, 600)
set xlabel "input amplitude (mV, differential)"
set ylabel "edge time less the 100 mV edge (ps)"
set grid
set key bottom left
set title "fandcf walk at the four corners (bench ds_walk, runs at ".commit.")"
# the 100 mV row (fifth data line) of each corner
stats datafile every ::4::4 using 2 nooutput
r2 = STATS_min
stats datafile every ::4::4 using 3 nooutput
r3 = STATS_min
stats datafile every ::4::4 using 4 nooutput
r4 = STATS_min
stats datafile every ::4::4 using 5 nooutput
r5 = STATS_min
plot datafile using 1:($2-r2) with linespoints pt 7 title sprintf("tt (100 mV edge %.0f ps)", r2), \
     datafile using 1:($3-r3) with linespoints pt 5 title sprintf("ss_cold (%.0f ps)", r3), \
     datafile using 1:($4-r4) with linespoints pt 9 title sprintf("ss_hot (%.0f ps)", r4), \
     datafile using 1:($5-r5) with linespoints pt 11 title sprintf("ff_hot (%.0f ps)", r5)
