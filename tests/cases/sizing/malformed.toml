[pfal_buf_1
wn = 0.42
