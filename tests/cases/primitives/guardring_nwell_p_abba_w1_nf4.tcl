generator guardring
kind nwell
inner mosarray_p_abba_w1_nf4
net B
