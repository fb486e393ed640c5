# GAPS — the one list of unmet figures

Every figure docap gates and has not yet met stands here as a row; CI
(`.ci/run`) prints this list, and the tests tie it to the measurements
both ways (`lib/docap/gaps.tcl`): a miss without a row fails, a row whose
figure is now met fails. No release is cut while the list holds a row
(`./run release`).

| id | requirement | measured | command | reason |
|---|---|---|---|---|
