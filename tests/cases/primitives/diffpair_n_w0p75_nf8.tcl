# input pair M8-9 of the TE comparator
generator diffpair
type nmos
w 0.75
l 0.2
nfa 8
nfb 8
pattern ABBA/BAAB
