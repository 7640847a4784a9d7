generator mosarray
type nmos
w 1.0
l 0.13
devices {
    A {nf 2 d D g G s S}
}
pattern A
dummies 0
bulk B
