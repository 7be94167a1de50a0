# ----------------------------------------------------------------------------
# duty.gp    duty cycle of every mismatch seed from the buffer bench
# ----------------------------------------------------------------------------
# tt, ss and ff name the corners' duty.csv files. Seed 0 is the nominal run.
set terminal pngcairo size 640,420 font ",9"
set datafile separator ","
set key outside right
set xlabel "seed"
set ylabel "clk\\_out duty cycle (%)"
set xrange [-0.5:20.5]
set yrange [45.5:54.5]
set grid
set title "Duty cycle of every seed (schematic, buffer bench)"
set arrow from graph 0, first 47 to graph 1, first 47 nohead dashtype 2
set arrow from graph 0, first 53 to graph 1, first 53 nohead dashtype 2

# 4.0 GHz filled, 2.5 GHz open
plot tt every ::1 using 1:($2 == 4.0 ? $5 : 1/0) with points pt 7 lc 1 title "tt 4.0 GHz", \
     tt every ::1 using 1:($2 == 2.5 ? $5 : 1/0) with points pt 6 lc 1 title "tt 2.5 GHz", \
     ss every ::1 using 1:($2 == 4.0 ? $5 : 1/0) with points pt 5 lc 2 title "ss 4.0 GHz", \
     ss every ::1 using 1:($2 == 2.5 ? $5 : 1/0) with points pt 4 lc 2 title "ss 2.5 GHz", \
     ff every ::1 using 1:($2 == 4.0 ? $5 : 1/0) with points pt 9 lc 3 title "ff 4.0 GHz", \
     ff every ::1 using 1:($2 == 2.5 ? $5 : 1/0) with points pt 8 lc 3 title "ff 2.5 GHz"
