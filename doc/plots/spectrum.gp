set terminal pngcairo size 720,420 font "sans,10"
set output out
set title "1024-point spectrum, 49.7 kHz tone at 100 kS/s, nominal model at tt"
set xlabel "frequency (kHz)"
set ylabel "power relative to the tone (dB)"
set xrange [0:50]
set yrange [-110:5]
set grid
plot data using 2:(-110):(0):($3 + 110) with vectors nohead lc rgb "#3050c0" notitle
