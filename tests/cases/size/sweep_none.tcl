# The start point alone, with the matching and requirements of size.tcl
set sweep {}
