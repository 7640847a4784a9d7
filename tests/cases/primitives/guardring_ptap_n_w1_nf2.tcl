generator guardring
kind ptap
inner mosarray_n_w1_nf2
net B
