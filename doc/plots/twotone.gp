# ----------------------------------------------------------------------------
# twotone.gp : two-tone output against input power
# ----------------------------------------------------------------------------
# Set by the caller as strings: lines (pin, fundamental, product of the
# model), points (the same of the extracted runs), iip3, gain and out.

set terminal pngcairo size 720,405 font ",10" noenhanced
set output out

set xlabel "Input power a tone (dBm)"
set ylabel "Output power (dBm)"
set grid lc rgb "#d8d8d8"
set key inside left top
set border lw 1

# intercept of the model's lines
x3 = real(iip3)
y3 = real(iip3) + real(gain)
set label 1 "IIP3" at x3, y3 offset 1,-1
set arrow 1 from x3, graph 0 to x3, y3 nohead dt 3 lc rgb "#808080"

plot lines  using 1:2 with lines lw 1.5 lc rgb "#1f5fa8" title "fundamental, model", \
     lines  using 1:3 with lines lw 1.5 lc rgb "#c0392b" title "third order, model", \
     points using 1:2 with points pt 7 ps 1.2 lc rgb "#1f5fa8" title "fundamental, extracted", \
     points using 1:3 with points pt 5 ps 1.2 lc rgb "#c0392b" title "third order, extracted", \
     "+" using (x3):(y3) every ::0::0 with points pt 6 ps 1.5 lc rgb "black" notitle
