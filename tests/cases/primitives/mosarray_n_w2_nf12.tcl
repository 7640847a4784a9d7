generator mosarray
type nmos
w 2.0
l 0.13
devices {
    A {nf 12 d D g G s S}
}
pattern A
dummies 1
bulk B
strap_w 0.8
