# plot_ds_noise.gp -- the datasheet's noise curve: input-referred noise density against
# frequency, 1 kHz to 1 GHz, at tt and ss_hot, from the table that tools/ds_data.tcl noise
# writes (frequency, then tt and ss_hot in nV/sqrt(Hz); the noise deck's .noise, whose
# output is the input of COMP2's differential-to-single-ended stage).
# Generator of docs/ds_noise.png (make datasheet-runs):
#   gnuplot -e "datafile='build/ds/noise.txt'; outfile='docs/ds_noise.png'; commit='abc1234'" tools/plot_ds_noise.gp
set terminal pngcairo size 640,400 font ",9" noenhanced
set output outfile
set logscale xy
set format x "%.0e"
set xrange [1e3:1e9]
set xlabel "frequency (Hz)"
set ylabel "input-referred noise density (nV/sqrt(Hz))"
set grid
set key top right
set title "fandcf input-referred noise, tt and ss_hot (bench ds_noise, runs at ".commit.")"
plot datafile using 1:2 with lines lw 2 title "tt", \
     datafile using 1:3 with lines lw 2 title "ss_hot"
