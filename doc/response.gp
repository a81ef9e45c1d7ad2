# =============================================================================
# response.gp    gain over frequency at codes 0, 8 and 15
# =============================================================================

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced rounded
set output output

set title caption."\n".source font ",8"
set xlabel "frequency (MHz)"
set ylabel "gain (dB)"
set logscale x
set xrange [10:3000]

# An explicit tic list loses the 10 at the left end of the log axis, so the
# decades are generated and the rest added.
set xtics 10
set xtics add (30, 300, 3000)

set yrange [-100<*:10]
set grid xtics mxtics ytics lc rgb "#dddddd"
set key bottom left box opaque

plot NaN with lines lw 1.5 dt 1 lc rgb "black" title "transistors", \
     NaN with lines lw 1.5 dt 2 lc rgb "black" title "Verilog-A model", \
     data0  using 1:2 with lines lw 1.5 dt 1 lc rgb "#1f4e9a" title "code 0", \
     data0  using 1:3 with lines lw 1.5 dt 2 lc rgb "#1f4e9a" notitle, \
     data8  using 1:2 with lines lw 1.5 dt 1 lc rgb "#2e7d32" title "code 8", \
     data8  using 1:3 with lines lw 1.5 dt 2 lc rgb "#2e7d32" notitle, \
     data15 using 1:2 with lines lw 1.5 dt 1 lc rgb "#b03a2e" title "code 15", \
     data15 using 1:3 with lines lw 1.5 dt 2 lc rgb "#b03a2e" notitle
