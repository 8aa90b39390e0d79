set terminal pngcairo size 720,520 font "sans,10"
set output out
set multiplot layout 2,1 title "DNL and INL, nominal model at tt, 27 C, 1.8 V, after trim"
set xrange [0:255]
set grid
set ylabel "DNL (LSB)"
set yrange [-1:1]
plot data using 1:2 with impulses lc rgb "#3050c0" notitle
set xlabel "code"
set ylabel "INL (LSB)"
set yrange [-1.5:1.5]
plot data using 1:3 with lines lw 1.5 lc rgb "#c03030" notitle
unset multiplot
