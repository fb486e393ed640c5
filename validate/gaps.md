| id | requirement | measured | command | reason |
|---|---|---|---|---|
| t/b | r | worst 9 %; 2 of 10 values above 5 %, summed excess 5.00 pp | c | x |
