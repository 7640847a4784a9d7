# Two latch tail finger counts of the double-tail comparator, from a start with one M8 finger
set sweep {
    M11_nf {4 2}
}
set require {}
