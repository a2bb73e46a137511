# ----------------------------------------------------------------------------
# corners.gp : one figure against frequency at every corner
# ----------------------------------------------------------------------------
# Set by the caller as strings: data, out, names, xlabel, ylabel, xlog,
# ylog, band ("lo hi" on the x axis, or empty) and limit (or empty).

set terminal pngcairo size 720,405 font ",10" noenhanced
set output out

set xlabel xlabel
set ylabel ylabel
set grid lc rgb "#d8d8d8"
set key outside right top
set border lw 1
if (xlog eq "1") { set logscale x }
if (ylog eq "1") { set logscale y }

# corners
set linetype 1 lc rgb "#1f5fa8" lw 1.5
set linetype 2 lc rgb "#c0392b" lw 1.5
set linetype 3 lc rgb "#2e8b57" lw 1.5
set linetype 4 lc rgb "#d68910" lw 1.5
set linetype 5 lc rgb "#7d3c98" lw 1.5

# band of the specification
if (band ne "") {
    set object 1 rect from real(word(band, 1)), graph 0 \
                      to   real(word(band, 2)), graph 1 \
        fc rgb "#ececec" fs solid noborder behind
}

if (limit ne "") {
    plot for [i = 1:words(names)] data using 1:i+1 with lines lt i title word(names, i), \
         real(limit) with lines dt 2 lw 1.5 lc rgb "black" title "limit"
} else {
    plot for [i = 1:words(names)] data using 1:i+1 with lines lt i title word(names, i)
}
