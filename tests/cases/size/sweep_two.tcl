# Two input pair finger counts, M9 following M8
set sweep {
    M8_nf {4 8}
}
set follow {
    M9 M8
}
set require {}
