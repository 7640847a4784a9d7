generator mirror
type nmos
w 0.5
l 0.5
nf 2
ratio 4
pattern OROORO
