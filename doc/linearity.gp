# =============================================================================
# linearity.gp    compression and two-tone IM3 over the passband
# =============================================================================

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced rounded
set output output

set title caption."\n".source font ",8"
set xlabel "frequency (MHz)"
set ylabel "compression at 0.3 Vppd (dB)"
set y2label "IM3 at 0.15 Vppd a tone (dBc)"
set xrange [0:220]
set yrange [-0.5:4]
set y2range [-90:-10]
set ytics nomirror
set y2tics
set grid lc rgb "#dddddd"
set key top left box opaque

plot compression using 1:2 with linespoints lw 1.5 pt 7 lc rgb "#1f4e9a" title "compression", \
     im3 using 1:2 axes x1y2 with linespoints lw 1.5 pt 5 lc rgb "#b03a2e" title "IM3, tones 10 MHz apart"
