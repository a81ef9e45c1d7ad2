# =============================================================================
# wake.gp    differential output after the enable edge
# =============================================================================

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced rounded
set output output

set title caption."\n".source font ",8"
set xlabel "time (ns)"
set ylabel "outp - outn (mV)"
set xrange [0:700]
set yrange [-160:160]
set grid lc rgb "#dddddd"
set key bottom right box opaque

settled = enable + wake
set arrow 1 from enable, graph 0 to enable, graph 1 nohead dt 2 lc rgb "#555555"
set arrow 2 from settled, graph 0 to settled, graph 1 nohead dt 2 lc rgb "#b03a2e"
set label 1 "enable" at enable, graph 0.94 offset -1, 0 right
set label 2 "within 0.5 dB after ".wake." ns" at settled, graph 0.94 offset 1, 0 left tc rgb "#b03a2e"

plot data using 1:2 with lines lw 1.5 lc rgb "#1f4e9a" title "output, 25 MHz"
