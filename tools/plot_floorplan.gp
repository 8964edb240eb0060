# ----------------------------------------------------------------------------------------
# plot_floorplan.gp -- the floorplan's block outlines as a picture
# ----------------------------------------------------------------------------------------
# gnuplot -e "datafile='build/floorplan/blocks.dat'; outfile='docs/floorplan.png'" tools/plot_floorplan.gp
set terminal pngcairo size 900,640 font ",10" noenhanced
set output outfile
set size ratio -1
set xrange [-70:660]
set yrange [-15:405]
set xlabel "x (um)"
set ylabel "y (um)"
set key off
set title "fandcf floorplan: drawn blocks (blue) from their GDS, the others estimated (grey)"

# ---- outline, blocks, pins ----
colour(source) = source eq "drawn" ? 0x4a7fc1 : 0xb0b0b0
plot datafile index 0 using ($1 + $3 / 2):($2 + $4 / 2):($3 / 2):($4 / 2) \
         with boxxyerror fs empty lc rgb "black" dt 2, \
     datafile index 1 using ($1 + $3 / 2):($2 + $4 / 2):1:($1 + $3):2:($2 + $4):(colour(strcol(6))) \
         with boxxyerror lc rgb variable fs solid 0.5 border lc rgb "black", \
     datafile index 1 using ($1 + $3 / 2):($4 < 30 ? $2 + $4 + 8 : $2 + $4 / 2):($3 < 50 && $4 > 50 ? "" : strcol(5)) \
         with labels font ",10", \
     datafile index 1 using ($1 + $3 / 2):($2 + $4 / 2):($3 < 50 && $4 > 50 ? strcol(5) : "") \
         with labels rotate by 90 font ",10", \
     datafile index 2 using 1:2:(strcol(4) eq "W" ? strcol(3) : "") with labels right offset -0.6,0 font ",9", \
     datafile index 2 using 1:2:(strcol(4) eq "E" ? strcol(3) : "") with labels left offset 0.6,0 font ",9"
