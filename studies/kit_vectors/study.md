# Which side vector the kit's tables follow, at tt and at ff_n40C_1v95

Question: after the nets inside each cell got their resistance
(reports/fidelity.md, section 11), fa_1 and a221oi_2 meet the kit at tt
but not at ff_n40C_1v95 (delay 13.1 % and 16.9 %), and several cells are
slower against the kit at ff than at tt. Is it the ff corner's devices, or
what the kit's tables stand for?

What was compared: most arcs of the kit's Liberty have one table with no
`when`. docap writes one table per side vector (`when`) and a default
table, the worst of them, which gate (a) sets against the kit's. For each
arc of eleven cells with side vectors, `vectors.tcl` takes the median over
the grid of docap / kit for every one of docap's vectors and names the
vector nearest the kit's (`vectors.md`, the full list of arcs off by more
than 10 %).

Found (`vectors.md`; 152 arcs at each corner):
- At tt the kit's tables sit close to docap's worst vector: the default's
  median ratio is 1.030, and 10 arcs are off by more than 10 % (mostly
  transitions of mux2i_1/4 and a221oi_2).
- At ff_n40C_1v95 the default's median ratio is 1.070 and 58 arcs are off
  by more than 10 %; on 56 of them another of docap's vectors is within
  10 % of the kit's table, most often the fastest one: a221oi_2's C1 -> Y
  rise, 1.575 with the worst vector and 1.037 with all four side inputs
  low (`!A1&!A2&!B1&!B2`, both parallel pull-up pairs on); fa_1's SUM
  fall from CIN, 1.417 against 1.047 (`A&B`); o311ai_2's fall from B1,
  1.603 against 1.013; a21oi_4's rise from B1, 1.320 against 0.997.
- So the kit's ff_n40C_1v95 tables of these arcs were made with another
  side vector than its tt tables: near the fastest at ff, near the worst
  at tt. Docap's own per-vector tables agree with the kit's to within
  about 4 % (a221oi_2) and 10 % (fa_1) on those arcs at ff.

What this does not change: gate (a) compares docap's default table (the
worst vector, what a timer uses when no `when` matches) with the kit's
table as it stands. Choosing, per arc, the vector nearest the kit's would
fit docap to the kit; it is not done, and fa_1 and a221oi_2 stay left out
at ff_n40C_1v95 with their errors (GAPS.md). Not run: the other ff and ss
corners, the flip-flops' constraint tables.

Reproduce: `tclsh studies/kit_vectors/vectors.tcl -ours {TT.lib FF.lib}`
on docap's Liberty of the two corners, written with every cell (the files
named in `vectors.md`).
