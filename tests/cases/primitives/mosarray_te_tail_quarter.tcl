# tail of the TE comparator with one finger of four (fault tail_quarter_width)
generator mosarray
type nmos
w 0.15
l 0.5
devices {
    A {nf 1 d X g CLK s VSS}
}
pattern A
dummies 1
bulk VSS
