generator diffpair
type nmos
w 2.0
l 0.13
nfa 4
nfb 4
pattern ABBA/BAAB
strap_w 0.4
