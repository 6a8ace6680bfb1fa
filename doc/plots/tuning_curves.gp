# tuning_curves.gp          the model's 32 tuning curves at typical
# gnuplot -e "data='curves.dat'; out='doc/tuning_curves.png'; run='...'" tuning_curves.gp
set terminal pngcairo size 640,440 font ",10"
set output out
set title sprintf("Tuning curves of the 32 bands, model on extracted-core tables, typical (run %s)", run) font ",10"
set xlabel "tune (V)"
set ylabel "frequency (GHz)"
set xrange [0.5:1.3]
set grid
set key off
set object 1 rect from 0.5,2.30 to 1.3,2.60 fc rgb "#e8f0ff" fs solid 1.0 behind
set label 1 "2.30 to 2.60 GHz" at 0.52,2.59 font ",9"
plot data using 2:3:1 with lines lc variable lw 1.2
