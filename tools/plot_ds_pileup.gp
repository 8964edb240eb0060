# plot_ds_pileup.gp -- the datasheet's pileup curve: the size of the 20 mV pulse's edge error
# (its edge less the lone 20 mV pulse's; on a log scale, so its sign is lost: in the runs of
# the datasheet every error is an early edge) against the gap after a 600 mV pulse's trailing edge, at tt and
# ss_cold, from the table that tools/ds_data.tcl pileup writes (gap in ns, then each corner's
# shift in ps; "?" where the second pulse gave no single OUT edge).  The dashed line is the
# 120 ps that the pileup bench's recovery figure allows.
# Generator of docs/ds_pileup.png (make datasheet-runs):
#   gnuplot -e "datafile='build/ds/pileup.txt'; outfile='docs/ds_pileup.png'; commit='abc1234'" tools/plot_ds_pileup.gp
set terminal pngcairo size 640,400 font ",9" noenhanced
set output outfile
set datafile missing "?"
set xrange [15:85]
set xlabel "gap after the 600 mV pulse's trailing edge (ns)"
set logscale y
set ylabel "|20 mV edge less the lone 20 mV edge| (ps)"
set grid
set key top right
set title "fandcf pileup after 600 mV, tt and ss_cold (bench ds_pileup, runs at ".commit.")"
plot 120 with lines lc rgb "gray" dt 2 title "120 ps", \
     datafile using 1:(abs($2)) with linespoints pt 7 title "tt", \
     datafile using 1:(abs($3)) with linespoints pt 5 title "ss_cold"
