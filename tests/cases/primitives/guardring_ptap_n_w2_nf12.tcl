generator guardring
kind ptap
inner mosarray_n_w2_nf12
net B
width 0.6
