generator mirror
type nmos
w 1.0
l 0.13
nf 2
ratio 1
pattern ORRO
