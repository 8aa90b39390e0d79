set terminal pngcairo size 720,420 font "sans,10"
set output out
set datafile missing "?"
set xlabel "output voltage (V)"
set ylabel "output current (uA)"
set xrange [0:1.8]
set yrange [1.5:1.8]
set grid
set key at graph 0.70, 0.50 box opaque
set object 1 rect from 0.45, graph 0 to 1.25, graph 1 behind fillcolor rgb "#eeeeee" fillstyle solid noborder
set label 1 "input span" at 0.85, 1.78 center
set title "rccm_p and rccm_n, extracted, tt, 27 C, gain 16, ratio 8" noenhanced
plot data using 1:2 with lines lw 2 lc rgb "#c03030" title "source, 1.62 V", \
     data using 1:4 with lines lw 1 dt 2 lc rgb "#c03030" title "source, 1.8 V", \
     data using 1:3 with lines lw 2 lc rgb "#3050c0" title "sink, 1.62 V", \
     data using 1:5 with lines lw 1 dt 2 lc rgb "#3050c0" title "sink, 1.8 V"
