# ----------------------------------------------------------------------------
# lock.gp    phase error per cycle after a phase step at tt
# ----------------------------------------------------------------------------
set terminal pngcairo size 640,360 font ",9"
set datafile separator ","
set datafile missing ""
set key top right
set xlabel "reference cycle after enable"
set ylabel "phase error, fb minus ref (ps)"
set grid
set title "Settled phase step at tt, N = 16 (make steps, run phase at tt)"
plot data every ::1 using 1:2 with linespoints pointtype 7 pointsize 0.5 title "schematic (run phase)", \
     data every ::1 using 1:3 with lines dashtype 2 linewidth 1.5 title "model, from the same start"
