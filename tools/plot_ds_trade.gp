# ----------------------------------------------------------------------------------------
# plot_ds_trade.gp -- noise at ss_hot against idle current at tt
# ----------------------------------------------------------------------------------------
# Generator of docs/ds_trade.png (make trade), from build/trade/curve_*.dat:
#   gnuplot -e "dir='build/trade'; outfile='docs/ds_trade.png'; commit='abc1234'" tools/plot_ds_trade.gp
set terminal pngcairo size 640,420 font ",9" noenhanced
set output outfile
set xlabel "idle current at tt, both supplies (mA)"
set ylabel "input-referred noise at ss_hot, 1 kHz to 1 GHz (uV)"
set grid
set key top right
set xrange [3:7]
set arrow from 3.3, graph 0 to 3.3, graph 1 nohead dt 2 lc rgb "gray40"
set arrow from 5.0, graph 0 to 5.0, graph 1 nohead dt 2 lc rgb "gray40"
set label "budget 3.3 mA" at 3.35, graph 0.04
set label "target 5.0 mA" at 5.05, graph 0.04
set title "Noise against current, one group scaled at a time (make trade, schematic, ".commit.")"
plot 400 with lines dt 1 lc rgb "red" title "noise limit 400 uV", \
     380 with lines dt 2 lc rgb "red" title "target 380 uV", \
     dir."/curve_inamp.dat" using 1:2 with linespoints pt 7 title "inamp", \
     dir."/curve_followers.dat" using 1:2 with linespoints pt 5 title "followers", \
     dir."/curve_stage1.dat" using 1:2 with linespoints pt 9 title "COMP2 stage 1", \
     dir."/curve_stage2.dat" using 1:2 with linespoints pt 11 title "COMP2 stage 2", \
     dir."/curve_stage3.dat" using 1:2 with linespoints pt 13 title "COMP2 stage 3", \
     dir."/curve_budget.dat" using 1:2 with points pt 3 ps 1.5 title "every group cut", \
     dir."/design.dat" using 1:2 with points pt 6 ps 2 lc rgb "black" title "design"
