# bodybias.gp -- delay against the NMOS body bias VNB - VGND, ngspice and
# the idsat form, per cell; and the ratio tpd(bias)/tpd(0) against Ryeo's
# Table 2. Filled by scripts/bodybias.tcl with string map; every @KEY@ is
# replaced. Data: one block per cell (separated by two blank lines),
# columns VNB (V), tpd ngspice (ps), tpd form (ps), ratio ngspice, ratio
# form; the Ryeo file: reverse bias (V, plotted as -bias), ratio.
set terminal @TERMINAL@ size 1200,520
set output '@OUTPUT@'
set multiplot layout 1,2 title '@TITLE@' noenhanced
set grid
set key below maxrows 4 noenhanced
set xlabel 'VNB - VGND [V] (reverse bias of the NMOS bulk)'
set xrange [@XMIN@:0.1]
# outside the stated validity range of the models (V_BS < @VLO@ V)
set object 1 rect from first @XMIN@, graph 0 to first @VLO@, graph 1 behind fillcolor rgb '#eeeeee' fillstyle solid noborder
set label 1 'outside the stated range' at graph 0.02, graph 0.04 font ',9'
set ylabel 'tpd = (tplh + tphl)/2 [ps]'
set yrange [0:*]
plot for [i=0:@NCELLS@-1] '@DATA@' index i using 1:2 with linespoints lw 2 pt 7 lc i+1 title columnheader(1).' ngspice', \
     for [i=0:@NCELLS@-1] '@DATA@' index i using 1:3 with linespoints lw 2 dt 2 pt 6 lc i+1 title columnheader(1).' idsat form'
set ylabel 'tpd(bias) / tpd(0)'
set yrange [0.95:*]
plot for [i=0:@NCELLS@-1] '@DATA@' index i using 1:4 with linespoints lw 2 pt 7 lc i+1 title columnheader(1).' ngspice', \
     for [i=0:@NCELLS@-1] '@DATA@' index i using 1:5 with linespoints lw 2 dt 2 pt 6 lc i+1 title columnheader(1).' idsat form', \
     '@RYEO@' using (-$1):2 with linespoints lw 2 pt 5 lc rgb 'black' title 'Ryeo Table 2 (0.3 um, Vdd 3.3 V)'
unset multiplot
