# startup.gp                differential swing of each cycle after en
# gnuplot -e "hot0='a.dat'; hot31='b.dat'; cold0='c.dat'; cold31='d.dat'; out='doc/startup.png'; run='...'" startup.gp
set terminal pngcairo size 640,400 font ",10"
set output out
set title sprintf("Start-up envelope from en, extracted core, tune at vdd/2 (run %s)", run) font ",10"
set xlabel "time after en (ns)"
set ylabel "differential swing (Vpp)"
set xrange [0:*]
set yrange [0:*]
set grid
set key bottom right
plot hot0 using 1:2 with lines lw 1.5 title "slow_hot, band 0" noenhanced, \
     hot31 using 1:2 with lines lw 1.5 title "slow_hot, band 31" noenhanced, \
     cold0 using 1:2 with lines lw 1.5 dt 2 title "slow_cold, band 0" noenhanced, \
     cold31 using 1:2 with lines lw 1.5 dt 2 title "slow_cold, band 31" noenhanced
