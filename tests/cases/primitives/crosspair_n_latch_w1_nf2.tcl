# latch of the double-tail comparator, cross-coupled inside
generator crosspair
type nmos
w 1.0
l 0.13
nf 2
pattern AB
wiring latch
