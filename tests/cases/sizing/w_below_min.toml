# nfet W below the 0.42 um the generators accept
[pfal_buf_1]
wn = 0.30
ln = 0.15
wp = 0.84
lp = 0.15
