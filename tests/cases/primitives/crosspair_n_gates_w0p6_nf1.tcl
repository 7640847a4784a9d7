# NMOS latch M4-5 of the TE comparator, gates brought out
generator crosspair
type nmos
w 0.6
l 0.18
nf 1
pattern AB
wiring gates
