# kvco.gp                   gain of each 0.2 V tune step in bands 0, 16 and 31
# gnuplot -e "data='kvco.dat'; out='doc/kvco.png'; run='...'" kvco.gp
set terminal pngcairo size 640,400 font ",10"
set output out
set title sprintf("Kvco per 0.2 V step, extracted core, typical (run %s)", run) font ",10"
set xlabel "tune at the step's middle (V)"
set ylabel "Kvco (MHz/V)"
set xrange [0.5:1.3]
set yrange [0:*]
set grid
set key top right
plot data using 2:($1==0 ? $3 : 1/0) with linespoints pt 7 title "band 0", \
     data using 2:($1==16 ? $3 : 1/0) with linespoints pt 5 title "band 16", \
     data using 2:($1==31 ? $3 : 1/0) with linespoints pt 9 title "band 31"
