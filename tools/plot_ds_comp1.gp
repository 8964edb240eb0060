# plot_ds_comp1.gp -- the datasheet's COMP1 curve: COMP1's firing time against amplitude, less
# its firing time at 600 mV, beside the peaking-time walk equation of the bipolar DCFD paper
# (section 4.2), dt = (Vth/A - Vth/600 mV) * T_peak, T_peak = 10 ns, with Vth = 5 mV and with
# COMP1's measured effective threshold.  Data: comp1curve.txt that tools/comp1curve.tcl
# writes (A, measured, equation at 5 mV, equation at the effective threshold, firing time; ns).
# Generator of docs/ds_comp1walk.png (make datasheet-runs):
#   gnuplot -e "datafile='...comp1curve.txt'; outfile='docs/ds_comp1walk.png'; commit='abc1234'; vtheff='5.6'" tools/plot_ds_comp1.gp
set terminal pngcairo size 640,400 font ",9" noenhanced
set output outfile
set logscale x
set xrange [18:660]
set xtics (20, 30, 50, 70, 100, 200, 300, 600)
set xlabel "input amplitude (mV, differential)"
set ylabel "COMP1 firing time less its 600 mV time (ns)"
set grid
set key top right
set title "COMP1 walk against the equation, tt (bench comp1curve, run at ".commit.")"
plot datafile using 1:2 with linespoints pt 7 title "measured (c1 at avdd/2)", \
     datafile using 1:3 with lines lw 2 dt 2 title "equation, Vth = 5 mV", \
     datafile using 1:4 with lines lw 2 dt 3 title "equation, Vth = ".vtheff." mV (effective)"
