# tail M10-11 of the TE comparator
generator mosarray
type nmos
w 0.15
l 0.5
devices {
    A {nf 4 d X g CLK s VSS}
}
pattern A
dummies 1
bulk VSS
