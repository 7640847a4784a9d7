generator mosarray
type pmos
w 1.0
l 0.15
devices {
    A {nf 2 d DA g GA s S}
    B {nf 2 d DB g GB s S}
}
pattern ABBA
dummies 1
bulk B
