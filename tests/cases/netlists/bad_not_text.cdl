* Test input that is not UTF-8 text
.subckt upclat_small A Y
* ÿþ
.ends
.end
