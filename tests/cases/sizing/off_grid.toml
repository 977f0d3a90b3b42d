[pfal_buf_1]
wn = 0.4213
ln = 0.15
wp = 0.84
lp = 0.15
