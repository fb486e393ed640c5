# hist.gp -- histogram of the signed relative error (ours - kit)/kit in %,
# one entry per compared value. Filled by docap::compare::Histogram with
# string map; every @KEY@ below is replaced.
set terminal @TERMINAL@ size 800,500
set output '@OUTPUT@'
set title '@TITLE@' noenhanced
binwidth = @BINWIDTH@
bin(x) = binwidth * floor(x / binwidth) + binwidth / 2.0
set xrange [@XMIN@:@XMAX@]
set yrange [0:*]
set xlabel 'signed error (ours - @REF@)/@REF@ [%], bins of @BINWIDTH@ %' noenhanced
set ylabel 'entries'
set style fill solid 0.6 border -1
set boxwidth binwidth * 0.9
set grid ytics
plot '@DATA@' using (bin($1)):(1.0) smooth frequency with boxes title '@N@ entries' noenhanced
