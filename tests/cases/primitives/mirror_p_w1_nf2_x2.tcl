generator mirror
type pmos
w 1.0
l 0.3
nf 2
ratio 2
pattern ORRO
