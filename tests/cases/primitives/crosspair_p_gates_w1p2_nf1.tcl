# PMOS latch M0-1 of the TE comparator, gates brought out
generator crosspair
type pmos
w 1.2
l 0.13
nf 1
pattern AB
wiring gates
