# ----------------------------------------------------------------------------
# tuning.gp    tuning curves of every band from the vco bench
# ----------------------------------------------------------------------------
set terminal pngcairo size 640,420 font ",9"
set datafile separator ","
set key outside right title "band"
set xlabel "vctrl (V)"
set ylabel "clk\\_out frequency (GHz)"
set grid
set title "Tuning curves at tt (schematic, vco bench run at tt)"
set arrow from graph 0, first 2.5 to graph 1, first 2.5 nohead dashtype 2
set arrow from graph 0, first 4.0 to graph 1, first 4.0 nohead dashtype 2
plot for [b=0:7] data every ::1 using ($1 == b ? $2 : 1/0):3 with linespoints title sprintf("%d", b)
