# ----------------------------------------------------------------------------
# phase_noise.gp    clk_out phase noise by source from the jitter bench
# ----------------------------------------------------------------------------
# corner names the run in the title (gnuplot -e "data='...'; corner='ss'")
if (!exists("corner")) corner = "ss"
set terminal pngcairo size 640,420 font ",9"
set datafile separator ","
set key outside right title "source"
set logscale x
set xrange [1e4:1.25e8]
set format x "10^{%L}"
set xlabel "offset from 4.0 GHz (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set title sprintf("Phase noise by source at %s, N = 16 (schematic, jitter bench, estimate)", corner)
plot data every ::1 using 1:2 with lines lw 2 title "ring", \
     data every ::1 using 1:3 with lines lw 2 title "bias generator", \
     data every ::1 using 1:4 with lines lw 2 title "pumps", \
     data every ::1 using 1:5 with lines lw 2 title "detector, divider", \
     data every ::1 using 1:6 with lines lw 2 title "output buffer", \
     data every ::1 using 1:7 with lines lw 2 dashtype 2 lc "black" title "total"
