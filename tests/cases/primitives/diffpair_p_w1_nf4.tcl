generator diffpair
type pmos
w 1.0
l 0.15
nfa 4
nfb 4
pattern ABBA/BAAB
