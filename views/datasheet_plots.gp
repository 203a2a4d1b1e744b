# The datasheet's plots, drawn by views/datasheet.tcl from the benches' data files

mode = ARG1
set terminal pngcairo size 640,400 font "sans,9"
set output ARG2
set grid
set key top right

# ac PNG LABEL FILE [LABEL FILE ...]
if (mode eq "ac") {
    set multiplot layout 2,1
    set logscale x
    set format x "10^{%T}"
    set autoscale xfix
    set lmargin 10

    set key bottom left
    set ylabel "gain (dB)"
    set format y "%g"
    unset xlabel
    plot for [i=3:ARGC:2] ARGV[i+1] using 1:2 with lines linewidth 1.5 title ARGV[i] noenhanced

    set ylabel "phase (deg)"
    set xlabel "frequency (Hz)"
    plot for [i=3:ARGC:2] ARGV[i+1] using 1:3 with lines linewidth 1.5 title ARGV[i] noenhanced
    unset multiplot
    exit
}

# step PNG FILE RISE FALL LARGE_RISE LARGE_FALL WINDOW, the times in ns
if (mode eq "step") {
    file = ARG3
    window = real(ARGV[8])
    set multiplot layout 1,2
    set xrange [0:window]
    set xlabel "time after the edge (ns)"
    set ylabel "voltage (V)"
    set offsets 0, 0, 0.05, 0.05

    # Time from an edge in ns, only within the window after it
    after(t, edge) = (t * 1e9 - edge >= 0 && t * 1e9 - edge <= window) ? t * 1e9 - edge : NaN

    set title "rising edges"
    rise = real(ARGV[4])
    large_rise = real(ARGV[6])
    set key bottom right
    plot file using (after($1, rise)):2 with lines dashtype 2 linecolor 1 title "INP", \
         file using (after($1, rise)):3 with lines linewidth 1.5 linecolor 1 title "OUT", \
         file using (after($1, large_rise)):2 with lines dashtype 2 linecolor 2 title "INP, large", \
         file using (after($1, large_rise)):3 with lines linewidth 1.5 linecolor 2 title "OUT, large"

    set title "falling edges"
    fall = real(ARGV[5])
    large_fall = real(ARGV[7])
    set key top right
    plot file using (after($1, fall)):2 with lines dashtype 2 linecolor 1 title "INP", \
         file using (after($1, fall)):3 with lines linewidth 1.5 linecolor 1 title "OUT", \
         file using (after($1, large_fall)):2 with lines dashtype 2 linecolor 2 title "INP, large", \
         file using (after($1, large_fall)):3 with lines linewidth 1.5 linecolor 2 title "OUT, large"
    unset multiplot
    exit
}

print sprintf("datasheet_plots.gp: unknown mode '%s'", mode)
exit status 1
