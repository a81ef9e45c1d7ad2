# =============================================================================
# trim.gp    code and cmp during the trim search
# =============================================================================

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced rounded
set output output

set multiplot title caption."\n".source font ",8"
set lmargin 9
set rmargin 3
set xrange [0:3]
set grid lc rgb "#dddddd"

# code
set tmargin at screen 0.88
set bmargin at screen 0.42
set format x ""
set ylabel "code"
set yrange [-0.5:15.5]
set ytics 0, 2, 15
set key top left box opaque
plot data using 1:2 with steps lw 2 lc rgb "#1f4e9a" title "cap[3:0], ".result

# comparator
set tmargin at screen 0.40
set bmargin at screen 0.12
set format x "%g"
set xlabel "time (us)"
set ylabel "V"
set yrange [-0.1:1.4]
set ytics 0, 0.4, 1.2
set key right center box opaque
plot data using 1:3 with lines lw 1.5 lc rgb "#b03a2e" title "cmp", \
     data using 1:4 with lines lw 1 dt 2 lc rgb "#555555" title "done"

unset multiplot
