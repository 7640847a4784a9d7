#!/bin/sh
# Types out dt_comparator.sch from the device list below: sh schematic.sh > dt_comparator.sch
# Each device takes its sizes from dt_comparator::NAME_w, _l and _nf (sizes.tcl) when netlisted.

device() {
    name=$1 type=$2 x=$3 y=$4 flip=$5 drain=$6 gate=$7 source=$8 bulk=$9
    if [ "$flip" = 0 ]; then pin=$((x + 20)); gate_pin=$((x - 20)); else pin=$((x - 20)); gate_pin=$((x + 20)); fi
    if [ "$type" = pmos ]; then top=$source bottom=$drain; else top=$drain bottom=$source; fi
    echo "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 $flip {name=$name l=\"tcleval([set dt_comparator::${name}_l]u)\" w=\"tcleval([format %.4g [expr \$dt_comparator::${name}_w*\$dt_comparator::${name}_nf]]u)\" ng=\"tcleval(\$dt_comparator::${name}_nf)\" m=1 model=sg13_lv_$type spiceprefix=X}"
    for label in "$pin $((y - 30)) $((1 - flip)) $top" "$gate_pin $y $flip $gate" \
            "$pin $((y + 30)) $((1 - flip)) $bottom" "$pin $y $((1 - flip)) $bulk"; do
        set -- $label
        count=$((count + 1))
        echo "C {lab_pin.sym} $1 $2 0 $3 {name=l$count lab=$4}"
    done
}

count=0
cat <<'HEAD'
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by blocks/dt_comparator/schematic.sh: do not edit} -400 -1200 0 0 0.3 0.3 {}
T {latch tail M11} 580 -1120 0 0 0.3 0.3 {}
T {PMOS latch M0-1} 420 -920 0 0 0.3 0.3 {}
T {NMOS latch M2-3} 420 -720 0 0 0.3 0.3 {}
T {output reset M8-9} 420 -520 0 0 0.3 0.3 {}
T {B precharge M4-5} 420 -320 0 0 0.3 0.3 {}
T {input pair M6-7} 420 -120 0 0 0.3 0.3 {}
T {tail M10} 560 80 0 0 0.3 0.3 {}
T {CLK1, the latch clock: CLK inverted} -160 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=INN}
C {opin.sym} -300 -200 0 0 {name=p4 lab=OUTP}
C {opin.sym} -300 -150 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -450 0 1 {name=p7 lab=VSS}
HEAD

#      name type x    y     flip drain gate source bulk
device M11 pmos 500  -1100 0    T     CLK1 VDD    VDD
device M0  pmos 300  -900  0    OUTP  OUTN T      VDD
device M1  pmos 700  -900  1    OUTN  OUTP T      VDD
device M2  nmos 300  -700  0    OUTP  OUTN VSS    VSS
device M3  nmos 700  -700  1    OUTN  OUTP VSS    VSS
device M8  nmos 300  -500  0    OUTP  BP   VSS    VSS
device M9  nmos 700  -500  1    OUTN  BN   VSS    VSS
device M4  pmos 300  -300  0    BP    CLK  VDD    VDD
device M5  pmos 700  -300  1    BN    CLK  VDD    VDD
device M6  nmos 300  -100  0    BP    INP  X      VSS
device M7  nmos 700  -100  1    BN    INN  X      VSS
device M10 nmos 500  100   0    X     CLK  VSS    VSS
device MD1 pmos -100 -400  0    CLK1  CLK  VDD    VDD
device MD0 nmos -100 -250  0    CLK1  CLK  VSS    VSS
