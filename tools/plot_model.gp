# plot_model.gp -- the datasheet's model curves from tools/model_sweeps.tcl's data
# gnuplot -e "dir='build/model/sweeps'; docs='docs'; corners='tt ss_cold'; tag='commit abc1234'" tools/plot_model.gp
# Writes docs/model_finewalk.png, docs/model_temp.png, docs/model_offset.png (generated files).
set terminal pngcairo size 720,440 font "sans,10" noenhanced
set grid
set key top right
if (!exists("corners")) corners = "tt ss_cold ss_hot ff_hot fs_hot"
colors = "#1f77b4 #2ca02c #d62728 #ff7f0e #9467bd #8c564b"

# ---- fine walk at every corner, 20..600 mV shaded ----
set output docs."/model_finewalk.png"
set title "Walk: model at each corner's card (lines, 133 amplitudes), transistors (points)\n".tag font "sans,10"
set logscale x
set xrange [10:1000]
set xlabel "input amplitude (mV)"
set ylabel "edge less the transistors' edge at 20 mV, same corner (ps)"
set key bottom left
set yrange [-1100:400]
set label 1 "specified range 20..600 mV" at 24, 330 font "sans,9"
set object 1 rect from 20, graph 0 to 600, graph 1 fc rgb "#eeeeee" behind
plot for [i=1:words(corners)] dir."/finewalk_".word(corners,i).".dat" u 1:4 w l lw 2 lc rgb word(colors,i) t word(corners,i)." model", \
     for [i=1:words(corners)] dir."/trwalk_".word(corners,i).".dat" u 1:3 w p pt 7 ps 0.9 lc rgb word(colors,i) t word(corners,i)." transistors"
unset label 1
set autoscale y
unset object 1
unset logscale x

# ---- edge against temperature at 20, 100, 600 mV ----
set output docs."/model_temp.png"
set title "Edge against temperature, tt process and supply: model (lines), transistors (points)\n".tag font "sans,10"
set xrange [0:70]
set autoscale y
set xlabel "temperature (C)"
set ylabel "edge after the input's 50 % crossing (ns)"
set key bottom right
amps = "20 100 600"
plot for [i=1:3] dir."/temp.dat" u 1:(column(i+1)/1000) w l lw 2 lc rgb word(colors,i) t word(amps,i)." mV model", \
     for [i=1:3] dir."/trtemp.dat" u 1:(column(i+1)/1000) w p pt 7 ps 1.1 lc rgb word(colors,i) t word(amps,i)." mV transistors"

# ---- edge against the offset pin, with the slope relation ----
set output docs."/model_offset.png"
set terminal pngcairo size 960,380 font "sans,10" noenhanced
set multiplot layout 1,3 title "Edge shift against the vofs pin (tt): model (line), transistors (points), slope relation kofs vofs/10 / slope of m (dashed)\n".tag font "sans,10"
set xlabel "vofs (mV)"
set ylabel "edge shift (ns)"
set key top left
set xrange [-100:100]
yr = "3 1 0.3"
do for [i=1:3] {
  set title word(amps,i)." mV"
  set yrange [-word(yr,i)*1.0:word(yr,i)*1.0]
  plot dir."/ofs.dat" u 1:(column(i+1)/1000) w l lw 2 lc rgb word(colors,i) t "model", \
       dir."/ofs.dat" u 1:(column(i+4)/1000) w l dt 2 lw 1.5 lc rgb "black" t "slope relation", \
       dir."/trofs.dat" u 1:(column(i+1)/1000) w p pt 7 ps 1.1 lc rgb word(colors,i) t "transistors"
}
unset multiplot
