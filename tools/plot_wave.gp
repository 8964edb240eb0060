# plot_wave.gp -- one pulse of the walk bench: input, m at the COMP2 input, c1_d, c2, out.
# Generator of docs/wave_20mV.png and docs/wave_600mV.png (make plots):
#   gnuplot -e "datafile='DIR/walk_20.dat'; outfile='docs/wave_20mV.png'; amp='20 mV'" tools/plot_wave.gp
# Columns of the file (header line skipped): time vin out c1d c2 dvdd m c1.
set terminal pngcairo size 720,520 font ",9" noenhanced
set output outfile
set multiplot layout 2,1 title "fandcf walk bench, ".amp." pulse, typical corner (tt)"
set xrange [18:40]
set grid
set key top right
set ylabel "mV"
unset xlabel
plot datafile every ::1 using ($1*1e9):($2*1e3) with lines lw 2 title "input (differential)", \
     datafile every ::1 using ($1*1e9):($7*1e3) with lines lw 2 title "m at the COMP2 input"
set ylabel "V"
set xlabel "time (ns)"
set yrange [-0.1:2.0]
plot datafile every ::1 using ($1*1e9):4 with lines lw 2 title "c1_d", \
     datafile every ::1 using ($1*1e9):5 with lines lw 2 title "c2", \
     datafile every ::1 using ($1*1e9):3 with lines lw 2 title "out"
unset multiplot
